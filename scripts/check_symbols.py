#!/usr/bin/env python3
# Symbol pin check
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Each symbol and the netlist of its subcircuit
SYMBOLS = {"lna_macro": "netlist/lna_macro.spice", "lna": "netlist/lna.spice"}

# Schematic ports that drive or take each pin direction
PORT_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}

PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", re.MULTILINE)
ATTRIBUTE = re.compile(r'(\w+)=("[^"]*"|\S+)')


class SymbolError(Exception):
    pass


def spice_lines(text):
    """Lines of a SPICE netlist with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def subckt_ports(text, cell):
    """Port list of one .subckt, in order."""
    for line in spice_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise SymbolError(f"no .subckt {cell}")


def symbol_pins(text):
    """Pins of a symbol in file order, each as name, direction, x and y of its centre."""
    pins = []
    for match in PIN.finditer(text):
        attributes = {key: value.strip('"') for key, value in ATTRIBUTE.findall(match.group(5))}
        if "name" not in attributes or attributes.get("dir") not in PORT_SYMBOLS:
            raise SymbolError(f"pin without a name or a direction: {match.group(0)}")
        x = (float(match.group(1)) + float(match.group(3))) / 2
        y = (float(match.group(2)) + float(match.group(4))) / 2
        pins.append((attributes["name"], attributes["dir"], x, y))
    if not pins:
        raise SymbolError("no pins")
    if "type=subcircuit" not in text or 'format="@name @pinlist @symname"' not in text:
        raise SymbolError("not a subcircuit symbol with format \"@name @pinlist @symname\"")
    return pins


def test_schematic(cell, pins):
    """A schematic that places the symbol and ties a port of its own name to every pin."""
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{cell}.sym}} 0 0 0 0 {{name=x1}}"]
    for index, (name, direction, x, y) in enumerate(pins):
        lines.append(f"C {{{PORT_SYMBOLS[direction]}}} {x:g} {y:g} 0 0 {{name=p{index + 1} lab={name}}}")
    return "\n".join(lines) + "\n"


def instance_pins(text, cell):
    """Nets of instance x1 in an xschem netlist, checked to be an instance of the cell."""
    found = [line.split() for line in spice_lines(text) if line.split()[0].lower() == "x1"]
    if len(found) != 1:
        raise SymbolError(f"the netlist has {len(found)} lines of instance x1")
    words = found[0]
    if words[-1] != cell:
        raise SymbolError(f"instance x1 is of {words[-1]}, not {cell}")
    return words[1:-1]


def check_symbol(cell, netlist, out, xschem, rcfile, home):
    symbol = ROOT / "xschem" / f"{cell}.sym"
    print(f"check_symbols: {symbol.relative_to(ROOT)} against {netlist}", flush=True)
    ports = subckt_ports((ROOT / netlist).read_text(), cell)
    pins = symbol_pins(symbol.read_text())

    # Netlist a schematic that places the symbol
    schematic = out / f"place_{cell}.sch"
    schematic.write_text(test_schematic(cell, pins))
    spice = out / f"place_{cell}.spice"
    spice.unlink(missing_ok=True)
    ran = subprocess.run([xschem, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile),
                          "--tcl", "set undo_type memory", "-o", str(out),
                          "--netlist_filename", spice.name, str(schematic)],
                         stdin=subprocess.DEVNULL, capture_output=True, text=True,
                         env=dict(os.environ, HOME=str(home)))
    if ran.returncode != 0 or not spice.exists():
        print(ran.stdout + ran.stderr)
        raise SymbolError(f"xschem exited with {ran.returncode} and wrote "
                          f"{'a' if spice.exists() else 'no'} netlist for {cell}")

    # Compare the instance's pins with the .subckt
    nets = instance_pins(spice.read_text(), cell)
    if nets != ports:
        raise SymbolError(f"{cell} symbol pins {' '.join(nets)} differ from its .subckt ports "
                          f"{' '.join(ports)}")
    print(f"check_symbols: {cell} instance pins match the .subckt: {' '.join(nets)}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Netlist each symbol with xschem and compare its pins "
                                                 "with its .subckt.")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "views")
    args = parser.parse_args()

    try:
        xschem = shutil.which("xschem")
        if xschem is None:
            raise SymbolError("xschem not on the path (Debian package xschem)")
        out = args.out.resolve()
        out.mkdir(parents=True, exist_ok=True)

        # Give xschem a home with its folder and a library path of its own
        # xschem can exit 1 with no netlist where HOME has no .xschem folder.
        home = out / "xschem_home"
        (home / ".xschem").mkdir(parents=True, exist_ok=True)
        devices = Path(xschem).resolve().parent.parent / "share" / "xschem" / "xschem_library" / "devices"
        if not (devices / "ipin.sym").exists():
            raise SymbolError(f"xschem's device library is not at {devices}")
        rcfile = out / "xschemrc"
        rcfile.write_text("# written by scripts/check_symbols.py\n"
                          "set XSCHEM_LIBRARY_PATH {}\n"
                          f"append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}\n"
                          f"append XSCHEM_LIBRARY_PATH :{devices}\n")

        for cell, netlist in SYMBOLS.items():
            check_symbol(cell, netlist, out, xschem, rcfile, home)
    except (SymbolError, OSError) as error:
        print(f"check_symbols: FAIL: {error}")
        return 1
    print("check_symbols: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
