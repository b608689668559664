#!/usr/bin/env python3
# Pin model check
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lna import modes  # noqa: E402

MODEL = ROOT / "verilog" / "lna_macro.v"
TESTBENCH = ROOT / "verilog" / "lna_macro_tb.sv"

# Supply states as VDD and VSS levels: powered, then three without power
POWERED = "10"
UNPOWERED = ("00", "11", "01")

# Builds of the testbench: name, defines, and whether rows without power are checked
BUILDS = (("power_pins", ["-DUSE_POWER_PINS"], True), ("no_power_pins", [], False))

RESULT = re.compile(r"^RESULT (PASS|FAIL) checked=(\d+) skipped=(\d+) differ=(\d+) garbled=(\d+)$")


class PinModelError(Exception):
    pass


def verilog_name(mode):
    """Name of a mode's one-hot signal in the model, from the mode table's label."""
    return modes.LABELS[mode].lower().replace("-", "_")


def decode(code):
    """Expected mode signal, code_valid, units on and half-units at the output of a six-pin code.

    A 'z' on a fine pin is an open pin, which the pull-down reads as 0.
    """
    for index, pin in enumerate(modes.PINS):
        if code[index] == "z" and not pin.startswith("fn"):
            raise ValueError(f"only a fine pin may be open, not {pin} in {code}")
    binary = code.replace("z", "0")
    mode = modes.mode_of(binary)
    bits = [bit == "1" for bit in binary]
    first = modes.branch_units(*bits[:3])
    second = modes.branch_units(*bits[3:])
    units_on = 2 + first[0] + second[0]
    half_units = round(2 * (2 + first[1] + second[1]))
    if mode == "unused":
        return "none", 0, units_on, half_units
    if (units_on, half_units / 2) != modes.UNITS[mode]:
        raise ValueError(f"code {code}: units {units_on}, {half_units / 2} are not those of {mode}")
    return verilog_name(mode), 1, units_on, half_units


def expected_rows():
    """Rows of supply, code, mode, code_valid, units on and half-units at the output."""
    rows = []

    # Every code with power, and each with its low fine pins also left open
    for code in modes.CODES:
        fine1 = "0z" if code[2] == "0" else code[2]
        fine2 = "0z" if code[5] == "0" else code[5]
        for open1 in fine1:
            for open2 in fine2:
                row_code = code[0:2] + open1 + code[3:5] + open2
                rows.append((POWERED, row_code, *decode(row_code)))

    # Every code without power
    for supply in UNPOWERED:
        for code in modes.CODES:
            rows.append((supply, code, "none", 0, 0, 0))
    return rows


def write_table(path, rows):
    lines = ["# expected decode of lna_macro from lna/modes.py, written by scripts/check_pin_model.py",
             "# supply (VDD VSS), EN1 ST1 FN1 EN2 ST2 FN2, mode, code_valid, units on, half-units at the output"]
    lines += [" ".join(str(field) for field in row) for row in rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def parse_result(text, checked, skipped):
    """Read the testbench's output, and raise PinModelError unless it passed on exactly the rows expected."""
    results = [RESULT.match(line.strip()) for line in text.splitlines() if line.strip().startswith("RESULT")]
    if not results:
        raise PinModelError("the testbench printed no RESULT line")
    if len(results) > 1:
        raise PinModelError(f"the testbench printed {len(results)} RESULT lines")
    match = results[0]
    if match is None:
        raise PinModelError("the testbench's RESULT line cannot be read")
    verdict = match.group(1)
    got_checked, got_skipped, differ, garbled = (int(match.group(index)) for index in range(2, 6))
    mismatches = [line for line in text.splitlines() if line.startswith("MISMATCH")]
    if verdict == "FAIL" or differ or garbled or mismatches:
        raise PinModelError(f"the testbench failed: {differ} rows differ, {garbled} garbled, "
                            f"{len(mismatches)} MISMATCH lines")
    if (got_checked, got_skipped) != (checked, skipped):
        raise PinModelError(f"the testbench checked {got_checked} rows and skipped {got_skipped}, "
                            f"where {checked} and {skipped} were expected")
    return got_checked


def run_build(name, defines, with_power, table, rows, out):
    """Compile and run one build of the testbench, and return the rows it checked."""
    powered_rows = sum(1 for row in rows if row[0] == POWERED)
    checked = len(rows) if with_power else powered_rows
    skipped = 0 if with_power else len(rows) - powered_rows
    image = out / f"lna_macro_tb_{name}.vvp"
    image.unlink(missing_ok=True)

    print(f"check_pin_model: compiling the {name} build", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", *defines, "-o", str(image),
                               str(MODEL), str(TESTBENCH)], capture_output=True, text=True)
    if compiled.stdout or compiled.stderr:
        print(compiled.stdout + compiled.stderr, end="")
    if compiled.returncode != 0 or not image.exists():
        raise PinModelError(f"iverilog failed on the {name} build (exit {compiled.returncode})")

    print(f"check_pin_model: running the {name} build", flush=True)
    ran = subprocess.run(["vvp", "-n", str(image), f"+table={table}"], capture_output=True, text=True)
    output = ran.stdout + ran.stderr
    (out / f"lna_macro_tb_{name}.log").write_text(output)
    print(output, end="")
    if not output.strip():
        raise PinModelError(f"the {name} build printed nothing")
    if ran.returncode != 0:
        raise PinModelError(f"vvp exited with {ran.returncode} on the {name} build")
    return parse_result(output, checked, skipped)


def main():
    parser = argparse.ArgumentParser(description="Check the pin model's decode against lna/modes.py.")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "views")
    args = parser.parse_args()

    try:
        missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
        if missing:
            raise PinModelError(f"{' and '.join(missing)} not on the path (Debian package iverilog)")

        rows = expected_rows()
        table = args.out / "pin_model_table.txt"
        write_table(table, rows)
        print(f"check_pin_model: wrote {len(rows)} rows to {table}", flush=True)

        for name, defines, with_power in BUILDS:
            checked = run_build(name, defines, with_power, table, rows, args.out)
            print(f"check_pin_model: {name} build passed on {checked} rows", flush=True)
    except (PinModelError, ValueError, OSError) as error:
        print(f"check_pin_model: FAIL: {error}")
        return 1
    print("check_pin_model: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
