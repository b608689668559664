# Supply ripple sideband tests

import numpy as np
import pytest

from lna import ripple

CASES = ripple.Path(__file__).parent / "cases"
CARRIER = 2.448e9
RIPPLE = 16e6


def grid(samples=5000, step=12.5e-12, start=62.5e-9):
    return start + step * np.arange(samples)


def carrier(time, am=0.0, pm=0.0, amplitude=0.03):
    ripple_phase = 2 * np.pi * RIPPLE * time
    return amplitude * (1 + am * np.cos(ripple_phase)) * np.sin(
        2 * np.pi * CARRIER * time + pm * np.sin(ripple_phase))


def write_record(path, time, values, node="v(rfout)"):
    rows = "".join(f" {t:.15e}  {v:.15e}\n" for t, v in zip(time, values))
    path.write_text(f" time                   {node}\n" + rows)
    return path


def test_pure_carrier_below_100_dbc():
    print("pure carrier")
    low, high = ripple.sidebands_dbc(carrier(grid()))
    assert low < -100 and high < -100


def test_one_percent_am_reads_46_dbc():
    print("1 % AM at 16 MHz")
    low, high = ripple.sidebands_dbc(carrier(grid(), am=0.01))
    assert low == pytest.approx(-46.02, abs=0.05)
    assert high == pytest.approx(-46.02, abs=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_am_with_pm_picks_larger_sideband(sign):
    print(f"AM with PM of sign {sign}")
    low, high = ripple.sidebands_dbc(carrier(grid(), am=0.01, pm=sign * 0.004))

    # Upper sideband is (m + beta)/2, lower (m - beta)/2
    larger, smaller = 20 * np.log10(0.007), 20 * np.log10(0.003)
    expected = (smaller, larger) if sign > 0 else (larger, smaller)
    assert (low, high) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("lower_first", [True, False])
def test_two_tones_picked_in_both_orders(tmp_path, lower_first):
    print(f"two tones, lower larger {lower_first}")
    time = grid()
    big, small = 0.01, 0.002
    lower, upper = (big, small) if lower_first else (small, big)
    values = (np.sin(2 * np.pi * CARRIER * time)
              + lower * np.sin(2 * np.pi * (CARRIER - RIPPLE) * time)
              + upper * np.sin(2 * np.pi * (CARRIER + RIPPLE) * time))
    figures = ripple.measure(write_record(tmp_path / "ripple_rfout.txt", time, values))
    assert figures["sideband_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert figures["sideband_low_dbc"] == pytest.approx(20 * np.log10(lower), abs=0.01)
    assert figures["sideband_high_dbc"] == pytest.approx(20 * np.log10(upper), abs=0.01)


def test_record_file_reads_am(tmp_path):
    print("record file with 1 % AM")
    time = grid()
    figures = ripple.measure(write_record(tmp_path / "ripple_rfout.txt", time, carrier(time, am=0.01)))
    assert figures["sideband_dbc"] == pytest.approx(-46.02, abs=0.05)


def test_ngspice_grid_reads_am(run_ngspice):
    folder = run_ngspice("ripple_am.sp")
    figures = ripple.measure(folder / "ripple_rfout.txt")
    assert figures["sideband_dbc"] == pytest.approx(-46.02, abs=0.05)


@pytest.mark.parametrize("samples, step", [(4882, 12.8e-12), (5001, 12.5e-12),
                                           (4999, 12.5e-12), (5000, 12.8e-12)])
def test_wrong_grid_fails(tmp_path, samples, step):
    print(f"{samples} samples at {step * 1e12:.1f} ps")
    time = grid(samples, step)
    path = write_record(tmp_path / "ripple_rfout.txt", time, carrier(time))
    with pytest.raises(ValueError):
        ripple.measure(path)


def test_late_start_fails():
    print("record starting one step late")
    with pytest.raises(ValueError):
        ripple.check_grid(grid(start=62.5e-9 + 12.5e-12))


def test_nan_fails(tmp_path):
    print("NaN in record")
    time = grid()
    values = carrier(time)
    values[100] = np.nan
    with pytest.raises(ValueError):
        ripple.measure(write_record(tmp_path / "ripple_rfout.txt", time, values))


def test_missing_carrier_fails():
    print("no carrier")
    with pytest.raises(ValueError):
        ripple.sidebands_dbc(np.zeros(5000))


@pytest.mark.parametrize("name", ["ripple_garbled.txt", "ripple_other_node.txt",
                                  "ripple_three_columns.txt"])
def test_bad_record_fails(name):
    print(f"reading {name}")
    with pytest.raises(ValueError):
        ripple.read_record(CASES / name)


def test_missing_record_fails(tmp_path, capsys):
    print("post script on an empty folder")
    with pytest.raises(FileNotFoundError):
        ripple.read_record(tmp_path / "ripple_rfout.txt")
    assert ripple.main(["ripple", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out
