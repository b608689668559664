# Figures of the codes bench

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from lna import sparam
from lna.modes import CODES, MODES, UNITS, UNUSED, mode_of

POINTS = (2.40e9, 2.44e9, 2.48e9)
CENTRE = 2.44e9

# Modes of equal power, by units on
FULL_POWER = tuple(mode for mode, units in UNITS.items() if units[0] == 4)
THREE_UNIT = tuple(mode for mode, units in UNITS.items() if units[0] == 3)


# A line of the deck's current list
CURRENT_LINE = re.compile(r"^supply_(?P<code>[01]{6})_amps\s*=\s*(?P<value>\S+)$")


class CodesError(Exception):
    pass


def point_name(frequency):
    return f"{round(frequency / 1e6):d}"


def read_currents(path):
    """Supply current (A) of each code from the deck's list, one 'supply_CODE_amps = VALUE' a line."""
    path = Path(path)
    if not path.is_file():
        raise CodesError(f"no current list {path}")
    currents = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = CURRENT_LINE.match(line.strip())
        if not match or match["code"] not in CODES:
            raise CodesError(f"{path}:{number}: expected 'supply_CODE_amps = VALUE', got {line!r}")
        try:
            amps = float(match["value"])
        except ValueError:
            raise CodesError(f"{path}:{number}: unreadable current {match['value']!r}") from None
        if not (math.isfinite(amps) and amps > 0):
            raise CodesError(f"{path}:{number}: current {amps:g} A is not a positive number")
        if match["code"] in currents:
            raise CodesError(f"{path}:{number}: code {match['code']} is listed twice")
        currents[match["code"]] = amps
    missing = [code for code in CODES if code not in currents]
    if missing:
        raise CodesError(f"{path}: no current for {len(missing)} codes, first {missing[0]}")
    return currents


def read_sweep(path):
    """S21 in dB at the three points, and the worst S11 in dB over them."""
    try:
        frequency, s = sparam.load_touchstone(path)
    except (OSError, ValueError) as error:
        raise CodesError(str(error)) from None
    if len(frequency) != len(POINTS) or not np.allclose(frequency, POINTS, rtol=1e-6, atol=0):
        raise CodesError(f"{path}: points are not 2.40, 2.44 and 2.48 GHz")
    try:
        s21 = {point: sparam.s21_db_at(frequency, s, point) for point in POINTS}
        s11 = sparam.worst_s11_db(frequency, s, POINTS[0], POINTS[-1])
    except ValueError as error:
        raise CodesError(f"{path}: {error}") from None
    return s21, s11


def group(codes):
    """Codes of each mode, and the unused ones, from a list of six-bit codes."""
    groups = {}
    for code in codes:
        groups.setdefault(mode_of(code), []).append(code)
    return groups


def form_distances(mode, codes, currents, s21):
    """Largest distance of any form from the mode's first form: current (%) and S21 (dB) at each point."""
    first = MODES[mode][0]
    if first not in codes:
        raise CodesError(f"{mode}: first form {first} is not among its codes")
    current = max(100 * abs(currents[code] / currents[first] - 1) for code in codes)
    gain = {point: max(abs(s21[code][point] - s21[first][point]) for code in codes) for point in POINTS}
    return current, gain


def spread_pct(currents):
    """Largest difference between two currents, as a share of the larger."""
    values = list(currents)
    if len(values) < 2:
        raise CodesError("a spread needs two currents")
    return 100 * (max(values) - min(values)) / max(values)


def figures(currents, sweeps):
    """Every printed figure, from currents {code: A} and sweeps {code: (S21 by point, worst S11)}."""
    groups = group(CODES)
    s21 = {code: sweeps[code][0] for code in CODES}
    lines = []

    # Every code's current
    for code in CODES:
        lines.append((f"current_{code}_ma", 1e3 * currents[code]))

    # Distance of each form from its mode's first form
    worst_current = 0.0
    worst_gain = 0.0
    for mode in MODES:
        codes = groups.get(mode, [])
        if not codes:
            raise CodesError(f"no code decodes to {mode}")
        lines.append((f"s11_{mode}_db", max(sweeps[code][1] for code in codes)))
        if len(codes) == 1:
            print(f"codes: {mode} has the one code {codes[0]}", file=sys.stderr)
            continue
        current, gain = form_distances(mode, codes, currents, s21)
        lines.append((f"form_current_{mode}_pct", current))
        for point in POINTS:
            lines.append((f"form_s21_{mode}_{point_name(point)}_db", gain[point]))
        worst_current = max(worst_current, current)
        worst_gain = max(worst_gain, *gain.values())
    lines.append(("form_current_pct", worst_current))
    lines.append(("form_s21_db", worst_gain))

    # Equal power
    lines.append(("equal_current_fp_pct",
                  spread_pct(currents[code] for mode in FULL_POWER for code in groups[mode])))
    lines.append(("equal_current_mp_pct",
                  spread_pct(currents[code] for mode in THREE_UNIT for code in groups[mode])))

    # Unused codes
    unused = groups.get("unused", [])
    if sorted(unused) != sorted(UNUSED):
        raise CodesError(f"unused codes {sorted(unused)} are not those of the mode table")
    for code in unused:
        lines.append((f"current_unused{code}_ma", 1e3 * currents[code]))
        lines.append((f"s21_unused{code}_db", s21[code][CENTRE]))
        lines.append((f"s11_unused{code}_db", sweeps[code][1]))
    return lines


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"])

    # Read every code before printing any figure
    try:
        print("codes: reading the current list", file=sys.stderr)
        currents = read_currents(folder / "codes_current.txt")
        sweeps = {}
        for code in CODES:
            print(f"codes: reading code {code}", file=sys.stderr)
            sweeps[code] = read_sweep(folder / f"codes_{code}.s2p")
        lines = figures(currents, sweeps)
    except CodesError as error:
        print(f"codes: {error}", file=sys.stderr)
        return 1

    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
