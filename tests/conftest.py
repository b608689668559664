# Shared test fixtures

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"

# Import the project's package under plain pytest too
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))


@pytest.fixture
def run_ngspice(tmp_path):
    """Run a deck of tests/cases in batch mode in a fresh folder, and return the folder."""

    def run(deck):
        ngspice = shutil.which("ngspice")
        assert ngspice, "ngspice is not on the path"
        shutil.copy(CASES / deck, tmp_path / deck)
        print(f"running ngspice on {deck}")
        result = subprocess.run([ngspice, "-b", deck], cwd=tmp_path,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        assert result.returncode == 0, log
        assert "error" not in log.lower(), log
        return tmp_path

    return run
