# Two-tone IIP3 tests

import math
from pathlib import Path

import numpy as np
import pytest

from lna import two_tone

CASES = Path(__file__).parent / "cases"

# memoryless cubic of the ngspice case deck
A1 = 2.0
A3 = -8.0


def grid():
    return two_tone.START + two_tone.STEP * np.arange(two_tone.SAMPLES)


def tone_amplitude(level_dbm):
    return 2 * math.sqrt(2 * two_tone.SOURCE_OHMS * 1e-3 * 10 ** (level_dbm / 10))


def textbook_dbm(a1, a3):
    return two_tone.available_dbm(math.sqrt(4 / 3 * abs(a1 / a3)))


def source_wave(time, level_dbm):
    amplitude = tone_amplitude(level_dbm)
    return (amplitude * np.sin(2 * np.pi * two_tone.LOWER_HZ * time + 0.4)
            + amplitude * np.sin(2 * np.pi * two_tone.UPPER_HZ * time + 1.1))


def write_record(path, time, values, node):
    rows = "".join(f" {t:.15e}  {v:.15e}\n" for t, v in zip(time, values))
    path.write_text(f" time                   {node}                 \n" + rows)
    return path


def write_run(folder, code, level_dbm, output):
    """Write one run's source and output records, the output a function of the source."""
    time = grid()
    source = source_wave(time, level_dbm)
    write_record(folder / two_tone.record_name(code, level_dbm, "source"), time, source, "source")
    write_record(folder / two_tone.record_name(code, level_dbm, "rfout"), time, output(time, source),
                 "rfout")


def write_cubic(folder, a1=A1, a3=A3, codes=two_tone.CODES, levels=two_tone.LEVELS_DBM):
    for code in codes:
        for level in levels:
            write_run(folder, code, level, lambda time, x: a1 * x + a3 * x ** 3)


def write_lines(folder, code, level_dbm, lower_iip3_dbm, upper_iip3_dbm, gain=2.0):
    """Write a run whose products give the two intercepts asked for at this level."""
    amplitude = tone_amplitude(level_dbm) / 2 * gain
    lower_hz, _ = two_tone.SIDES["lower"]
    upper_hz, _ = two_tone.SIDES["upper"]

    # IM3 below the tone by twice the distance to the intercept
    def output(time, source):
        lower = amplitude * 10 ** (-(lower_iip3_dbm - level_dbm) / 10)
        upper = amplitude * 10 ** (-(upper_iip3_dbm - level_dbm) / 10)
        return (gain / 2 * source + lower * np.cos(2 * np.pi * lower_hz * time)
                + upper * np.cos(2 * np.pi * upper_hz * time + 0.7))

    write_run(folder, code, level_dbm, output)


def printed(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


# known answers

def test_cubic_reads_textbook_iip3(tmp_path):
    print("cubic with a1 = 2, a3 = -8")
    write_cubic(tmp_path)
    results = two_tone.measure(tmp_path)
    expected = textbook_dbm(A1, A3)
    for mode in ("lgfp", "hgfp"):
        assert min(results[mode]["figures"].values()) == pytest.approx(expected, abs=0.1)
        assert results[mode]["slopes"]["lower"] == pytest.approx(3.0, abs=0.01)
        assert results[mode]["slopes"]["upper"] == pytest.approx(3.0, abs=0.01)


def test_cubic_gain_and_level(tmp_path):
    print("gain and input level of the cubic")
    write_cubic(tmp_path, a3=-1e-6)
    run = two_tone.measure(tmp_path)["lgfp"]["levels"][-30]
    assert run["input_dbm"] == pytest.approx(-30.0, abs=0.001)
    assert run["gain_db"] == pytest.approx(20 * math.log10(2 * A1), abs=0.001)


def test_doubled_a1_moves_iip3_by_3db(tmp_path):
    print("cubic with a1 doubled")
    write_cubic(tmp_path, a1=2 * A1)
    figure = min(two_tone.measure(tmp_path)["lgfp"]["figures"].values())
    assert figure == pytest.approx(textbook_dbm(A1, A3) + 10 * math.log10(2), abs=0.1)
    assert abs(figure - textbook_dbm(A1, A3)) > 2.5


def test_source_at_wrong_level_fails(tmp_path):
    print("source tones twice the named amplitude")
    write_cubic(tmp_path)
    time = grid()
    write_record(tmp_path / two_tone.record_name("100100", -30, "source"), time,
                 2 * source_wave(time, -30), "source")
    with pytest.raises(two_tone.TwoToneError, match="not -30"):
        two_tone.measure(tmp_path)


def test_ngspice_cubic_reads_textbook_iip3(run_ngspice, capsys):
    folder = run_ngspice("two_tone_cubic.sp")
    assert two_tone.main(["--dir", str(folder)]) == 0
    figures = printed(capsys.readouterr().out)
    for mode in ("lgfp", "hgfp"):
        assert figures[f"iip3_tran_{mode}_dbm"] == pytest.approx(textbook_dbm(A1, A3), abs=0.1)
        assert figures[f"im3_slope_{mode}_lower"] == pytest.approx(3.0, abs=0.01)


# picks

@pytest.mark.parametrize("lower, upper", [(-2.0, 1.0), (1.0, -2.0)])
def test_worse_side_is_kept(tmp_path, lower, upper):
    print(f"intercepts {lower} dBm below and {upper} dBm above")
    for level in two_tone.LEVELS_DBM:
        write_lines(tmp_path, "100100", level, lower, upper)
    result = two_tone.measure(tmp_path, codes=["100100"])["lgfp"]
    assert min(result["figures"].values()) == pytest.approx(-2.0, abs=0.01)
    assert result["figures"]["lower"] == pytest.approx(lower, abs=0.01)
    assert result["figures"]["upper"] == pytest.approx(upper, abs=0.01)
    lines, unmeasured = two_tone.figure_lines({"lgfp": result})
    assert not unmeasured
    figures = printed("\n".join(lines))
    assert figures["iip3_tran_lgfp_minus30_dbm"] == pytest.approx(-2.0, abs=0.01)
    assert figures["iip3_tran_lgfp_dbm"] == pytest.approx(-2.0, abs=0.01)


# Intercept at -36, -30 and -24 dBm. The first case puts the slope nearest 3
# in the lower pair, the second in the upper pair, and each expects the lower
# level of that pair.
@pytest.mark.parametrize("intercepts, expected", [
    ({-36: 0.0, -30: 0.1, -24: 1.0}, 0.0),
    ({-36: -1.0, -30: 0.0, -24: 0.1}, 0.0),
    ({-36: 0.0, -30: -0.1, -24: 0.6}, 0.0),
    ({-36: -0.6, -30: 0.0, -24: -0.1}, 0.0),
])
def test_pair_nearest_slope_3_is_taken(tmp_path, intercepts, expected):
    print(f"intercepts {intercepts}")
    for level, figure in intercepts.items():
        write_lines(tmp_path, "100100", level, figure, figure)
    result = two_tone.measure(tmp_path, codes=["100100"], levels_dbm=list(intercepts))["lgfp"]
    assert result["figures"]["lower"] == pytest.approx(expected, abs=0.01)
    slopes = [1 + (2 * (high - intercepts[high]) - 2 * (low - intercepts[low])) / (high - low)
              for low, high in [(-36, -30), (-30, -24)]]
    nearest = min(slopes, key=lambda slope: abs(slope - 3))
    assert result["slopes"]["lower"] == pytest.approx(nearest, abs=0.01)


def test_slope_off_3_prints_no_intercept(tmp_path, capsys):
    print("IM3 slope of 2.5")
    for code in two_tone.CODES:
        write_lines(tmp_path, code, -30, 0.0, 0.0)
        write_lines(tmp_path, code, -24, 1.5, 1.5)
    assert two_tone.main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    figures = printed(captured.out)
    assert figures["im3_slope_lgfp_lower"] == pytest.approx(2.5, abs=0.01)
    assert "iip3_tran_lgfp_dbm" not in figures
    assert "iip3_tran_hgfp_dbm" not in figures
    assert "no IIP3" in captured.err


# inputs that must fail

def test_missing_file_fails(tmp_path, capsys):
    print("one record missing")
    write_cubic(tmp_path)
    (tmp_path / two_tone.record_name("110110", -24, "rfout")).unlink()
    with pytest.raises(two_tone.TwoToneError, match="no record"):
        two_tone.measure(tmp_path)
    assert two_tone.main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "two_tone_110110_minus24dbm_rfout.txt" in captured.err


def test_garbled_file_fails(tmp_path, capsys):
    print("garbled output record")
    write_cubic(tmp_path)
    garbled = (CASES / "two_tone_garbled.txt").read_text()
    (tmp_path / two_tone.record_name("100100", -30, "rfout")).write_text(garbled)
    with pytest.raises(two_tone.TwoToneError, match="unreadable"):
        two_tone.measure(tmp_path)
    assert two_tone.main(["--dir", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_short_record_fails(tmp_path):
    print("record one sample short")
    write_cubic(tmp_path)
    path = tmp_path / two_tone.record_name("100100", -24, "source")
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(two_tone.TwoToneError, match="7999 samples"):
        two_tone.measure(tmp_path)


def test_nan_fails(tmp_path):
    print("NaN in an output record")
    write_cubic(tmp_path)
    time = grid()
    values = A1 * source_wave(time, -30)
    values[500] = np.nan
    write_record(tmp_path / two_tone.record_name("110110", -30, "rfout"), time, values, "rfout")
    with pytest.raises(two_tone.TwoToneError, match="NaN"):
        two_tone.measure(tmp_path)


def test_one_level_fails(tmp_path):
    print("a single level")
    write_cubic(tmp_path, levels=[-30])
    with pytest.raises(two_tone.TwoToneError, match="two are needed"):
        two_tone.measure(tmp_path, levels_dbm=[-30])


def test_main_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert two_tone.main([]) == 1
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("code", ["1010", "10010x"])
def test_code_of_old_or_garbled_pins_fails(tmp_path, code):
    print(f"code {code}")
    with pytest.raises(two_tone.TwoToneError, match="six bits"):
        two_tone.measure(tmp_path, codes=[code])
