#!/usr/bin/env python3
# gm/ID tables of nfet_01v8
"""Sweep one nfet_01v8 finger in ngspice and write gm/ID tables.

Output: build/gmid/nfet_01v8_<corner>_l<length>.csv with columns
vgs, id_per_um, gm_id, gds_per_um, cgg_per_um, ft_ghz. The gate capacitance
comes from an AC run at 1 GHz at each bias point.
"""
import argparse
import os
import subprocess
import sys
import tempfile

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
DEVICE = "m.xm1.msky130_fd_pr__nfet_01v8"

DECK = """gm/ID sweep of nfet_01v8
.lib "{library}" {corner}
.temp {temp}
.option scale=1e-6
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w={width} l={length} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter}
vd d 0 {vds}
vg g 0 dc 0 ac 1
.control
set num_threads=1
save @{device}[id] @{device}[gm] @{device}[gds] i(vg)
dc vg 0.2 1.2 0.01
wrdata {output} @{device}[id] @{device}[gm] @{device}[gds]

{gate_runs}
.endc
.end
"""


GATE_RUN = """alter vg dc = {bias:.2f}
ac lin 1 1g 1g
let cgate = -imag(i(vg))/(2*pi*1e9)
echo "{bias:.2f} $&cgate" >> {output}.cgg
"""


def sweep(corner, temp, length, width, vds):
    """Run one DC sweep and return its table as an array."""
    # take the gate capacitance from AC, since the model's cgg leaves out overlap and fringe
    biases = np.round(np.arange(0.2, 1.2001, 0.01), 2)
    with tempfile.TemporaryDirectory() as folder:
        output = os.path.join(folder, "sweep.txt")
        deck = os.path.join(folder, "sweep.sp")
        with open(deck, "w") as handle:
            handle.write(DECK.format(library=LIBRARY, corner=corner, temp=temp, width=width,
                                     length=length, area=0.29 * width,
                                     perimeter=2 * (width + 0.29), vds=vds,
                                     device=DEVICE, output=output,
                                     gate_runs="".join(GATE_RUN.format(bias=bias, output=output)
                                                       for bias in biases)))
        result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True)
        if result.returncode != 0 or not os.path.exists(output):
            sys.exit("ngspice failed:\n" + result.stdout[-2000:] + result.stderr[-2000:])
        raw = np.loadtxt(output)
        gate = np.loadtxt(output + ".cgg", ndmin=2)
    if gate.shape[0] != raw.shape[0] or np.max(np.abs(gate[:, 0] - raw[:, 0])) > 1e-6:
        sys.exit("gm/ID sweep: DC and AC points disagree")
    # wrdata writes a sweep column before every vector
    table = np.column_stack([raw[:, 0], raw[:, 1], raw[:, 3], raw[:, 5], gate[:, 1]])
    if table.shape[0] < 50 or not np.all(np.isfinite(table)):
        sys.exit("gm/ID sweep returned a short or non-finite table")
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--length", type=float, default=0.15)
    parser.add_argument("--width", type=float, default=3.0)
    parser.add_argument("--vds", type=float, default=0.6)
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args()

    print(f"sweeping nfet_01v8 w={args.width} l={args.length} at {args.corner}, {args.temp} C")
    table = sweep(args.corner, args.temp, args.length, args.width, args.vds)
    vgs, drain, gm, gds, cgg = table.T

    # normalise to one micron of width
    rows = np.column_stack([vgs, drain / args.width, gm / drain, gds / args.width,
                            cgg / args.width, gm / (2 * np.pi * cgg) / 1e9])
    os.makedirs(args.out, exist_ok=True)
    name = f"nfet_01v8_{args.corner}_l{args.length:g}".replace(".", "p") + ".csv"
    path = os.path.join(args.out, name)
    header = "vgs,id_per_um,gm_id,gds_per_um,cgg_per_um,ft_ghz"
    np.savetxt(path, rows, delimiter=",", header=header, comments="", fmt="%.6g")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
