# Noise figure tests

import math
import shutil

import numpy as np
import pytest

from lna import noise

CASES = noise.Path(__file__).parent / "cases"
K = noise.BOLTZMANN
SOURCE_DENSITY = 4 * K * 290 * 50


def pad_input_noise(pad_kelvin=358.15, source_kelvin=290.0):
    """Input-referred noise of a matched 3 dB T pad by nodal analysis, load noiseless."""
    series = 50 * (3 - 2 * math.sqrt(2))
    shunt = 100 * math.sqrt(2)
    source = load = 50.0

    # Nodes: input, middle, output
    y = np.zeros((3, 3))
    for a, b, ohms in [(0, 1, series), (1, 2, series)]:
        y[a, a] += 1 / ohms
        y[b, b] += 1 / ohms
        y[a, b] -= 1 / ohms
        y[b, a] -= 1 / ohms
    y[0, 0] += 1 / source
    y[1, 1] += 1 / shunt
    y[2, 2] += 1 / load
    z = np.linalg.inv(y)

    # Sum each resistor's noise current at the output
    sources = [(0, None, source, source_kelvin), (0, 1, series, pad_kelvin),
               (1, None, shunt, pad_kelvin), (1, 2, series, pad_kelvin)]
    output = 0.0
    for a, b, ohms, kelvin in sources:
        transfer = z[2, a] - (z[2, b] if b is not None else 0.0)
        output += 4 * K * kelvin / ohms * transfer ** 2
    gain = z[2, 0] / source
    return output / gain ** 2


def test_pad_at_85c_reads_3_49_db():
    print("matched 3 dB pad at 85 C, nodal analysis")
    density = pad_input_noise()
    assert noise.noise_figure_db(density) == pytest.approx(3.4928, abs=0.01)
    assert noise.noise_factor(density) == pytest.approx(1 + 358.15 / 290, rel=1e-9)


def test_pad_at_290k_reads_3_01_db():
    print("matched 3 dB pad at 290 K")
    assert noise.noise_figure_db(pad_input_noise(pad_kelvin=290.0)) == pytest.approx(3.0103, abs=1e-4)


def test_source_alone_reads_0_db():
    print("noiseless two-port")
    assert noise.noise_figure_db(SOURCE_DENSITY) == pytest.approx(0.0, abs=1e-9)


def test_density_below_source_raises():
    print("density under the source's own")
    with pytest.raises(ValueError):
        noise.noise_figure_db(0.5 * SOURCE_DENSITY)
    with pytest.raises(ValueError):
        noise.noise_figure_db(float("nan"))


def test_ngspice_pad(run_ngspice):
    folder = run_ngspice("noise_pad.sp")
    assert noise.check_source(noise.read_density(folder / "noise_probe.txt")) == pytest.approx(290, abs=0.05)
    density = noise.read_density(folder / "noise_pad.txt")
    assert noise.noise_figure_db(density) == pytest.approx(3.4928, abs=0.01)


@pytest.mark.parametrize("figures", [{"110000": 2.9, "000110": 3.4}, {"000110": 3.4, "110000": 2.9}])
def test_worst_in_both_orders(figures):
    print(f"worst of {figures}")
    assert noise.worst(figures) == 3.4


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_nan.txt",
                                  "noise_output_referred.txt", "noise_two_points.txt"])
def test_bad_output_raises(name):
    print(f"reading {name}")
    with pytest.raises(ValueError):
        noise.read_density(CASES / name)


def test_missing_output_raises(tmp_path):
    print("missing file")
    with pytest.raises(FileNotFoundError):
        noise.read_density(tmp_path / "noise_110110.txt")


def write_density(path, density):
    path.write_text(f" frequency           inoise_spectrum\n 2.440000000000e+09  {density:.12e}\n")


def bench_folder(folder, densities):
    write_density(folder / "noise_probe.txt", SOURCE_DENSITY)
    for mode, forms in noise.MODES.items():
        for code in forms:
            write_density(folder / f"noise_{code}.txt", densities.get(code, 1.5 * SOURCE_DENSITY))
    return folder


def test_main_prints_worst_form(tmp_path, capsys):
    print("post script, MG-MP worst on code 000110")
    folder = bench_folder(tmp_path, {"000110": 2.0 * SOURCE_DENSITY})
    assert noise.main(["noise", str(folder)]) == 0
    out = capsys.readouterr().out
    assert "nf_hgfp_db = 1.76091" in out
    assert "nf_mgmp_db = 3.0103" in out


def test_main_prints_every_mode(tmp_path, capsys):
    print("post script, FP25 worst on code 101111")
    folder = bench_folder(tmp_path, {"101111": 2.0 * SOURCE_DENSITY})
    assert noise.main(["noise", str(folder)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert set(figures) == {f"nf_{mode}_db" for mode in noise.MODES}
    assert float(figures["nf_fp25_db"]) == pytest.approx(3.0103, abs=1e-4)
    assert float(figures["nf_fp35_db"]) == pytest.approx(1.76091, abs=1e-4)


@pytest.mark.parametrize("probe", ["noise_probe_root_density.txt", "noise_probe_317k.txt"])
def test_main_fails_on_wrong_source(tmp_path, capsys, probe):
    print(f"post script with probe {probe}")
    folder = bench_folder(tmp_path, {})
    shutil.copy(CASES / probe, folder / "noise_probe.txt")
    assert noise.main(["noise", str(folder)]) == 1
    assert " = " not in capsys.readouterr().out


def test_main_fails_on_missing_form(tmp_path, capsys):
    print("post script with code 011011 missing")
    folder = bench_folder(tmp_path, {})
    (folder / "noise_011011.txt").unlink()
    assert noise.main(["noise", str(folder)]) == 1
    out = capsys.readouterr().out
    assert "nf_lglp_db" not in out
    assert "nf_hgfp_db" in out
