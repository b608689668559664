"""Tone gain tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from lna import modes, tone

CASES = Path(__file__).parent / "cases"


def write_window(path, amplitude, cycles=61, points_per_cycle=32, phase=0.3, offset=0.0):
    count = int(round(cycles * points_per_cycle))
    time = 4.25e-7 + np.arange(count) / (tone.CARRIER_HZ * points_per_cycle)
    values = offset + amplitude * np.cos(2 * np.pi * tone.CARRIER_HZ * time + phase)
    lines = [" time                   rfout"]
    lines += [f" {t:.15e} {v: .15e}" for t, v in zip(time, values)]
    Path(path).write_text("\n".join(lines) + "\n")


def amplitude_for(gain):
    return tone.SOURCE_AMPLITUDE_V / 2 * 10 ** (gain / 20)


def write_codes(folder, gains):
    for code, gain in gains.items():
        write_window(folder / f"tone_{code}.txt", amplitude_for(gain))


# known answers

def test_sine_amplitude_within_0p1_percent():
    amplitude, cycles = tone.tone_amplitude(*tone.read_window(CASES / "tone_sine.txt"))
    assert cycles == 7
    assert amplitude == pytest.approx(0.0123456, rel=1e-3)


def test_source_amplitude_is_minus_40_dbm_open_circuit():
    assert tone.SOURCE_AMPLITUDE_V == pytest.approx(6.3246e-3, rel=1e-4)


def test_gain_is_transducer_gain(tmp_path):
    write_codes(tmp_path, {"110110": 15.0})
    gains = tone.mode_gains(tmp_path, ["110110"])
    assert gains["hgfp"] == pytest.approx(15.0, abs=0.01)


def test_double_amplitude_reads_6p02_db_more(tmp_path):
    write_window(tmp_path / "tone_110110.txt", 0.01)
    write_window(tmp_path / "tone_100100.txt", 0.02)
    gains = tone.mode_gains(tmp_path, ["110110", "100100"])
    assert gains["lgfp"] - gains["hgfp"] == pytest.approx(6.02, abs=0.01)


# mode assignment and worst form

def test_mode_decode():
    expected = {
        "110110": "hgfp",
        "110000": "mgmp", "110010": "mgmp", "000110": "mgmp", "010110": "mgmp",
        "000000": "lglp", "010010": "lglp", "010000": "lglp", "000010": "lglp",
        "100000": "lgmp", "100010": "lgmp", "000100": "lgmp", "010100": "lgmp",
        "100100": "lgfp",
        "111110": "fp35", "110111": "fp35", "111111": "fp30", "111100": "fp25", "100111": "fp25",
        "111000": "mp25", "000111": "mp25",
    }
    for code, mode in expected.items():
        assert tone.mode_of(code) == mode, code
    for code in ("110100", "100110", "1111", "11011", "1101x0"):
        with pytest.raises(tone.ToneError):
            tone.mode_of(code)


@pytest.mark.parametrize("high, low", [("110110", "110000"), ("110000", "110110")])
def test_unequal_windows_go_to_their_modes(tmp_path, high, low):
    write_codes(tmp_path, {high: 14.0, low: 11.0})
    gains = tone.mode_gains(tmp_path, ["110110", "110000"])
    assert gains[tone.mode_of(high)] == pytest.approx(14.0, abs=0.01)
    assert gains[tone.mode_of(low)] == pytest.approx(11.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(12.0, 9.0), (9.0, 12.0)])
def test_lowest_form_of_a_mode_is_kept(tmp_path, first, second):
    write_codes(tmp_path, {"110000": first, "110010": second})
    gains = tone.mode_gains(tmp_path, ["110000", "110010"])
    assert gains["mgmp"] == pytest.approx(9.0, abs=0.01)


# inputs that must fail

def test_fraction_of_a_cycle_fails():
    with pytest.raises(tone.ToneError, match="whole number"):
        tone.tone_amplitude(*tone.read_window(CASES / "tone_fraction.txt"))


def test_uneven_grid_fails(tmp_path):
    path = tmp_path / "tone_110110.txt"
    write_window(path, 0.01, cycles=7, points_per_cycle=16)
    lines = path.read_text().splitlines()
    time, value = lines[20].split()
    lines[20] = f" {float(time) + 3e-12:.15e} {value}"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tone.ToneError, match="uniform grid"):
        tone.tone_amplitude(*tone.read_window(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(tone.ToneError, match="no such window"):
        tone.read_window(tmp_path / "tone_110110.txt")
    write_codes(tmp_path, {"110110": 14.0})
    with pytest.raises(tone.ToneError, match="tone_110000.txt"):
        tone.mode_gains(tmp_path, ["110110", "110000"])


def test_garbled_line_fails():
    with pytest.raises(tone.ToneError, match="unreadable row"):
        tone.read_window(CASES / "tone_garbled.txt")


def test_nan_fails():
    with pytest.raises(tone.ToneError, match="non-finite"):
        tone.read_window(CASES / "tone_nan.txt")


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "tone_110110.txt"
    write_window(path, 0.01)
    path.write_text(path.read_text().replace("rfout", "gate", 1))
    with pytest.raises(tone.ToneError, match="header"):
        tone.read_window(path)


# command line

def test_main_prints_every_mode(tmp_path, capsys):
    write_codes(tmp_path, {code: 10.0 + index for index, code in enumerate(tone.TOP_CODES)})
    assert tone.main(["--dir", str(tmp_path)]) == 0
    figures = dict(
        line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line
    )
    assert set(figures) == {f"gain_{mode}_db" for mode in modes.SPECIFIED}
    assert float(figures["gain_hgfp_db"]) == pytest.approx(10.0, abs=0.01)
    assert float(figures["gain_mgmp_db"]) == pytest.approx(11.0, abs=0.01)
    assert float(figures["gain_lglp_db"]) == pytest.approx(15.0, abs=0.01)
    assert float(figures["gain_lgmp_db"]) == pytest.approx(17.0, abs=0.01)
    assert float(figures["gain_lgfp_db"]) == pytest.approx(21.0, abs=0.01)
    assert all(math.isfinite(float(value)) for value in figures.values())


def test_main_prints_every_fine_mode(tmp_path, capsys):
    write_codes(tmp_path, {code: 10.0 + index for index, code in enumerate(tone.FINE_CODES)})
    assert tone.main(["--dir", str(tmp_path), "--fine"]) == 0
    figures = dict(
        line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line
    )
    assert set(figures) == {f"gain_{mode}_db" for mode in ("hgfp",) + modes.FINE}
    assert float(figures["gain_hgfp_db"]) == pytest.approx(10.0, abs=0.01)
    assert float(figures["gain_fp35_db"]) == pytest.approx(11.0, abs=0.01)
    assert float(figures["gain_fp30_db"]) == pytest.approx(12.0, abs=0.01)
    assert float(figures["gain_fp25_db"]) == pytest.approx(13.0, abs=0.01)
    assert float(figures["gain_mp25_db"]) == pytest.approx(14.0, abs=0.01)


def test_main_prints_no_figure_when_a_window_is_missing(tmp_path, capsys):
    write_codes(tmp_path, {code: 12.0 for code in tone.TOP_CODES if code != "010010"})
    assert tone.main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "tone_010010.txt" in captured.err


def test_main_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tone.main([]) == 1
    assert " = " not in capsys.readouterr().out
