# S-parameter figures of the sp bench

import os
import sys
from pathlib import Path

from lna import sparam
from lna.modes import MODES, SPECIFIED, UNITS, UNUSED

CENTRE = 2.44e9
BAND = (2.40e9, 2.48e9)
SWEEP = (0.1e9, 10e9)

FULL = MODES["hgfp"][0]

# Units of four whose current reaches the output, in every mode stepped from HG-FP
OUTPUT_UNITS = {mode: units[1] for mode, units in UNITS.items() if mode != "hgfp"}


def open_fine_pins(code):
    """The code that a chip applies with FN1 and FN2 left open, both fine bits at 0."""
    return code[:2] + "0" + code[3:5] + "0"


def open_forms():
    """Forms of the specified modes and the unused codes with FN1 and FN2 open."""
    forms = {mode: list(dict.fromkeys(open_fine_pins(code) for code in MODES[mode])) for mode in SPECIFIED}
    unused = list(dict.fromkeys(open_fine_pins(code) for code in UNUSED))
    return forms, unused


def measure_code(folder, code):
    """Figures of one code from its wide and band sweeps."""
    wide = sparam.load_touchstone(Path(folder) / f"sp_{code}_wide.s2p")
    band = sparam.load_touchstone(Path(folder) / f"sp_{code}_band.s2p")
    frequency, s = sparam.merge(wide, band)
    mu, mu_hz, s22_inverse = sparam.least_mu(frequency, s, *SWEEP)
    return {
        "s21_db": sparam.s21_db_at(*band, CENTRE),
        "s11_db": sparam.worst_s11_db(*band, *BAND),
        "s22_db": sparam.worst_s22_db(*band, *BAND),
        "mu": mu,
        "mu_ghz": mu_hz / 1e9,
        "mu_s22inv": s22_inverse,
        "zin": sparam.impedance_at(*band, CENTRE),
    }


def mode_figures(mode, results, forms=None):
    """Worst figures of a mode over its forms; results maps code to measure_code's dict."""
    forms = MODES[mode] if forms is None else forms
    _, s21 = sparam.lowest({code: results[code]["s21_db"] for code in forms})
    _, s11 = sparam.highest({code: results[code]["s11_db"] for code in forms})
    _, s22 = sparam.highest({code: results[code]["s22_db"] for code in forms})
    mu_code, mu = sparam.lowest({code: results[code]["mu"] for code in forms})
    figures = {
        f"s21_{mode}_db": s21,
        f"s11_{mode}_db": s11,
        f"s22_{mode}_db": s22,
        f"mu_{mode}": mu,
        f"mu_{mode}_ghz": results[mu_code]["mu_ghz"],
        f"mu_{mode}_s22inv": results[mu_code]["mu_s22inv"],
    }
    if mode in OUTPUT_UNITS:
        full = results[FULL]
        measured = {code: results[code]["s21_db"] - full["s21_db"] for code in forms}
        error = {
            code: abs(measured[code] - sparam.computed_step_db(
                OUTPUT_UNITS[mode], full["zin"], results[code]["zin"]))
            for code in forms
        }
        # every form's step is a value of its own, so a window row judges each one
        figures[f"step_{mode}_db"] = [measured[code] for code in forms]
        figures[f"step_loop_error_{mode}_db"] = sparam.highest(error)[1]
    return figures


def unused_figures(code, result):
    return {
        f"s21_unused{code}_db": result["s21_db"],
        f"s11_unused{code}_db": result["s11_db"],
        f"s22_unused{code}_db": result["s22_db"],
        f"mu_unused{code}": result["mu"],
    }


def main(argv):
    arguments = list(argv[1:])
    forms, unused = MODES, UNUSED

    # Take the codes of the open-pin deck, where only the specified modes can be applied
    if "--fine-pins" in arguments:
        index = arguments.index("--fine-pins")
        if arguments[index + 1:index + 2] != ["open"]:
            print("sp: --fine-pins takes 'open'", file=sys.stderr)
            return 1
        del arguments[index:index + 2]
        forms, unused = open_forms()
    folder = Path(arguments[0] if arguments else os.environ["SIGNOFF_DIR"])
    failed = False

    # Read every code
    results = {}
    for code in [code for codes in forms.values() for code in codes] + unused:
        if code in results:
            continue
        print(f"reading code {code}", file=sys.stderr)
        try:
            results[code] = measure_code(folder, code)
        except (OSError, ValueError) as error:
            print(f"code {code}: {error}", file=sys.stderr)
            failed = True

    # Print each figure whose forms all read
    for mode in forms:
        needed = set(forms[mode]) | ({FULL} if mode in OUTPUT_UNITS else set())
        if not needed <= set(results):
            print(f"mode {mode}: not measured", file=sys.stderr)
            continue
        try:
            figures = mode_figures(mode, results, forms[mode])
        except ValueError as error:
            print(f"mode {mode}: {error}", file=sys.stderr)
            failed = True
            continue
        for name, value in figures.items():
            for item in value if isinstance(value, list) else [value]:
                print(f"{name} = {item:.6g}")
    for code in unused:
        if code in results:
            for name, value in unused_figures(code, results[code]).items():
                print(f"{name} = {value:.6g}")

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
