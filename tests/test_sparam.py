# S-parameter metric tests

import math

import numpy as np
import pytest

from lna import sp, sparam

CASES = sparam.Path(__file__).parent / "cases"


def sweep(frequency, s11=0.0, s21=0.0, s12=0.0, s22=0.0):
    frequency = np.asarray(frequency, dtype=float)
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return frequency, s


def band(points=81):
    return np.linspace(2.40e9, 2.48e9, points)


def write_touchstone(path, frequency, s):
    """Write a two-port Touchstone file in real and imaginary parts, 50 ohm."""
    lines = ["! written by the test", "# HZ S RI R 50"]
    for point, matrix in zip(frequency, s):
        values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        lines.append(f"{point:.9e} " + " ".join(f"{v.real:.9e} {v.imag:.9e}" for v in values))
    path.write_text("\n".join(lines) + "\n")


def write_code(folder, code, s22_band, s11=0.2, s21=3.0):
    """Wide and band sweeps of one code, with the given S22 in the band and 0.5 in the wide sweep."""
    write_touchstone(folder / f"sp_{code}_wide.s2p",
                     *sweep(np.geomspace(0.1e9, 10e9, 201), s11=s11, s21=s21, s22=0.5))
    write_touchstone(folder / f"sp_{code}_band.s2p", *sweep(band(), s11=s11, s21=s21, s22=s22_band))


# Known answers

def test_matched_pad_reads_3db_and_mu_2():
    print("matched 3 dB pad")
    loss = 1 / math.sqrt(2)
    frequency, s = sweep(band(), s21=loss, s12=loss)
    assert sparam.s21_db_at(frequency, s, 2.44e9) == pytest.approx(-3.0103, abs=1e-4)
    assert sparam.rollett_mu(s)[0] == pytest.approx(2.0, rel=1e-5)


def test_known_mismatch():
    print("100 ohm input on a 50 ohm port")
    frequency, s = sweep(band(), s11=1 / 3, s21=2.0)
    assert sparam.worst_s11_db(frequency, s, 2.40e9, 2.48e9) == pytest.approx(-9.5424, abs=1e-4)
    assert sparam.impedance_at(frequency, s, 2.44e9) == pytest.approx(100.0)
    assert sparam.input_impedance(-1 / 3) == pytest.approx(25.0)


def test_known_output_mismatch():
    print("25 ohm output on a 50 ohm port")
    frequency, s = sweep(band(), s11=0.6, s21=2.0, s12=0.9, s22=-1 / 3)
    assert sparam.worst_s22_db(frequency, s, 2.40e9, 2.48e9) == pytest.approx(-9.5424, abs=1e-4)


def test_written_touchstone_s22(tmp_path):
    print("worst S22 of a written Touchstone file")
    s22 = 0.2 * np.exp(1j * np.linspace(0, 3, 81))
    s22[57] = 0.45j
    write_code(tmp_path, "110110", s22)
    result = sp.measure_code(tmp_path, "110110")
    assert result["s22_db"] == pytest.approx(20 * math.log10(0.45), abs=1e-6)
    assert result["s11_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-6)


def test_mu_of_unilateral_two_port_is_inverse_s22():
    print("unilateral two-port, mu = 1/|S22|")
    _, s = sweep([1e9], s11=0.5, s21=3.0, s22=0.8j)
    assert sparam.rollett_mu(s)[0] == pytest.approx(1.25)


def test_mu_of_lossless_series_reactance_is_one():
    print("series reactance, mu = 1")
    z = 1.7j
    _, s = sweep([1e9], s11=z / (z + 2), s21=2 / (z + 2), s12=2 / (z + 2), s22=z / (z + 2))
    assert sparam.rollett_mu(s)[0] == pytest.approx(1.0)


def test_mu_below_one_for_potentially_unstable_two_port():
    print("large feedback, mu below 1")
    _, s = sweep([1e9], s11=0.9, s21=5.0, s12=0.2, s22=0.9)
    assert sparam.rollett_mu(s)[0] < 1


def test_computed_step():
    print("computed gain steps")
    assert sparam.computed_step_db(2, 50, 50) == pytest.approx(-6.0206, abs=1e-4)
    assert sparam.computed_step_db(4, 50, 150) == pytest.approx(-6.0206, abs=1e-4)
    assert sparam.computed_step_db(3, 70, 55) == pytest.approx(20 * math.log10(0.75 * 120 / 105))
    assert sparam.computed_step_db(2, 70, 40) == pytest.approx(-3.5218, abs=1e-4)


def test_s21_needs_a_point_at_the_frequency():
    print("no point at 2.44 GHz")
    frequency, s = sweep([2.40e9, 2.43e9, 2.45e9, 2.48e9], s21=2.0)
    with pytest.raises(ValueError):
        sparam.s21_db_at(frequency, s, 2.44e9)


def test_band_must_be_covered():
    print("band not covered")
    frequency, s = sweep(np.linspace(2.41e9, 2.48e9, 8), s11=0.1)
    with pytest.raises(ValueError):
        sparam.worst_s11_db(frequency, s, 2.40e9, 2.48e9)
    with pytest.raises(ValueError):
        sparam.worst_s22_db(frequency, s, 2.40e9, 2.48e9)
    with pytest.raises(ValueError):
        sparam.least_mu(frequency, s, 2.40e9, 2.50e9)


# Worst picked in both orders

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_s11_in_either_half(reverse):
    print(f"worst S11, reversed {reverse}")
    s11 = np.linspace(0.1, 0.3, 81)
    frequency, s = sweep(band(), s11=s11[::-1] if reverse else s11)
    assert sparam.worst_s11_db(frequency, s, 2.40e9, 2.48e9) == pytest.approx(20 * math.log10(0.3))


def test_worst_s11_ignores_points_outside_band():
    print("S11 outside the band")
    frequency = np.array([2.0e9, 2.40e9, 2.44e9, 2.48e9, 3.0e9])
    _, s = sweep(frequency, s11=np.array([0.9, 0.1, 0.2, 0.1, 0.9]))
    assert sparam.worst_s11_db(frequency, s, 2.40e9, 2.48e9) == pytest.approx(20 * math.log10(0.2))


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_s22_in_either_half(reverse):
    print(f"worst S22, reversed {reverse}")
    s22 = np.linspace(0.1, 0.3, 81)
    frequency, s = sweep(band(), s11=0.5, s21=2.0, s12=0.4, s22=s22[::-1] if reverse else s22)
    assert sparam.worst_s22_db(frequency, s, 2.40e9, 2.48e9) == pytest.approx(20 * math.log10(0.3))


def test_worst_s22_ignores_points_outside_band():
    print("S22 outside the band")
    frequency = np.array([2.0e9, 2.40e9, 2.44e9, 2.48e9, 3.0e9])
    _, s = sweep(frequency, s11=0.1, s21=2.0, s22=np.array([0.9, 0.1, 0.2, 0.1, 0.9]))
    assert sparam.worst_s22_db(frequency, s, 2.40e9, 2.48e9) == pytest.approx(20 * math.log10(0.2))


@pytest.mark.parametrize("reverse", [False, True])
def test_least_mu_and_its_frequency(reverse):
    print(f"least mu, reversed {reverse}")
    frequency = np.geomspace(0.1e9, 10e9, 201)
    s22 = np.linspace(0.5, 0.9, 201)
    if reverse:
        s22 = s22[::-1]
    _, s = sweep(frequency, s11=0.3, s21=2.0, s22=s22)
    mu, where, s22_inverse = sparam.least_mu(frequency, s, 0.1e9, 10e9)
    assert mu == pytest.approx(1 / 0.9)
    assert where == pytest.approx(0.1e9 if reverse else 10e9)
    assert s22_inverse == pytest.approx(1 / 0.9)


@pytest.mark.parametrize("values", [{"a": -9.0, "b": -12.0}, {"b": -12.0, "a": -9.0}])
def test_lowest_and_highest(values):
    print(f"pick from {values}")
    assert sparam.lowest(values) == ("b", -12.0)
    assert sparam.highest(values) == ("a", -9.0)


def fake_result(s21_db, s11_db, mu, mu_ghz, zin=50.0, s22_db=-15.0):
    return {"s21_db": s21_db, "s11_db": s11_db, "s22_db": s22_db, "mu": mu, "mu_ghz": mu_ghz,
            "mu_s22inv": 1 / mu_ghz, "zin": zin}


@pytest.mark.parametrize("swap", [False, True])
def test_mode_figures_take_worst_form(swap):
    print(f"MG-MP forms, swapped {swap}")
    # Good forms step -1 dB as computed, the bad one 0.26 dB off its own
    matched = 0.75 * 120 / 10 ** (-1 / 20) - 50
    # The worst S22 sits in the form that is otherwise good
    good = fake_result(13.0, -12.0, 1.5, 0.5, zin=matched, s22_db=-8.5)
    bad = fake_result(12.0, -9.0, 1.1, 7.0, zin=60.0, s22_db=-13.0)
    others = {code: fake_result(13.0, -12.0, 2.0, 1.0, zin=matched) for code in ("110011", "011110")}
    results = {"110110": fake_result(14.0, -11.0, 2.0, 1.0, zin=70.0), **others,
               "110000": bad if swap else good, "000110": good if swap else bad}
    figures = sp.mode_figures("mgmp", results)
    assert figures["s21_mgmp_db"] == 12.0
    assert figures["s11_mgmp_db"] == -9.0
    assert figures["s22_mgmp_db"] == -8.5
    assert figures["mu_mgmp"] == 1.1
    assert figures["mu_mgmp_ghz"] == 7.0
    assert figures["mu_mgmp_s22inv"] == pytest.approx(1 / 7.0)
    # every form's step is printed in the order of its codes
    order = ["110000", "110011", "000110", "011110"]
    expected = [results[code]["s21_db"] - 14.0 for code in order]
    assert figures["step_mgmp_db"] == pytest.approx(expected)
    assert min(figures["step_mgmp_db"]) == pytest.approx(-2.0)
    computed = sparam.computed_step_db(3, 70.0, 60.0)
    assert figures["step_loop_error_mgmp_db"] == pytest.approx(abs(-2.0 - computed))


def test_zero_magnitude_has_no_db_value():
    print("S11 of exactly zero")
    frequency, s = sweep(band(), s21=2.0)
    with pytest.raises(ValueError):
        sparam.worst_s11_db(frequency, s, 2.40e9, 2.48e9)


def test_nan_raises():
    print("NaN in S")
    frequency, s = sweep(band(), s11=0.1, s21=2.0)
    s[10, 1, 0] = np.nan
    with pytest.raises(ValueError):
        sparam.s21_db_at(frequency, s, 2.44e9)
    with pytest.raises(ValueError):
        sparam.least_mu(frequency, s, 2.40e9, 2.48e9)
    with pytest.raises(ValueError):
        sparam.lowest({"a": 1.0, "b": float("nan")})
    s[10, 1, 0] = 2.0
    s[20, 1, 1] = np.nan
    with pytest.raises(ValueError):
        sparam.worst_s22_db(frequency, s, 2.40e9, 2.48e9)


# Touchstone files

def test_ngspice_pad(run_ngspice):
    folder = run_ngspice("sp_pad.sp")
    result = sp.measure_code(folder, "110110")
    assert result["s21_db"] == pytest.approx(-3.0103, abs=1e-3)
    assert result["mu"] == pytest.approx(2.0, rel=1e-4)
    assert result["zin"] == pytest.approx(50.0, abs=1e-3)


def test_ngspice_unilateral_amplifier(run_ngspice):
    folder = run_ngspice("sp_amplifier.sp")
    frequency, s = sparam.load_touchstone(folder / "sp_110110_band.s2p")
    assert s[40] == pytest.approx(np.array([[0.5, 0], [-5, 1 / 3]]), abs=1e-5)
    result = sp.measure_code(folder, "110110")
    assert result["s21_db"] == pytest.approx(13.9794, abs=1e-3)
    assert result["s11_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert result["s22_db"] == pytest.approx(-9.5424, abs=1e-3)
    assert result["mu"] == pytest.approx(3.0, rel=1e-4)
    assert result["zin"] == pytest.approx(150.0, rel=1e-4)


@pytest.mark.parametrize("name", ["sp_garbled.s2p", "sp_truncated.s2p", "sp_nan.s2p",
                                  "sp_reference75.s2p"])
def test_bad_touchstone_raises(name):
    print(f"reading {name}")
    with pytest.raises(ValueError):
        sparam.load_touchstone(CASES / name)


def test_missing_touchstone_raises(tmp_path):
    print("missing file")
    with pytest.raises(FileNotFoundError):
        sparam.load_touchstone(tmp_path / "sp_110110_band.s2p")


def test_main_fails_on_missing_sweeps(tmp_path, capsys):
    print("post script on an empty folder")
    assert sp.main(["sp", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def every_code():
    return [code for forms in sp.MODES.values() for code in forms] + sp.UNUSED


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_main_prints_worst_s22_of_each_mode(tmp_path, capsys):
    print("post script on written sweeps")
    for code in every_code():
        write_code(tmp_path, code, 0.4 if code == "000110" else 0.1)
    assert sp.main(["sp", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert float(figures["s22_mgmp_db"]) == pytest.approx(20 * math.log10(0.4), abs=1e-4)
    assert float(figures["s22_hgfp_db"]) == pytest.approx(-20.0, abs=1e-4)
    assert float(figures["s22_unused110100_db"]) == pytest.approx(-20.0, abs=1e-4)


def test_main_fails_on_garbled_band_sweep(tmp_path, capsys):
    print("post script with one garbled band sweep")
    for code in every_code():
        write_code(tmp_path, code, 0.1)
    (tmp_path / "sp_000110_band.s2p").write_text("# HZ S RI R 50\n2.40e9 0.1 0.0 garbled\n")
    assert sp.main(["sp", str(tmp_path)]) == 1
    figures = printed(capsys.readouterr().out)
    assert "s22_mgmp_db" not in figures
    assert "s22_lgfp_db" in figures


def test_main_with_fine_pins_open_reads_the_five_modes(tmp_path, capsys):
    print("post script of the deck with FN1 and FN2 open")
    forms, unused = sp.open_forms()
    for code in {code for codes in forms.values() for code in codes} | set(unused):
        write_code(tmp_path, code, 0.4 if code == "010110" else 0.1)
    assert sp.main(["sp", "--fine-pins", "open", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    modes = {name for name in figures if name.startswith("s21_") and "unused" not in name}
    assert modes == {f"s21_{mode}_db" for mode in sp.SPECIFIED}
    assert forms["mgmp"] == ["110000", "110010", "000110", "010110"]
    assert float(figures["s22_mgmp_db"]) == pytest.approx(20 * math.log10(0.4), abs=1e-4)
    assert sorted(unused) == ["100110", "110100"]
    assert "s22_unused110100_db" in figures and "s22_unused110101_db" not in figures
