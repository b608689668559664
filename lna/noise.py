# Noise figure of the noise bench

import math
import os
import sys
from pathlib import Path

import numpy as np

from lna.modes import MODES

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHMS = 50.0
CENTRE = 2.44e9


def read_density(path, frequency=CENTRE):
    """Input-referred noise density (V^2/Hz) at one frequency from a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no noise output {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", "inoise_spectrum"]:
        raise ValueError(f"{path}: header is not 'frequency inoise_spectrum'")
    if len(lines) != 2 or len(lines[1]) != 2:
        raise ValueError(f"{path}: expected one point, found {len(lines) - 1} rows")
    try:
        point, density = (float(field) for field in lines[1])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable number ({error})") from error
    if not math.isfinite(density) or abs(point - frequency) > 1e-6 * frequency:
        raise ValueError(f"{path}: point {point:g} Hz, density {density:g}")
    return density


def noise_factor(density, source_ohms=SOURCE_OHMS):
    """Noise factor from the input-referred density, source noise included, over 4kT0R."""
    density = float(density)
    if not math.isfinite(density):
        raise ValueError(f"noise density {density} is not finite")
    factor = density / (4 * BOLTZMANN * REFERENCE_KELVIN * source_ohms)

    # The source alone gives 1, so less means a wrong unit or source temperature
    if factor < 1 - 1e-6:
        raise ValueError(f"noise factor {factor:.6g} is below 1")
    return factor


def noise_figure_db(density, source_ohms=SOURCE_OHMS):
    return 10 * math.log10(noise_factor(density, source_ohms))


def check_source(density, source_ohms=SOURCE_OHMS, tolerance_kelvin=0.05):
    """Raise unless the probe's density is that of a source at 290 K."""
    kelvin = float(density) / (4 * BOLTZMANN * source_ohms)
    if not abs(kelvin - REFERENCE_KELVIN) <= tolerance_kelvin:
        raise ValueError(f"source noise temperature {kelvin:.3f} K, not {REFERENCE_KELVIN} K")
    return kelvin


def worst(figures):
    """Highest noise figure of a {form: dB} mapping."""
    if not figures:
        raise ValueError("nothing to pick from")
    values = np.array(list(figures.values()), dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("noise figure is not finite")
    return float(values.max())


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"])

    # Check the source temperature first, since every figure depends on it
    try:
        kelvin = check_source(read_density(folder / "noise_probe.txt"))
        print(f"source at {kelvin:.3f} K", file=sys.stderr)
    except (OSError, ValueError) as error:
        print(f"source probe: {error}", file=sys.stderr)
        return 1

    # Read every form of every mode
    failed = False
    for mode, forms in MODES.items():
        figures = {}
        for code in forms:
            print(f"reading code {code}", file=sys.stderr)
            try:
                figures[code] = noise_figure_db(read_density(folder / f"noise_{code}.txt"))
            except (OSError, ValueError) as error:
                print(f"code {code}: {error}", file=sys.stderr)
                failed = True
        if len(figures) == len(forms):
            print(f"nf_{mode}_db = {worst(figures):.6g}")

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
