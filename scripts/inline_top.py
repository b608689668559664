#!/usr/bin/env python3
# Inline top-level check
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "netlist" / "lna.spice"


def subckt_lines(text, name):
    """Element lines of one subcircuit, continuation lines joined."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] == name:
            inside = True
        if not inside:
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
        if words[0] == ".ends":
            break
    if not lines or not lines[-1].lower().startswith(".ends"):
        raise ValueError(f"no complete .subckt {name}")
    return [" ".join(line.lower().split()) for line in lines]


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check a deck's inline copy of the lna subcircuit against netlist/lna.spice.")
    parser.add_argument("deck")
    parser.add_argument("--added", nargs="*", default=[])
    parser.add_argument("--removed", nargs="*", default=[])
    options = parser.parse_args(argv)

    # Read both copies
    print(f"inline_top: comparing {options.deck} with {TOP.relative_to(ROOT)}")
    try:
        top = subckt_lines(TOP.read_text(), "lna")
        copy = subckt_lines(Path(options.deck).read_text(), "lna")
    except (OSError, ValueError) as error:
        print(f"inline_top: {error}", file=sys.stderr)
        return 1

    # Sort the differences by instance name
    extra = {line.split()[0] for line in copy if line not in top}
    missing = {line.split()[0] for line in top if line not in copy}
    added = {name.lower() for name in options.added}
    removed = {name.lower() for name in options.removed}

    failed = False
    for name in sorted(extra - added):
        print(f"inline_top: {options.deck}: {name} differs from the top netlist", file=sys.stderr)
        failed = True
    for name in sorted(missing - removed - extra):
        print(f"inline_top: {options.deck}: {name} of the top netlist is missing", file=sys.stderr)
        failed = True
    for name in sorted((added - extra) | (removed - missing)):
        print(f"inline_top: {options.deck}: {name} is not the change it is said to be", file=sys.stderr)
        failed = True
    if failed:
        print("inline_top: the inline copy is out of date with the top netlist", file=sys.stderr)
        return 1
    print(f"inline_top: {len(set(copy) & set(top))} lines agree, changed: "
          + " ".join(sorted(added | removed)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
