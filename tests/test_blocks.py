# Block simulation reader tests

import math
from pathlib import Path

import numpy as np
import pytest

from lna import blocks, model

CASES = Path(__file__).parent / "cases"
OMEGA = 2 * math.pi * model.CENTRE
FREQUENCIES = (2.44e9, 3.66e9, 4.88e9, 20e6)


def write_vectors(path, scale_name, scale, vectors):
    """Write a wrdata file, a complex vector as two columns under one name."""
    header, columns = [scale_name], [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [name, name]
            columns += [values.real, values.imag]
        else:
            header.append(name)
            columns.append(values)
    lines = [" " + "".join(f"{name:<20}" for name in header)]
    lines += [" " + " ".join(f"{value: .12e}" for value in row) for row in zip(*columns)]
    Path(path).write_text("\n".join(lines) + "\n")


# Taylor surface of the input devices

TAYLOR = {(0, 0): 3.76e-3, (1, 0): 0.052, (0, 1): -0.061, (2, 0): 0.25, (1, 1): -0.31,
          (0, 2): 0.12, (3, 0): -1.4, (2, 1): 0.8, (1, 2): -0.55, (0, 3): 0.21}
FOURTH = {(4, 0): 3.0, (2, 2): -1.5, (1, 3): 0.7}
BIAS = (0.7669, 0.00634)


def ramps(offsets=(-0.04, -0.02, 0.0, 0.02, 0.04), points=71):
    """Gate ramps as the bench runs them: from the bias down 60 mV, then up to 60 mV above it.

    The source node follows the ramp through LS's loss, so it drifts with vgs.
    """
    time = np.linspace(0, 700e-6, points)
    ramp = np.where(time <= 100e-6, -0.06 * time / 100e-6, -0.06 + 0.12 * (time - 100e-6) / 600e-6)
    vgs, vs = [], []
    for offset in offsets:
        vgs.append(BIAS[0] + ramp)
        vs.append(BIAS[1] + offset + 0.09 * ramp)
    return time, np.array(vgs), np.array(vs)


def surface(vgs, vs, coefficients=None):
    x, y = vgs - BIAS[0], vs - BIAS[1]
    terms = {**TAYLOR, **FOURTH} if coefficients is None else coefficients
    return sum(value * x ** m * y ** n for (m, n), value in terms.items())


def test_fit_recovers_every_coefficient():
    print("fourth-order surface over five source-node offsets")
    _, vgs, vs = ramps()
    fit = blocks.fit_surface(vgs.ravel(), vs.ravel(), surface(vgs, vs).ravel(), BIAS)
    assert set(fit) == set(TAYLOR)
    for power, value in TAYLOR.items():
        assert fit[power] == pytest.approx(value, rel=1e-6), power


def test_fit_ignores_points_outside_window():
    print("surface that bends hard 50 mV from the bias")
    _, vgs, vs = ramps()
    current = surface(vgs, vs) + 10.0 * np.clip(vgs - BIAS[0] - 0.05, 0, None)
    fit = blocks.fit_surface(vgs.ravel(), vs.ravel(), current.ravel(), BIAS)
    assert fit[(1, 0)] == pytest.approx(TAYLOR[(1, 0)], rel=1e-6)


def test_fit_too_few_points_raises():
    print("seven points per ramp")
    _, vgs, vs = ramps(points=8)
    with pytest.raises(ValueError):
        blocks.fit_surface(vgs.ravel(), vs.ravel(), surface(vgs, vs).ravel(), BIAS)


def test_fit_one_sided_sweep_raises():
    print("gate ramp above the bias only")
    _, vgs, vs = ramps()
    above = vgs >= BIAS[0]
    with pytest.raises(ValueError):
        blocks.fit_surface(vgs[above], vs[above], surface(vgs, vs)[above], BIAS)


def test_fit_bias_off_centre_raises():
    print("bias 45 mV above the centre of the ramps")
    _, vgs, vs = ramps()
    with pytest.raises(ValueError):
        blocks.fit_surface(vgs.ravel(), vs.ravel(), surface(vgs, vs).ravel(),
                           (BIAS[0] + 0.045, BIAS[1]))


def test_fit_two_source_levels_raise():
    print("source node at two offsets without drift")
    _, vgs, _ = ramps(offsets=(-0.02, 0.02))
    vs = BIAS[1] + np.array([[-0.02], [0.02]]) * np.ones_like(vgs)
    with pytest.raises(ValueError):
        blocks.fit_surface(vgs.ravel(), vs.ravel(), surface(vgs, vs).ravel(), BIAS)


def write_sweeps(folder, code, points=71, start=0.0):
    time, vgs, vs = ramps(points=points)
    current = surface(vgs, vs)
    for offset, gate, source, total in zip(blocks.SOURCE_OFFSETS, vgs, vs, current):
        write_vectors(folder / f"model_sweep_{code}_{offset}.txt", "time", time + start,
                      {"v(gatea)": gate + source, "v(srca)": source, "i(vsa)": total,
                       "i(vda)": 0.98 * total})


def test_sweep_files_give_bias_and_fit(tmp_path):
    print("five written sweep files")
    write_sweeps(tmp_path, "110110")
    vgs, vs, total, drain, bias = blocks.sweep(tmp_path, "110110")
    assert bias == pytest.approx(BIAS, abs=1e-12)
    assert len(vgs) == 5 * 71
    fit = blocks.fit_surface(vgs, vs, total, bias)
    assert fit[(1, 0)] == pytest.approx(TAYLOR[(1, 0)], rel=1e-6)
    assert fit[(0, 2)] == pytest.approx(TAYLOR[(0, 2)], rel=1e-6)
    assert blocks.fit_surface(vgs, vs, drain, bias)[(1, 0)] == pytest.approx(0.98 * 0.052, rel=1e-6)


@pytest.mark.parametrize("points, start", [(50, 0.0), (71, 1e-6)])
def test_short_or_late_ramp_raises(tmp_path, points, start):
    print(f"{points} points from {start * 1e6:.0f} us")
    write_sweeps(tmp_path, "110110", points=points, start=start)
    with pytest.raises(ValueError):
        blocks.sweep(tmp_path, "110110")


def test_missing_sweep_raises(tmp_path):
    print("offset 0.02 missing")
    write_sweeps(tmp_path, "110110")
    (tmp_path / "model_sweep_110110_0.02.txt").unlink()
    with pytest.raises(FileNotFoundError):
        blocks.sweep(tmp_path, "110110")


# Core branches from the admittance matrix

BRANCHES = dict(gate_source=1j * OMEGA * 150e-15 + 1e-4, gate_drain=1j * OMEGA * 5e-15,
                gate_shunt=1j * OMEGA * 20e-15, source_shunt=1j * OMEGA * 300e-15 + 2e-3,
                source_drain=-3e-4 + 1j * OMEGA * 1e-15, drain_shunt=1j * OMEGA * 80e-15 + 1e-3,
                body=0.009 + 0.001j, transfer=0.93 - 0.05j)
GM = 0.05


def core_matrix(gm, gate_source, gate_drain, gate_shunt, source_shunt, source_drain,
                drain_shunt, body, transfer):
    """Admittance matrix (gate, source node, drain) of currents into the core, stamped by branch."""
    y = np.zeros((3, 3), dtype=complex)
    for a, b, admittance in [(0, 1, gate_source), (0, 2, gate_drain)]:
        y[a, a] += admittance
        y[b, b] += admittance
        y[a, b] -= admittance
        y[b, a] -= admittance
    y[0, 0] += gate_shunt
    y[1, 1] += source_shunt
    y[2, 2] += drain_shunt
    y[1, 2] += source_drain

    # Device current gm vgs - gmb vs leaves the source pin, transfer of it enters the drain pin
    device = np.array([gm, -gm - body, 0])
    y[1] -= device
    y[2] += transfer * device
    return y


def test_core_elements_return_branches():
    print("admittance matrix stamped from known branches")
    core = blocks.core_elements(core_matrix(GM, **BRANCHES))
    for name, value in BRANCHES.items():
        assert getattr(core, name) == pytest.approx(value, rel=1e-9, abs=1e-15), name


def test_node_equations_match_core_admittances():
    print("core from its admittance matrix, solved with its surroundings")
    y = core_matrix(GM, **BRANCHES)
    through = model.PiNetwork(shunt_in=0.0, series=1e6, shunt_out=0.0)
    match = model.PiNetwork(shunt_in=1 / 200, series=1e6, shunt_out=0.0)
    lna = model.Lna(lg=model.Inductor(0.0, 0.0), ls=model.Inductor(1e-9, 2.0),
                    ld=model.Inductor(6e-9, 0.0), r2=0.0, kelvin=300.0,
                    passives={model.CENTRE: model.Passives(bias=through, match=match, supply=0.0)})
    mode = model.Mode(g1=GM, g2=0.0, g3=0.0, output_fraction=1.0, gamma=0.0,
                      core={model.CENTRE: blocks.core_elements(y)})

    # Surroundings: 50 ohm source through the near-through, LS, and LD beside the match
    surroundings = np.diag([1 / (50 + 1e-6), 1 / (2 + 1j * OMEGA * 1e-9),
                            1 / (1j * OMEGA * 6e-9) + 1 / 200 + 1 / (1e-6 + 50)])
    currents = np.array([1e-3, -2e-3j, 5e-4])
    expected = np.linalg.solve(y + surroundings, currents)
    voltages = model.solve(lna, mode, model.CENTRE, gate=currents[0], source=currents[1],
                           drain=currents[2])
    assert voltages == pytest.approx(expected, rel=1e-9)


def pi_impedances(shunt_in, series, shunt_out):
    return np.linalg.inv(np.array([[shunt_in + series, -series], [-series, shunt_out + series]]))


def test_pi_network_round_trip():
    print("pi of 0.3 pF and 1 kohm, 2 nH with 0.5 ohm, 0.8 pF")
    shunt_in = 1j * OMEGA * 0.3e-12 + 1e-3
    series = 1 / (1j * OMEGA * 2e-9 + 0.5)
    shunt_out = 1j * OMEGA * 0.8e-12
    network = model.PiNetwork.from_impedances(pi_impedances(shunt_in, series, shunt_out))
    assert network.shunt_in == pytest.approx(shunt_in, rel=1e-9)
    assert network.series == pytest.approx(series, rel=1e-9)
    assert network.shunt_out == pytest.approx(shunt_out, rel=1e-9)


def test_non_reciprocal_two_port_raises():
    print("z21 20 % above z12")
    z = pi_impedances(1e-3, 0.02 - 0.01j, 2e-3j)
    z[1, 0] *= 1.2
    with pytest.raises(ValueError):
        model.PiNetwork.from_impedances(z)


def write_core(folder, code, matrices, drives, frequency_error=1.0):
    """Port files of one code: each drive's voltages and the currents that matrices give."""
    for suffix, points in blocks.POINTS.items():
        for port, drive in zip(("gate", "src", "drain"), drives):
            voltages = np.array([drive] * len(points), dtype=complex)
            currents = np.array([matrices[frequency] @ drive for frequency in points])
            write_vectors(folder / f"model_ac_{code}_{port}{suffix}.txt", "frequency",
                          np.array(points) * frequency_error,
                          {"v(gatea)": voltages[:, 0], "v(srca)": voltages[:, 1],
                           "v(draina)": voltages[:, 2], "i(vga)": -currents[:, 0],
                           "i(vsa)": -currents[:, 1], "i(vda)": currents[:, 2]})


def known_matrices():
    random = np.random.default_rng(11)
    matrices = {}
    for frequency in FREQUENCIES:
        branches = {name: value * (1 + 0.1 * random.standard_normal())
                    for name, value in BRANCHES.items()}
        matrices[frequency] = core_matrix(GM, **branches)
    return matrices


# Each port driven with 1 V, the others following as the bench's source resistor lets them
DRIVES = [np.array([1.0, 0.079 + 0.008j, 0.0]), np.array([0.0, 1.0, 0.0]),
          np.array([0.0, 0.002 - 0.001j, 1.0])]


def test_core_admittances_from_files(tmp_path):
    print("port files written from known admittance matrices")
    matrices = known_matrices()
    write_core(tmp_path, "100100", matrices, DRIVES)
    found = blocks.core_admittances(tmp_path, "100100")
    assert set(found) == set(FREQUENCIES)
    for frequency, y in matrices.items():
        assert found[frequency] == pytest.approx(y, rel=1e-9, abs=1e-15)


def test_core_admittances_wrong_frequency_raises(tmp_path):
    print("port files 1 % off in frequency")
    write_core(tmp_path, "100100", known_matrices(), DRIVES, frequency_error=1.01)
    with pytest.raises(ValueError):
        blocks.core_admittances(tmp_path, "100100")


def test_core_admittances_missing_port_raises(tmp_path):
    print("drain drive missing at 20 MHz")
    write_core(tmp_path, "100100", known_matrices(), DRIVES)
    (tmp_path / "model_ac_100100_drain_low.txt").unlink()
    with pytest.raises(FileNotFoundError):
        blocks.core_admittances(tmp_path, "100100")


# Passive blocks and the whole LNA

BIAS_PI = (1j * OMEGA * 0.1e-12, 1 / (-1j / (OMEGA * 2e-12) + 3.0), 1 / 20e3)
MATCH_PI = (1 / 500 + 1j * OMEGA * 0.2e-12, 1 / (1j * OMEGA * 1e-9 + 0.2), 1j * OMEGA * 0.4e-12)
SUPPLY = 0.7 - 2.9j


def write_passives(folder, second_error=1.0):
    """Both drives of the passive blocks, one ampere into each port in turn."""
    bias_z, match_z = pi_impedances(*BIAS_PI), pi_impedances(*MATCH_PI)
    for suffix, points in blocks.POINTS.items():
        rows = len(points)
        for index, name in enumerate(("1", "2")):
            vectors = {"v(lga)": [bias_z[0, index]] * rows, "v(gbiasa)": [bias_z[1, index]] * rows,
                       "v(draind)": [match_z[0, index]] * rows,
                       "v(rfoutd)": [match_z[1, index]] * rows}
            if name == "1":
                vectors["v(vdde)"] = [SUPPLY] * rows
            scale = np.array(points) * (second_error if name == "2" else 1.0)
            write_vectors(folder / f"model_passive_{name}{suffix}.txt", "frequency", scale,
                          {key: np.array(value, dtype=complex) for key, value in vectors.items()})


def test_passive_blocks_from_files(tmp_path):
    print("bias, match and supply written from known networks")
    write_passives(tmp_path)
    bias, match, supply = BIAS_PI, MATCH_PI, SUPPLY
    found = blocks.passive_blocks(tmp_path)
    assert set(found) == set(FREQUENCIES)
    for passives in found.values():
        got_bias = passives.bias
        got_match = passives.match
        assert (got_bias.shunt_in, got_bias.series, got_bias.shunt_out) == pytest.approx(bias, rel=1e-9)
        assert (got_match.shunt_in, got_match.series, got_match.shunt_out) == pytest.approx(match, rel=1e-9)
        assert passives.supply == pytest.approx(supply)


def test_passive_second_drive_wrong_frequency_raises(tmp_path):
    print("second drive 1 % off in frequency")
    write_passives(tmp_path, second_error=1.01)
    with pytest.raises(ValueError):
        blocks.passive_blocks(tmp_path)


def write_lna(folder, code, rfin, rfout, points=blocks.POINTS[""]):
    write_vectors(folder / f"model_lna_{code}.txt", "frequency", points,
                  {"v(rfinb)": np.full(len(points), rfin, dtype=complex),
                   "v(rfoutb)": np.full(len(points), rfout, dtype=complex)})


def test_whole_lna_s_parameters(tmp_path):
    print("RFIN at 0.6 + 0.1j V and RFOUT at -1 + 2j V per volt of EMF")
    write_lna(tmp_path, "011011", 0.6 + 0.1j, -1 + 2j)
    s21, s11 = blocks.whole_lna(tmp_path, "011011")
    assert s21 == pytest.approx(-2 + 4j)
    assert s11 == pytest.approx(0.2 + 0.2j)

    # Matched input of 50 ohm reads 0.5 V
    write_lna(tmp_path, "011011", 0.5, 1.0)
    assert abs(blocks.whole_lna(tmp_path, "011011")[1]) < 1e-12


def test_whole_lna_wrong_frequencies_raise(tmp_path):
    print("frequencies in the wrong order")
    write_lna(tmp_path, "011011", 0.5, 1.0, points=(4.88e9, 3.66e9, 2.44e9))
    with pytest.raises(ValueError):
        blocks.whole_lna(tmp_path, "011011")


# Tables

def test_table_pairs_complex_columns(tmp_path):
    print("complex and real vectors in one table")
    write_vectors(tmp_path / "table.txt", "frequency", [1e9, 2e9],
                  {"v(a)": np.array([1 + 2j, 3 - 4j]), "i(b)": np.array([5.0, 6.0])})
    table = blocks.read_table(tmp_path / "table.txt", ["v(a)", "i(b)"], rows=2)
    assert table["v(a)"] == pytest.approx([1 + 2j, 3 - 4j])
    assert table["i(b)"] == pytest.approx([5.0, 6.0])
    assert table["scale"] == pytest.approx([1e9, 2e9])


def test_table_names_out_of_order_raise(tmp_path):
    print("columns in another order than asked")
    write_vectors(tmp_path / "table.txt", "frequency", [1e9],
                  {"i(b)": np.array([5.0]), "v(a)": np.array([1 + 2j])})
    with pytest.raises(ValueError):
        blocks.read_table(tmp_path / "table.txt", ["v(a)", "i(b)"])


def test_noise_density(tmp_path):
    print("2.81e-21 V^2/Hz on a source node of 0.03 + 0.04j S")
    density = blocks.drain_noise_density(CASES, "good", 0.03 + 0.04j)
    assert density == pytest.approx(2.809732168916e-21 * 0.0025, rel=1e-12)


@pytest.mark.parametrize("name", ["garbled", "short_row", "header", "extra_column", "two_rows",
                                  "repeated", "frequency", "nan", "negative", "empty"])
def test_bad_noise_file_raises(name):
    print(f"reading model_noise_{name}.txt")
    with pytest.raises(ValueError):
        blocks.drain_noise_density(CASES, name, 0.05)


# Drain admittance against the drain level, a cubic current and a cubic charge

DRAIN_CURRENT = {1: 1.8e-4, 2: -6.4e-5, 3: 2.7e-5}
DRAIN_CHARGE = {1: 3.1e-13, 2: -2.1e-14, 3: 5.5e-15}


def drain_admittance(level, current=DRAIN_CURRENT):
    """Small-signal admittance at the carrier of the cubic current and charge at a drain level."""
    def slope(terms):
        return sum(order * value * level ** (order - 1) for order, value in terms.items())
    return slope(current) + 1j * OMEGA * slope(DRAIN_CHARGE)


def write_drain_runs(folder, code, current=DRAIN_CURRENT):
    points = blocks.POINTS[""]
    drive = np.array([0.0, 0.002 - 0.001j, 1.0])
    admittance = drain_admittance(0.0, current)
    write_vectors(folder / f"model_ac_{code}_drain.txt", "frequency", points,
                  {"v(gatea)": [drive[0]] * 3, "v(srca)": [drive[1]] * 3,
                   "v(draina)": [drive[2]] * 3, "i(vga)": [0j] * 3, "i(vsa)": [0j] * 3,
                   "i(vda)": [admittance] * 3})
    for offset in blocks.DRAIN_OFFSETS:
        write_vectors(folder / f"model_cdrain_{code}_{offset}.txt", "frequency", [blocks.CARRIER],
                      {"v(draina)": [1 + 0j], "i(vda)": [drain_admittance(float(offset), current)]})


def test_drain_conductance_and_charge_from_files(tmp_path):
    print("drain runs written from a known cubic current and charge")
    write_drain_runs(tmp_path, "110110")
    conductance = blocks.drain_conductance(tmp_path, "110110")
    assert conductance == pytest.approx({(0, 0, 2): DRAIN_CURRENT[2], (0, 0, 3): DRAIN_CURRENT[3]},
                                        rel=1e-6)
    charge = blocks.drain_charge(tmp_path, "110110")
    assert charge == pytest.approx({2: DRAIN_CHARGE[2], 3: DRAIN_CHARGE[3]}, rel=1e-6)


def test_negative_drain_conductance_raises(tmp_path):
    print("drain conductance below zero at the highest level")
    write_drain_runs(tmp_path, "110110", {1: 1e-5, 2: -6.4e-5, 3: 0.0})
    with pytest.raises(ValueError, match="not positive"):
        blocks.drain_conductance(tmp_path, "110110")


@pytest.mark.parametrize("reader", [
    lambda folder: blocks.drain_noise_density(folder, "110110", 0.05),
    lambda folder: blocks.whole_lna(folder, "110110"),
    lambda folder: blocks.core_admittances(folder, "110110"),
    lambda folder: blocks.passive_blocks(folder),
    lambda folder: blocks.sweep(folder, "110110"),
    lambda folder: blocks.bias_point(folder),
    lambda folder: blocks.drain_conductance(folder, "110110"),
], ids=["noise", "lna", "core", "passive", "sweep", "op", "drain"])
def test_missing_file_raises(tmp_path, reader):
    print("empty folder")
    with pytest.raises(FileNotFoundError):
        reader(tmp_path)


# Netlist values

INDUCTOR = """* Lumped inductor
.subckt ind_q10 a b l=1n
L1 a mid {l}
R1 mid b {2*3.14159265*2.44e9*l/10}
.ends ind_q10
"""

TOP = """* LNA top level
.subckt lna rfin rfout vdd vss
XLG rfin lg ind_q10 l=5.9n
XLS src vss ind_q10
+ l=1.1n
XLD vdd drain ind_q10 l=6n
R2 gline gate 0.5
RFEED a b 1meg
.ends lna
"""


def loss(henry):
    return 2 * 3.14159265 * 2.44e9 * henry / 10


def write_netlists(folder, top=TOP, inductor=INDUCTOR):
    (folder / "top.spice").write_text(top)
    (folder / "ind.spice").write_text(inductor)
    return folder / "top.spice", folder / "ind.spice"


@pytest.mark.parametrize("text, value", [("5.9n", 5.9e-9), ("1meg", 1e6), ("0.5", 0.5),
                                         ("10k", 1e4), ("2.2p", 2.2e-12), ("3f", 3e-15),
                                         ("4.7u", 4.7e-6), ("1m", 1e-3), ("6nH", 6e-9),
                                         ("1e-9", 1e-9), (".5g", 5e8), ("-2", -2.0)])
def test_spice_number(text, value):
    print(f"{text} reads {value}")
    assert blocks.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "1.2.3", "", "{l}", "n5"])
def test_bad_spice_number_raises(text):
    print(f"{text!r} is no number")
    with pytest.raises(ValueError):
        blocks.spice_number(text)


def test_inductors_and_loss(tmp_path):
    print("three ind_q10 instances, one split over a continuation line")
    found = blocks.inductors(*write_netlists(tmp_path))
    assert set(found) == {"XLG", "XLS", "XLD"}
    for name, henry in [("XLG", 5.9e-9), ("XLS", 1.1e-9), ("XLD", 6e-9)]:
        assert found[name][0] == pytest.approx(henry, rel=1e-12)
        assert found[name][1] == pytest.approx(loss(henry), rel=1e-12)
    assert found["XLG"][1] == pytest.approx(9.0453, abs=1e-4)


def test_loss_expression_with_spaces(tmp_path):
    print("loss expression written with spaces inside its braces")
    inductor = INDUCTOR.replace("{2*3.14159265*2.44e9*l/10}", "{ 2 * 3.14159265 * 2.44e9 * l / 10 }")
    found = blocks.inductors(*write_netlists(tmp_path, inductor=inductor))
    assert found["XLD"][1] == pytest.approx(loss(6e-9), rel=1e-12)


def test_elements(tmp_path):
    print("R2, a 1meg resistor and a 10f capacitor")
    top, _ = write_netlists(tmp_path, top=TOP + "CWG gline vss 10f\n")
    assert blocks.element(top, "R2") == pytest.approx(0.5)
    assert blocks.element(top, "rfeed") == pytest.approx(1e6)
    assert blocks.element(top, "CWG") == pytest.approx(10e-15)


@pytest.mark.parametrize("change", [
    ("XLD vdd drain ind_q10 l=6n\n", ""),
    ("XLD vdd drain ind_q10 l=6n", "XLD vdd drain ind_q10"),
], ids=["no XLD", "no value"])
def test_bad_inductor_raises(tmp_path, change):
    print(f"top netlist with {change[0].strip()!r} changed")
    with pytest.raises(ValueError):
        blocks.inductors(*write_netlists(tmp_path, top=TOP.replace(*change)))


def test_inductor_model_without_resistor_raises(tmp_path):
    print("ind_q10 without its series resistor")
    inductor = INDUCTOR.replace("R1 mid b {2*3.14159265*2.44e9*l/10}\n", "")
    with pytest.raises(ValueError):
        blocks.inductors(*write_netlists(tmp_path, inductor=inductor))


@pytest.mark.parametrize("change", [("R2 gline gate 0.5", "R2 gline gate"),
                                    ("R2 gline gate 0.5", "R3 gline gate 0.5")],
                         ids=["no value", "no R2"])
def test_bad_resistor_raises(tmp_path, change):
    print(f"{change[1]!r} in place of R2")
    top, _ = write_netlists(tmp_path, top=TOP.replace(*change))
    with pytest.raises(ValueError):
        blocks.element(top, "R2")


def test_expression_arithmetic():
    print("brace expression of l")
    assert blocks.evaluate("{-l/2 + 3*l}", {"l": 2.0}) == pytest.approx(5.0)
    assert blocks.evaluate("{(l - 1) * (l + 1)}", {"l": 3.0}) == pytest.approx(8.0)


@pytest.mark.parametrize("expression", ["{2**l}", "{sqrt(l)}", "{l if l else 1}", "{w*l}",
                                        "{2*l", "{2 *}", "{l % 2}", "{'l'}"])
def test_unsupported_expression_raises(expression):
    print(f"evaluating {expression}")
    with pytest.raises(ValueError):
        blocks.evaluate(expression, {"l": 1e-9})
