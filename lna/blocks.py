# Model parameters from netlists and block simulations

import ast
import math
import operator
import re
from pathlib import Path

import numpy as np

from lna.model import Core, Passives, PiNetwork

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """Value of a SPICE number such as 5.9n, 1meg or 0.5."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def netlist_fields(line):
    """Fields of a netlist line, each brace expression kept whole with its spaces."""
    return re.findall(r"[^\s{]*\{[^}]*\}|\S+", line)


def netlist_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
              ast.Div: operator.truediv, ast.USub: operator.neg}


def evaluate(expression, names):
    """Arithmetic of a SPICE brace expression with the given parameters."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return float(names[node.id])
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.operand))
        raise ValueError(f"unsupported expression {expression!r}")

    # Refuse an unbalanced brace, which stripping would hide
    text = expression.strip()
    if text.startswith("{") != text.endswith("}"):
        raise ValueError(f"unbalanced braces in {expression!r}")
    try:
        tree = ast.parse(text.strip("{}").strip(), mode="eval")
    except SyntaxError as error:
        raise ValueError(f"unreadable expression {expression!r}") from error
    return walk(tree)


def inductor_loss(inductor_file, henry):
    """Series resistance that the lumped inductor subcircuit gives for inductance henry."""
    for line in netlist_lines(inductor_file):
        fields = netlist_fields(line)
        if fields[0].lower().startswith("r") and len(fields) >= 4:
            return evaluate(fields[3], {"l": henry})
    raise ValueError(f"{inductor_file}: no series resistor")


def inductors(top_file, inductor_file):
    """Inductance and loss of each ind_q10 instance of the top netlist, by instance name."""
    found = {}
    for line in netlist_lines(top_file):
        fields = netlist_fields(line)
        if len(fields) >= 4 and fields[0].lower().startswith("x") and fields[3] == "ind_q10":
            settings = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
            if "l" not in settings:
                raise ValueError(f"{top_file}: {fields[0]} has no l=")
            henry = spice_number(settings["l"])
            found[fields[0].upper()] = (henry, inductor_loss(inductor_file, henry))
    for name in ("XLG", "XLS", "XLD"):
        if name not in found:
            raise ValueError(f"{top_file}: no inductor {name}")
    return found


def element(top_file, name):
    """Value of a plain resistor or capacitor of the top netlist."""
    for line in netlist_lines(top_file):
        fields = netlist_fields(line)
        if fields[0].upper() == name.upper():
            if len(fields) < 4:
                raise ValueError(f"{top_file}: {name} has no value")
            return spice_number(fields[3])
    raise ValueError(f"{top_file}: no element {name}")


def wiring_capacitors(netlist_file, cell):
    """Wiring capacitors of a cell's extraction as (first net, second net, farads).

    A schematic has no wiring capacitors, so it gives none.
    """
    found = []
    inside = False
    for line in netlist_lines(netlist_file):
        fields = netlist_fields(line)
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = fields[1].lower() == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(fields) < 4:
                raise ValueError(f"{netlist_file}: capacitor {fields[0]} has no value")
            found.append((fields[1].lower(), fields[2].lower(), spice_number(fields[3])))
    return found


def wiring(capacitors, nets):
    """Capacitance between the given nets by sorted pair, every other net counted as ground."""
    found = {}
    for first, second, farads in capacitors:
        ends = tuple(sorted(net if net in nets else "ground" for net in (first, second)))
        if ends != ("ground", "ground"):
            found[ends] = found.get(ends, 0.0) + farads
    return found


def subckt_ports(netlist_file, cell):
    """Port names of a subcircuit."""
    for line in netlist_lines(netlist_file):
        fields = line.lower().split()
        if fields[0] == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise ValueError(f"{netlist_file}: no .subckt {cell}")


def instance_nets(netlist_file, cell, instance):
    """Nets on the pins of one instance inside a subcircuit."""
    inside = False
    for line in netlist_lines(netlist_file):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            inside = fields[1] == cell
        elif inside and fields[0] == instance.lower():
            return fields[1:-1]
    raise ValueError(f"{netlist_file}: no instance {instance} in {cell}")


def read_table(path, names, rows=None):
    """Columns of a wrdata file whose header lists exactly the given names.

    A complex vector takes two columns under one name; it comes back complex.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no block simulation output {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    header = lines[0]
    try:
        values = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable number ({error})") from error
    if values.ndim != 2 or values.shape[0] == 0 or values.shape[1] != len(header):
        raise ValueError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: a value is not finite")
    if rows is not None and values.shape[0] != rows:
        raise ValueError(f"{path}: {values.shape[0]} rows, expected {rows}")

    # Pair the columns of complex vectors
    columns = {}
    index = 1
    expected = [header[0]]
    for name in names:
        if index < len(header) - 1 and header[index] == header[index + 1] == name:
            columns[name] = values[:, index] + 1j * values[:, index + 1]
            expected += [name, name]
            index += 2
        elif index < len(header) and header[index] == name:
            columns[name] = values[:, index]
            expected.append(name)
            index += 1
        else:
            raise ValueError(f"{path}: header {header} lacks {name}")
    if header != expected:
        raise ValueError(f"{path}: header {header} has more than {expected}")
    columns["scale"] = values[:, 0]
    return columns


# Frequencies of the block simulations, by the suffix of their files
CARRIER = 2.44e9
POINTS = {"": (2.44e9, 3.66e9, 4.88e9), "_low": (20e6,)}
PORT_VECTORS = ["v(gatea)", "v(srca)", "v(draina)", "i(vga)", "i(vsa)", "i(vda)"]
RAMP_POINTS = 61


def _check_points(table, points, path):
    if not np.allclose(table["scale"], points, rtol=1e-6):
        raise ValueError(f"{path}: frequencies {table['scale']} are not {points}")


def core_admittances(folder, code):
    """Admittance matrix of the core's gate, source node and drain, by frequency."""
    matrices = {}
    for suffix, points in POINTS.items():
        voltages, currents = [], []
        for port in ("gate", "src", "drain"):
            path = Path(folder) / f"model_ac_{code}_{port}{suffix}.txt"
            table = read_table(path, PORT_VECTORS, rows=len(points))
            _check_points(table, points, path)

            # Currents into the core at each port
            voltages.append([table["v(gatea)"], table["v(srca)"], table["v(draina)"]])
            currents.append([-table["i(vga)"], -table["i(vsa)"], table["i(vda)"]])
        voltages = np.array(voltages, dtype=complex).transpose(2, 1, 0)
        currents = np.array(currents, dtype=complex).transpose(2, 1, 0)
        for index, frequency in enumerate(points):
            matrices[frequency] = currents[index] @ np.linalg.inv(voltages[index])
    return matrices


def core_elements(y):
    """Branches of the core from its admittance matrix (gate, source node, drain)."""
    gate_source = -y[0, 1]
    gate_drain = -y[0, 2]
    transconductance = -y[1, 0] - gate_source
    transfer = (y[2, 0] + gate_drain) / transconductance
    body = -y[2, 1] / transfer - transconductance
    return Core(
        gate_source=gate_source,
        gate_drain=gate_drain,
        gate_shunt=y[0].sum(),
        source_shunt=y[1, 1] - gate_source - transconductance - body,
        source_drain=y[1, 2],
        drain_shunt=y[2, 2] - gate_drain,
        body=body,
        transfer=transfer,
    )


def fit_surface(vgs, vs, current, bias, half_width=0.04, degree=4):
    """Taylor coefficients of current(vgs, vs) at bias from a fitted polynomial.

    Returns {(m, n): coefficient of (vgs - vgs0)^m (vs - vs0)^n} up to the third order.
    """
    vgs, vs, current = (np.asarray(values, dtype=float) for values in (vgs, vs, current))
    x = vgs - bias[0]
    y = vs - bias[1]
    inside = (np.abs(x) <= half_width * (1 + 1e-9)) & (np.abs(y) <= half_width * (1 + 1e-9))
    powers = [(m, n) for m in range(degree + 1) for n in range(degree + 1 - m)]
    if inside.sum() < 2 * len(powers):
        raise ValueError(f"{inside.sum()} sweep points within {half_width} V of the bias")
    for values in (x[inside], y[inside]):
        if values.min() > -0.45 * half_width or values.max() < 0.45 * half_width:
            raise ValueError("the sweep does not span the bias on both sides")
    basis = np.stack([x[inside] ** m * y[inside] ** n for m, n in powers], axis=1)
    solution, _, rank, _ = np.linalg.lstsq(basis, current[inside], rcond=None)
    if rank < len(powers):
        raise ValueError("the sweep does not fix every coefficient of the fit")
    return {power: value for power, value in zip(powers, solution) if sum(power) <= 3}


SOURCE_OFFSETS = ("-0.04", "-0.02", "0", "0.02", "0.04")


def sweep(folder, code):
    """Gate ramps at each source-node offset: vgs, vs, total and drain current, and the bias."""
    columns = {"vgs": [], "vs": [], "total": [], "drain": []}
    bias = None
    for offset in SOURCE_OFFSETS:
        path = Path(folder) / f"model_sweep_{code}_{offset}.txt"
        table = read_table(path, ["v(gatea)", "v(srca)", "i(vsa)", "i(vda)"])
        if table["scale"][0] != 0 or len(table["scale"]) < RAMP_POINTS:
            raise ValueError(f"{path}: the ramp does not start at its bias or has too few points")
        vgs = table["v(gatea)"] - table["v(srca)"]
        if offset == "0":
            bias = (vgs[0], table["v(srca)"][0])
        columns["vgs"].append(vgs)
        columns["vs"].append(table["v(srca)"])
        columns["total"].append(table["i(vsa)"])
        columns["drain"].append(table["i(vda)"])
    joined = {name: np.concatenate(values) for name, values in columns.items()}
    return joined["vgs"], joined["vs"], joined["total"], joined["drain"], bias


# Offsets of the capacitance runs from the DC level, which the drive runs give
GATE_OFFSETS = ("-0.04", "-0.02", "0.02", "0.04")
DRAIN_OFFSETS = ("-0.3", "-0.15", "0.15", "0.3")


def charge_terms(levels, capacitances):
    """Second- and third-order charge coefficients, {order: C/V^order}, of a capacitance curve."""
    levels = np.asarray(levels, dtype=float)
    if len(set(levels)) < 5 or levels.min() >= 0 or levels.max() <= 0:
        raise ValueError(f"capacitance at {sorted(levels)} V does not span the bias with five levels")
    fit = np.polynomial.polynomial.polyfit(levels, capacitances, 3)
    return {2: fit[1] / 2, 3: fit[2] / 3}


def _readings(folder, code, port, offsets, reading):
    """A reading of the port at the bias, from the port's drive run, and at each offset."""
    runs = [(0.0, Path(folder) / f"model_ac_{code}_{port}.txt", PORT_VECTORS, POINTS[""])]
    runs += [(float(offset), Path(folder) / f"model_c{port}_{code}_{offset}.txt", None, (CARRIER,))
             for offset in offsets]
    levels, values = [], []
    for level, path, names, points in runs:
        names = names or (["v(gatea)", "v(srca)", "i(vga)"] if port == "gate" else ["v(draina)", "i(vda)"])
        table = read_table(path, names, rows=len(points))
        _check_points(table, points, path)
        levels.append(level)
        values.append((path, reading({name: table[name][0] for name in names})))
    return levels, values


def _capacitances(folder, code, port, offsets, capacitance):
    """Capacitance at the bias and at each offset, from the imaginary part of an admittance."""
    levels, readings = _readings(folder, code, port, offsets, capacitance)
    values = []
    for path, susceptance in readings:
        value = susceptance / (2 * math.pi * CARRIER)
        if not value > 0:
            raise ValueError(f"{path}: capacitance {value:.4g} F is not positive")
        values.append(value)
    return levels, values


def gate_charge(folder, code, shunt):
    """Charge terms of the input devices' Cgs, {(m, 0): coefficient of vgs^m}.

    shunt is the admittance from the gate to ground and to the drain at the
    carrier, which the gate drive also charges; it is taken out before
    dividing by vgs.
    """
    def capacitance(row):
        gate, source = row["v(gatea)"], row["v(srca)"]
        return ((-row["i(vga)"] - shunt * gate) / (gate - source)).imag

    levels, values = _capacitances(folder, code, "gate", GATE_OFFSETS, capacitance)
    return {(order, 0): value for order, value in charge_terms(levels, values).items()}


def drain_charge(folder, code):
    """Charge terms of the core's drain, {k: coefficient of vd^k}."""
    levels, values = _capacitances(folder, code, "drain", DRAIN_OFFSETS,
                                   lambda row: (row["i(vda)"] / row["v(draina)"]).imag)
    return charge_terms(levels, values)


def drain_conductance(folder, code):
    """Current terms of the core's drain, {(0, 0, k): coefficient of vd^k}.

    The real part of the drain admittance at the carrier stands for the
    cascodes' output conductance. Its curve against the drain level is fitted
    as the capacitance curves are, since both are slopes of a cubic.
    """
    levels, readings = _readings(folder, code, "drain", DRAIN_OFFSETS,
                                 lambda row: (row["i(vda)"] / row["v(draina)"]).real)
    for path, conductance in readings:
        if not conductance > 0:
            raise ValueError(f"{path}: drain conductance {conductance:.4g} S is not positive")
    values = [conductance for _, conductance in readings]
    return {(0, 0, order): value for order, value in charge_terms(levels, values).items()}


def bias_point(folder):
    path = Path(folder) / "model_op.txt"
    names = ["v(gatea)", "v(srca)", "v(vcasca)", "v(voffa)", "i(vsa)", "i(vda)", "i(vdumpa)"]
    table = read_table(path, names, rows=1)
    return {name: float(table[name][0]) for name in names}


def drain_noise_density(folder, code, source_node_admittance):
    """Noise current of the input devices (A^2/Hz) from the source-node noise voltage."""
    path = Path(folder) / f"model_noise_{code}.txt"
    table = read_table(path, ["onoise_spectrum"], rows=1)
    _check_points(table, (CARRIER,), path)
    density = float(table["onoise_spectrum"][0])
    if density <= 0:
        raise ValueError(f"{path}: noise density {density} is not positive")
    return density * abs(source_node_admittance) ** 2


def passive_blocks(folder):
    """Bias and match two-ports and the supply impedance, by frequency."""
    found = {}
    for suffix, points in POINTS.items():
        first_path = Path(folder) / f"model_passive_1{suffix}.txt"
        second_path = Path(folder) / f"model_passive_2{suffix}.txt"
        first = read_table(first_path, ["v(lga)", "v(gbiasa)", "v(draind)", "v(rfoutd)", "v(vdde)"],
                           rows=len(points))
        second = read_table(second_path, ["v(lga)", "v(gbiasa)", "v(draind)", "v(rfoutd)"],
                            rows=len(points))
        _check_points(first, points, first_path)
        _check_points(second, points, second_path)
        for index, frequency in enumerate(points):
            # One ampere into the first port, then into the second
            bias = [[first["v(lga)"][index], second["v(lga)"][index]],
                    [first["v(gbiasa)"][index], second["v(gbiasa)"][index]]]
            match = [[first["v(draind)"][index], second["v(draind)"][index]],
                     [first["v(rfoutd)"][index], second["v(rfoutd)"][index]]]
            found[frequency] = Passives(
                bias=PiNetwork.from_impedances(bias),
                match=PiNetwork.from_impedances(match),
                supply=complex(first["v(vdde)"][index]),
            )
    return found


def whole_lna(folder, code):
    """S21 and S11 of the whole LNA on transistors at the carrier, EMF of 1 V behind 50 ohm."""
    path = Path(folder) / f"model_lna_{code}.txt"
    table = read_table(path, ["v(rfinb)", "v(rfoutb)"], rows=len(POINTS[""]))
    _check_points(table, POINTS[""], path)
    return complex(2 * table["v(rfoutb)"][0]), complex(2 * table["v(rfinb)"][0] - 1)
