# Codes bench tests

import math

import pytest

from lna import codes
from lna.modes import CODES, UNITS, UNUSED, mode_of

POINTS = codes.POINTS


def units_on(code):
    mode = mode_of(code)
    return 4 if mode == "unused" else UNITS[mode][0]


def base_currents():
    """One milliampere a unit on, so that every mode's forms agree."""
    return {code: 1e-3 * units_on(code) for code in CODES}


def base_sweeps(s21_db=10.0, s11_db=-15.0):
    return {code: ({point: s21_db for point in POINTS}, s11_db) for code in CODES}


def figures(currents=None, sweeps=None):
    return dict(codes.figures(currents or base_currents(), sweeps or base_sweeps()))


def write_currents(path, currents):
    path.write_text("".join(f"supply_{code}_amps = {amps:.9e}\n" for code, amps in currents.items()))


def write_sweep(path, s21, s11=0.2, points=POINTS):
    lines = ["# HZ S RI R 50"]
    for point in points:
        lines.append(f"{point:.9e} {s11} 0 {s21} 0 0.01 0 0.3 0")
    path.write_text("\n".join(lines) + "\n")


def write_bench(folder):
    write_currents(folder / "codes_current.txt", base_currents())
    for code in CODES:
        write_sweep(folder / f"codes_{code}.s2p", 3.0)


def printed(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


# Known answers

def test_equal_forms_read_zero():
    result = figures()
    assert result["form_current_pct"] == 0
    assert result["form_s21_db"] == 0
    assert result["equal_current_fp_pct"] == 0
    assert result["equal_current_mp_pct"] == 0


def test_form_current_of_one_form_0p3_percent_high():
    currents = base_currents()
    currents["011011"] *= 1.003
    result = figures(currents)
    assert result["form_current_lglp_pct"] == pytest.approx(0.3)
    assert result["form_current_pct"] == pytest.approx(0.3)
    assert result["form_current_mgmp_pct"] == 0
    assert result["equal_current_mp_pct"] == 0


def test_form_current_against_a_high_first_form():
    currents = base_currents()
    currents["110000"] = 3.06e-3
    result = figures(currents)
    assert result["form_current_mgmp_pct"] == pytest.approx(100 * (1 - 3.0 / 3.06))


def test_form_s21_at_one_point():
    sweeps = base_sweeps()
    sweeps["101111"][0][POINTS[-1]] = 10.05
    result = figures(sweeps=sweeps)
    assert result["form_s21_fp25_2480_db"] == pytest.approx(0.05)
    assert result["form_s21_fp25_2400_db"] == 0
    assert result["form_s21_db"] == pytest.approx(0.05)


def test_equal_current_fp_from_hgfp():
    currents = base_currents()
    currents["110110"] = 4.04e-3
    result = figures(currents)
    assert result["equal_current_fp_pct"] == pytest.approx(100 * 0.04 / 4.04)
    assert result["form_current_pct"] == 0


def test_equal_current_mp_from_every_code_of_mp25():
    currents = base_currents()
    for code in CODES:
        if mode_of(code) == "mp25":
            currents[code] = 2.97e-3
    result = figures(currents)
    assert result["equal_current_mp_pct"] == pytest.approx(1.0)
    assert result["equal_current_fp_pct"] == 0
    assert result["form_current_pct"] == 0


def test_worst_s11_and_unused_codes():
    sweeps = base_sweeps()
    sweeps["000111"] = (sweeps["000111"][0], -9.0)
    result = figures(sweeps=sweeps)
    assert result["s11_mp25_db"] == -9.0
    assert result["s11_mgmp_db"] == -15.0
    assert {f"current_unused{code}_ma" for code in UNUSED} <= set(result)
    assert result[f"current_unused{UNUSED[0]}_ma"] == pytest.approx(4.0)


def test_main_reads_a_whole_bench(tmp_path, capsys):
    write_bench(tmp_path)
    assert codes.main(["codes", str(tmp_path)]) == 0
    result = printed(capsys.readouterr().out)
    assert result["form_current_pct"] == 0
    assert result["form_s21_db"] == pytest.approx(0, abs=1e-9)
    assert result["s11_hgfp_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-4)
    assert result["current_110110_ma"] == pytest.approx(4.0)


# Inputs that must fail

def test_missing_code_fails(tmp_path):
    currents = base_currents()
    del currents["101010"]
    write_currents(tmp_path / "codes_current.txt", currents)
    with pytest.raises(codes.CodesError, match="no current for 1 codes, first 101010"):
        codes.read_currents(tmp_path / "codes_current.txt")


@pytest.mark.parametrize("line", ["supply_1111_amps = 1e-3", "supply_110110_amps 1e-3",
                                  "supply_110110_amps = 1e-3x", "Error: no such vector"])
def test_garbled_line_fails(tmp_path, line):
    path = tmp_path / "codes_current.txt"
    write_currents(path, base_currents())
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(codes.CodesError):
        codes.read_currents(path)


@pytest.mark.parametrize("value", ["nan", "inf", "-1e-3", "0"])
def test_non_finite_or_negative_current_fails(tmp_path, value):
    path = tmp_path / "codes_current.txt"
    text = "".join(f"supply_{code}_amps = {value if code == '110000' else '3e-3'}\n" for code in CODES)
    path.write_text(text)
    with pytest.raises(codes.CodesError, match="positive"):
        codes.read_currents(path)


def test_repeated_code_fails(tmp_path):
    path = tmp_path / "codes_current.txt"
    write_currents(path, base_currents())
    path.write_text(path.read_text() + "supply_110110_amps = 4e-3\n")
    with pytest.raises(codes.CodesError, match="twice"):
        codes.read_currents(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(codes.CodesError, match="no current list"):
        codes.read_currents(tmp_path / "codes_current.txt")


def test_sweep_off_the_three_points_fails(tmp_path):
    path = tmp_path / "codes_110110.s2p"
    write_sweep(path, 3.0, points=(2.40e9, 2.45e9, 2.48e9))
    with pytest.raises(codes.CodesError, match="points"):
        codes.read_sweep(path)


def test_non_finite_sweep_fails(tmp_path):
    path = tmp_path / "codes_110110.s2p"
    write_sweep(path, "nan")
    with pytest.raises(codes.CodesError):
        codes.read_sweep(path)


def test_main_prints_nothing_when_a_sweep_is_missing(tmp_path, capsys):
    write_bench(tmp_path)
    (tmp_path / "codes_011111.s2p").unlink()
    assert codes.main(["codes", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "codes_011111.s2p" in captured.err
