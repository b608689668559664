# LNA model

import math
from dataclasses import dataclass, field
from itertools import permutations

import numpy as np

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
CENTRE = 2.44e9

# Two-tone spacing of the IIP3 figure, as in the two_tone bench
TONE_SPACING = 20e6

# Admittance that stands for a short where a branch has no impedance
SHORT = 1e12


@dataclass
class Inductor:
    henry: float
    ohms: float

    def impedance(self, frequency):
        return 2j * math.pi * frequency * self.henry + self.ohms


@dataclass
class PiNetwork:
    """Two-port as a shunt at its input, a series branch and a shunt at its output."""
    shunt_in: complex
    series: complex
    shunt_out: complex

    @classmethod
    def from_impedances(cls, z, tolerance=0.05):
        y = np.linalg.inv(np.asarray(z, dtype=complex))
        if abs(y[0, 1] - y[1, 0]) > tolerance * abs(y[0, 1]):
            raise ValueError(f"two-port is not reciprocal: y12 {y[0, 1]:.4g}, y21 {y[1, 0]:.4g}")
        transfer = (y[0, 1] + y[1, 0]) / 2
        return cls(y[0, 0] + transfer, -transfer, y[1, 1] + transfer)


@dataclass
class Core:
    """Small-signal lna_core in one mode at one frequency, device current aside."""
    gate_source: complex   # Cgs of the enabled units, CX and the compensation capacitors
    gate_drain: complex    # reverse path from the drain to the gate through the cascodes
    gate_shunt: complex
    source_shunt: complex
    source_drain: complex  # source-node current per volt at the drain, through the cascodes
    drain_shunt: complex   # output of the cascodes and steering pairs
    body: complex          # body transconductance of the input devices
    transfer: complex      # share of the input devices' current that reaches the drain


@dataclass
class Mode:
    """Input devices of one mode from the gate ramps and .noise, and the core by AC."""
    g1: float              # A/V, every enabled unit
    g2: float              # A/V^2, Taylor coefficient
    g3: float              # A/V^3, Taylor coefficient
    output_fraction: float  # units at the output over units enabled, at DC
    gamma: float           # drain noise over 4kT g1
    core: dict = field(default_factory=dict)  # frequency to Core

    # Source-node terms of the drain current, {(m, n): coefficient of vgs^m vs^n};
    # the source node swings about as much as vgs, so the body effect's
    # curvature adds to g2 and g3
    source_terms: dict = field(default_factory=dict)

    # Drain-voltage terms of the output current, {(m, n, k): coefficient of
    # vgs^m vs^n vd^k} with k at least 1. The current runs from the drain
    # through the cascodes and the input devices into the source node.
    drain_terms: dict = field(default_factory=dict)

    # Gate charge of the input devices beyond its linear part, {(m, n):
    # coefficient of vgs^m vs^n} in coulombs, from gate to source node
    gate_charge: dict = field(default_factory=dict)

    # Drain charge beyond its linear part, {k: coefficient of vd^k} in coulombs
    drain_charge: dict = field(default_factory=dict)

    def coefficient(self, m, n):
        if n == 0 and m in (2, 3):
            return self.g2 if m == 2 else self.g3
        return self.source_terms.get((m, n), 0.0)


@dataclass
class Passives:
    """Blocks around the core at one frequency."""
    bias: PiNetwork        # LG side to the gate line: CIN, its plates and RB
    match: PiNetwork       # drain to RFOUT: damper, C1, CP and RSH
    supply: complex        # impedance at VDD of the decoupling and the feed


@dataclass
class Lna:
    lg: Inductor
    ls: Inductor
    ld: Inductor
    r2: float              # gate-resistance estimate, in series with LG
    passives: dict         # frequency to Passives
    kelvin: float


def _admittance(impedance):
    return SHORT if impedance == 0 else 1 / impedance


# Input network

def gate_thevenin(lna, frequency):
    """Source EMF to the gate: voltage ratio k and impedance Z1, through LG, R2 and the bias network."""
    passives = lna.passives[frequency]
    bias = passives.bias

    # Source and LG into the LG-side shunt
    source = SOURCE_OHMS + lna.lg.impedance(frequency) + lna.r2
    ratio = (1 / source) / (1 / source + bias.shunt_in)
    impedance = 1 / (1 / source + bias.shunt_in)

    # Series branch into the gate-line shunt
    impedance += 1 / bias.series
    ratio *= (1 / impedance) / (1 / impedance + bias.shunt_out)
    impedance = 1 / (1 / impedance + bias.shunt_out)
    return ratio, impedance


def input_impedance(lna, gate_impedance, frequency):
    """Impedance at RFIN from the impedance that the core shows at the gate."""
    bias = lna.passives[frequency].bias
    impedance = 1 / (1 / gate_impedance + bias.shunt_out)
    impedance += 1 / bias.series
    impedance = 1 / (1 / impedance + bias.shunt_in)
    return impedance + lna.lg.impedance(frequency) + lna.r2


# Drain network

def drain_load(lna, frequency):
    """Admittance at the drain outside the core, and RFOUT over drain voltage."""
    passives = lna.passives[frequency]
    match = passives.match
    tank = 1 / (lna.ld.impedance(frequency) + passives.supply)
    output = match.shunt_out + 1 / LOAD_OHMS
    through = 1 / (1 / match.series + 1 / output)
    ratio = match.series / (match.series + output)
    return tank + match.shunt_in + through, ratio


# Node equations

def solve(lna, mode, frequency, emf=0.0, gate=0.0, source=0.0, drain=0.0, gate_open=False):
    """Gate, source-node and drain voltages for an EMF behind Z1 and currents into each node."""
    core = mode.core[frequency]
    _, z1 = gate_thevenin(lna, frequency)
    source_admittance = 0.0 if gate_open else 1 / z1
    degeneration = _admittance(lna.ls.impedance(frequency))
    load, _ = drain_load(lna, frequency)
    gm = mode.g1

    # KCL at gate, source node and drain. The device current g1*vgs - gmb*vs
    # leaves the drain side, transfer of it from the drain, and enters the
    # source node.
    device_gate = np.array([gm, -gm - core.body, 0])
    matrix = np.array([
        [source_admittance + core.gate_source + core.gate_shunt + core.gate_drain,
         -core.gate_source, -core.gate_drain],
        [-core.gate_source, core.gate_source + core.source_shunt + degeneration,
         core.source_drain],
        [-core.gate_drain, 0, load + core.drain_shunt + core.gate_drain],
    ], dtype=complex)
    matrix[1] -= device_gate
    matrix[2] += core.transfer * device_gate
    currents = np.array([emf * source_admittance + gate, source, drain], dtype=complex)
    return np.linalg.solve(matrix, currents)


def output_per_emf(lna, mode, frequency):
    """RFOUT voltage per volt of loop EMF at the gate."""
    _, _, drain = solve(lna, mode, frequency, emf=1.0)
    return drain_load(lna, frequency)[1] * drain


# Small-signal figures

def s21(lna, mode, frequency=CENTRE):
    ratio, _ = gate_thevenin(lna, frequency)
    return 2 * ratio * output_per_emf(lna, mode, frequency)


def s11(lna, mode, frequency=CENTRE):
    gate, _, _ = solve(lna, mode, frequency, gate=1.0, gate_open=True)
    impedance = input_impedance(lna, gate, frequency)
    return (impedance - SOURCE_OHMS) / (impedance + SOURCE_OHMS)


def db(value):
    return 20 * math.log10(abs(value))


# Noise

def noise_factor(lna, mode, frequency=CENTRE):
    """Noise factor with the source at 290 K, the rest at the corner and the load noiseless.

    The cascodes' own noise and the bias mirror's are left out.
    """
    kelvin = lna.kelvin
    ratio, z1 = gate_thevenin(lna, frequency)
    load, out_ratio = drain_load(lna, frequency)
    core = mode.core[frequency]

    def output(**sources):
        return out_ratio * solve(lna, mode, frequency, **sources)[2]

    signal = abs(ratio * output(emf=1.0)) ** 2
    source = 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS * signal

    # Input network, Rs taken out of its Nyquist noise
    network = 4 * BOLTZMANN * kelvin * (z1.real - abs(ratio) ** 2 * SOURCE_OHMS)
    added = network * abs(output(emf=1.0)) ** 2

    # LS loss as a current into the source node
    ls = lna.ls.impedance(frequency)
    added += 4 * BOLTZMANN * kelvin * lna.ls.ohms / abs(ls) ** 2 * abs(output(source=1.0)) ** 2

    # Drain noise, output units and dumped units
    alpha = core.transfer / mode.output_fraction
    drain_density = 4 * BOLTZMANN * kelvin * mode.gamma * mode.g1
    added += drain_density * mode.output_fraction * abs(output(source=1.0, drain=-alpha)) ** 2
    added += drain_density * (1 - mode.output_fraction) * abs(output(source=1.0)) ** 2

    # LD, the supply and the match, the load's own share taken out
    thermal = load.real - abs(out_ratio) ** 2 / LOAD_OHMS
    added += 4 * BOLTZMANN * kelvin * thermal * abs(output(drain=1.0)) ** 2
    return 1 + added / source


def noise_figure_db(lna, mode, frequency=CENTRE):
    return 10 * math.log10(noise_factor(lna, mode, frequency))


# Linearity

def _controls(lna, mode, frequency, **sources):
    """Device controls (vgs, vs, vd) and drain voltage for the given sources."""
    gate, source, drain = solve(lna, mode, frequency, **sources)
    return np.array([gate - source, source, drain]), drain


@dataclass
class Nonlinearity:
    """Terms of order 2 and 3 of one current, {(m, n, k): coefficient of vgs^m vs^n vd^k}."""
    terms: dict
    kind: str              # device, drain, gate charge or drain charge

    def injection(self, mode, frequency):
        """Currents into gate, source node and drain per unit of the current, or of the charge."""
        if self.kind == "device":
            return 0.0, 1.0, -mode.core[frequency].transfer
        if self.kind == "drain":
            return 0.0, 1.0, -1.0
        jomega = 2j * math.pi * frequency
        if self.kind == "gate charge":
            return -jomega, jomega, 0.0
        return 0.0, 0.0, -jomega

    def form(self, *vectors):
        """Symmetric multilinear form of the terms whose order is the number of control vectors."""
        total = 0.0
        for powers, value in self.terms.items():
            if sum(powers) != len(vectors):
                continue
            slots = [control for control, power in enumerate(powers) for _ in range(power)]
            arrangements = list(permutations(vectors))
            total += value * sum(np.prod([vector[slot] for vector, slot in zip(arrangement, slots)])
                                 for arrangement in arrangements) / len(arrangements)
        return total


def nonlinearities(mode):
    """Device current in vgs and vs, drain-voltage terms and gate charge of a mode."""
    device = {(m, n, 0): mode.coefficient(m, n) for m in range(4) for n in range(4 - m) if m + n > 1}
    found = [Nonlinearity({power: value for power, value in device.items() if value}, "device")]
    if mode.drain_terms:
        found.append(Nonlinearity(dict(mode.drain_terms), "drain"))
    if mode.gate_charge:
        found.append(Nonlinearity({(m, n, 0): value for (m, n), value in mode.gate_charge.items()},
                                  "gate charge"))
    if mode.drain_charge:
        found.append(Nonlinearity({(0, 0, k): value for k, value in mode.drain_charge.items()},
                                  "drain charge"))
    return found


def iip3_dbm(lna, mode, frequency=CENTRE, spacing=TONE_SPACING):
    """Input IIP3 in dBm of available power, by a third-order Volterra series of the loop.

    Each nonlinearity is a cubic in vgs, vs and vd. Their second-order products at
    the tone spacing and at twice the carrier return through the loop and mix
    with the tones again.
    """
    ratio, _ = gate_thevenin(lna, frequency)
    tone, signal = _controls(lna, mode, frequency, emf=1.0)
    image = np.conj(tone)
    sources = nonlinearities(mode)

    def response(source, at):
        gate, node, drain = source.injection(mode, at)
        return _controls(lna, mode, at, gate=gate, source=node, drain=drain)

    # Second-order controls at the spacing and at twice the carrier
    difference = sum(response(source, spacing)[0] * source.form(tone, image) for source in sources)
    double = sum(response(source, 2 * frequency)[0] * source.form(tone, tone) for source in sources)

    # Drain voltage at 2f1 - f2 per cubed volt of loop EMF
    product = 0.0
    for source in sources:
        kernel = source.form(tone, tone, image) + (2 / 3) * (
            2 * source.form(tone, difference) + source.form(image, double))
        product += response(source, frequency)[1] * kernel
    if product == 0:
        raise ValueError("third-order terms cancel exactly, IIP3 unbounded")
    emf_squared = (4 / 3) * abs(signal) / abs(product)
    available_watts = emf_squared / abs(ratio) ** 2 / (8 * SOURCE_OHMS)
    return 10 * math.log10(available_watts / 1e-3)
