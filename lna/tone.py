"""Transient tone gain"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from lna import modes

CARRIER_HZ = 2.44e9
SOURCE_OHMS = 50.0
AVAILABLE_W = 1e-7

# open-circuit amplitude of -40 dBm available from 50 ohm
SOURCE_AMPLITUDE_V = 2 * math.sqrt(2 * SOURCE_OHMS * AVAILABLE_W)

MODES = tuple(modes.MODES)
MODE_LABELS = modes.LABELS

# codes of the top testbench, EN1 ST1 FN1 EN2 ST2 FN2
# The modes of the specification with their ignored steering bits at 0 and at 1, FN1 and FN2 at 0
TOP_CODES = modes.TRANSIENT_CODES

# codes of the top_fine testbench, HG-FP from its operating point, then one form of each new mode
FINE_CODES = ("110110", "111110", "111111", "111100", "111000")

GRID_TOLERANCE = 1e-6
CYCLE_TOLERANCE = 1e-3


class ToneError(Exception):
    pass


def mode_of(code):
    try:
        mode = modes.mode_of(code)
    except ValueError as error:
        raise ToneError(str(error)) from None
    if mode == "unused":
        raise ToneError(f"code {code} is an unused code")
    return mode


def read_window(path):
    path = Path(path)
    if not path.is_file():
        raise ToneError(f"{path}: no such window file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time", "rfout"]:
        raise ToneError(f"{path}: header is not 'time rfout'")

    # parse rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ToneError(f"{path}:{number}: expected two columns, got {line!r}")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise ToneError(f"{path}:{number}: unreadable row {line!r}") from None
    if len(rows) < 8:
        raise ToneError(f"{path}: {len(rows)} rows, too few for a window")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ToneError(f"{path}: non-finite value in the record")
    return data[:, 0], data[:, 1]


def tone_amplitude(time, values, frequency=CARRIER_HZ):
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or np.max(np.abs(steps / step - 1)) > GRID_TOLERANCE:
        raise ToneError("samples are not on a uniform grid")

    # the window must hold a whole number of carrier cycles
    cycles = len(time) * step * frequency
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > CYCLE_TOLERANCE:
        raise ToneError(f"window holds {cycles:.4f} carrier cycles, not a whole number")

    # single DFT bin at the carrier
    phase = np.exp(-2j * np.pi * whole * np.arange(len(values)) / len(values))
    return 2 * abs(np.sum(values * phase)) / len(values), whole


def gain_db(amplitude):
    if amplitude <= 0:
        raise ToneError("no carrier at the output")
    return 20 * math.log10(2 * amplitude / SOURCE_AMPLITUDE_V)


def mode_gains(folder, codes=TOP_CODES, report=print):
    folder = Path(folder)
    gains = {}
    for code in codes:
        mode = mode_of(code)
        path = folder / f"tone_{code}.txt"
        time, values = read_window(path)
        try:
            amplitude, cycles = tone_amplitude(time, values)
        except ToneError as error:
            raise ToneError(f"{path}: {error}") from None
        gain = gain_db(amplitude)
        report(f"window {code} ({MODE_LABELS[mode]}): {cycles} cycles, gain {gain:.3f} dB")

        # keep the lowest gain over the forms of a mode
        gains[mode] = min(gain, gains.get(mode, math.inf))
    return gains


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.tone")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding tone_CODE.txt (default $SIGNOFF_DIR)")
    parser.add_argument("--codes", default=",".join(TOP_CODES),
                        help="comma-separated mode codes that must have a window")
    parser.add_argument("--fine", action="store_true",
                        help="the windows of the top_fine testbench, HG-FP and one form of each new mode")
    options = parser.parse_args(argv)
    if options.fine:
        options.codes = ",".join(FINE_CODES)
    if not options.dir:
        print("tone: no run folder (set SIGNOFF_DIR or pass --dir)", file=sys.stderr)
        return 1

    # measure every window before printing any figure
    codes = [code.strip() for code in options.codes.split(",") if code.strip()]
    try:
        if not codes:
            raise ToneError("no mode codes given")
        gains = mode_gains(options.dir, codes, report=lambda text: print(f"tone: {text}"))
    except ToneError as error:
        print(f"tone: {error}", file=sys.stderr)
        return 1

    for mode in MODES:
        if mode in gains:
            print(f"gain_{mode}_db = {gains[mode]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
