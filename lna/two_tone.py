# Two-tone IIP3 of the two_tone bench

import argparse
import math
import os
import sys
from pathlib import Path

from lna import modes
from lna.ripple import check_grid, read_record
from lna.tone import ToneError, tone_amplitude

LOWER_HZ = 2.43e9
UPPER_HZ = 2.45e9
SOURCE_OHMS = 50.0
SAMPLES = 8000
STEP = 12.5e-12
START = 40e-9

CODES = ("100100", "110110")
LEVELS_DBM = (-30, -24)

# Each third-order product against the tone beside it
SIDES = {
    "lower": (2 * LOWER_HZ - UPPER_HZ, LOWER_HZ),
    "upper": (2 * UPPER_HZ - LOWER_HZ, UPPER_HZ),
}

# Both tones must read the level in the file name, so that a deck that
# scales its sources wrongly cannot pass as a level.
LEVEL_TOLERANCE_DB = 0.02

# A pair of levels whose IM3 slope is further than this from 3 is not in the
# 3:1 region, so its intercept is not reported. Over a 6 dB step 0.25 lets the
# two levels' intercepts differ by at most 0.75 dB.
SLOPE_TOLERANCE = 0.25


class TwoToneError(Exception):
    pass


def run_name(code, level_dbm):
    if level_dbm != int(level_dbm) or level_dbm >= 0:
        raise TwoToneError(f"level {level_dbm} dBm is not a whole negative number")
    return f"two_tone_{code}_minus{-int(level_dbm)}dbm"


def record_name(code, level_dbm, node):
    return f"{run_name(code, level_dbm)}_{node}.txt"


def available_dbm(amplitude):
    """Available power of an open-circuit sine amplitude behind the source resistor."""
    if amplitude <= 0:
        raise TwoToneError("no tone at the source")
    return 10 * math.log10(amplitude ** 2 / (8 * SOURCE_OHMS) / 1e-3)


def read_level(folder, code, level_dbm, samples=SAMPLES, step=STEP, start=START):
    """Source and output records of one run, on the same coherent grid."""
    records = {}
    for node in ("source", "rfout"):
        path = Path(folder) / record_name(code, level_dbm, node)
        try:
            time, values = read_record(path, node=node)
            check_grid(time, samples, step, start)
        except (OSError, ValueError) as error:
            raise TwoToneError(f"{path.name}: {error}") from None
        records[node] = (time, values)
    return records["source"], records["rfout"]


def line_amplitude(time, values, frequency):
    try:
        amplitude, _ = tone_amplitude(time, values, frequency)
    except ToneError as error:
        raise TwoToneError(f"{frequency / 1e9:g} GHz: {error}") from None
    if not amplitude > 0:
        raise TwoToneError(f"no line at {frequency / 1e9:g} GHz")
    return amplitude


def measure_level(source, output, level_dbm):
    """Input level, gain and per-side intercept of one run."""
    tones = [available_dbm(line_amplitude(*source, frequency)) for frequency in (LOWER_HZ, UPPER_HZ)]
    for tone in tones:
        if abs(tone - level_dbm) > LEVEL_TOLERANCE_DB:
            raise TwoToneError(f"source tone reads {tone:.3f} dBm, not {level_dbm} dBm")
    input_dbm = sum(tones) / 2

    # Take IIP3 = Pin + (tone - IM3)/2 on each side
    result = {"input_dbm": input_dbm, "im3_db": {}, "iip3_dbm": {}}
    for side, (product_hz, tone_hz) in SIDES.items():
        tone = line_amplitude(*output, tone_hz)
        product = line_amplitude(*output, product_hz)
        result["im3_db"][side] = 20 * math.log10(product)
        result["iip3_dbm"][side] = input_dbm + 10 * math.log10(tone / product)
    gain = line_amplitude(*output, LOWER_HZ) / line_amplitude(*source, LOWER_HZ)
    result["gain_db"] = 20 * math.log10(2 * gain)
    return result


def intercept(levels):
    """IIP3 of one mode from its runs, keyed by level in dBm.

    For each side the adjacent pair of levels whose IM3 slope lies closest to 3
    is taken, and its lower level gives the intercept, where the fifth-order
    terms are smallest. The mode's figure is the lower of the two sides.
    """
    if len(levels) < 2:
        raise TwoToneError(f"{len(levels)} level, at least two are needed for a slope")
    ordered = [levels[level] for level in sorted(levels)]

    slopes, figures = {}, {}
    for side in SIDES:
        pairs = []
        for low, high in zip(ordered, ordered[1:]):
            rise = high["input_dbm"] - low["input_dbm"]
            if rise <= 0:
                raise TwoToneError("two runs at the same input level")
            slope = (high["im3_db"][side] - low["im3_db"][side]) / rise
            pairs.append((abs(slope - 3), slope, low["iip3_dbm"][side]))
        _, slopes[side], figures[side] = min(pairs)
    return slopes, figures


def measure(folder, codes=CODES, levels_dbm=LEVELS_DBM, report=print):
    """Every mode's runs, slopes and intercepts, before any figure is judged."""
    results = {}
    for code in codes:
        try:
            mode = modes.mode_of(code)
        except ValueError as error:
            raise TwoToneError(str(error)) from None
        levels = {}
        for level_dbm in levels_dbm:
            source, output = read_level(folder, code, level_dbm)
            try:
                levels[level_dbm] = measure_level(source, output, level_dbm)
            except TwoToneError as error:
                raise TwoToneError(f"{run_name(code, level_dbm)}: {error}") from None
            run = levels[level_dbm]
            report(f"{modes.LABELS[mode]} at {run['input_dbm']:.2f} dBm: gain {run['gain_db']:.2f} dB, "
                   f"IIP3 {run['iip3_dbm']['lower']:.2f} dBm (lower), "
                   f"{run['iip3_dbm']['upper']:.2f} dBm (upper)")
        slopes, figures = intercept(levels)
        results[mode] = {"levels": levels, "slopes": slopes, "figures": figures}
    return results


def figure_lines(results):
    """Printed figures, and the modes whose slope leaves the 3:1 region."""
    lines, unmeasured = [], []
    for mode, result in results.items():
        for level_dbm, run in sorted(result["levels"].items()):
            name = f"{mode}_minus{-int(level_dbm)}"
            lines.append(f"gain_tran_{name}_db = {run['gain_db']:.4f}")
            lines.append(f"iip3_tran_{name}_dbm = {min(run['iip3_dbm'].values()):.4f}")
        for side, slope in result["slopes"].items():
            lines.append(f"im3_slope_{mode}_{side} = {slope:.4f}")

        # Report a mode's intercept only from a pair in the 3:1 region
        off = [side for side, slope in result["slopes"].items() if abs(slope - 3) > SLOPE_TOLERANCE]
        if off:
            unmeasured.append((mode, off))
        else:
            lines.append(f"iip3_tran_{mode}_dbm = {min(result['figures'].values()):.4f}")
    return lines, unmeasured


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.two_tone")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding the records (default $SIGNOFF_DIR)")
    parser.add_argument("--codes", default=",".join(CODES), help="comma-separated mode codes")
    parser.add_argument("--levels", default=",".join(str(level) for level in LEVELS_DBM),
                        help="comma-separated tone levels in dBm")
    options = parser.parse_args(argv)
    if not options.dir:
        print("two_tone: no run folder (set SIGNOFF_DIR or pass --dir)", file=sys.stderr)
        return 1

    # Measure every run before printing any figure
    try:
        codes = [code.strip() for code in options.codes.split(",") if code.strip()]
        levels = [float(level) for level in options.levels.split(",") if level.strip()]
        if not codes:
            raise TwoToneError("no mode codes given")
        results = measure(options.dir, codes, levels, report=lambda text: print(f"two_tone: {text}"))
    except (TwoToneError, ToneError, ValueError) as error:
        print(f"two_tone: {error}", file=sys.stderr)
        return 1

    lines, unmeasured = figure_lines(results)
    print("\n".join(lines))
    for mode, sides in unmeasured:
        print(f"two_tone: {modes.LABELS[mode]} has no IIP3, the IM3 slope of the "
              f"{' and '.join(sides)} side is more than {SLOPE_TOLERANCE} from 3", file=sys.stderr)
    return 1 if unmeasured else 0


if __name__ == "__main__":
    sys.exit(main())
