#!/usr/bin/env python3
# Source-bus ladder of the drawn core
#
# This is a hand estimate, not an extraction. The src bus of each layout is
# cut into short cells on metals 2 to 4, each cell's resistance taken from
# the drawn widths and the PDK's typical sheet and cut resistances, and the
# network is reduced to one node a 20-finger input piece, the feed where LS
# lands (the src label) and the bus's left end (CX and the compensation
# switches). The schematic core of netlist/lna_core.spice is then simulated
# with every input piece's source on its own node of that ladder.
#
# The routes that the assembled macro adds (the lg lane, the gate line and the
# src sheet) and the core's drain bus get hand resistances of the same kind,
# each route's metal solved as a grid of 0.1 um squares between its two ends.
import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

# Keep numpy's linear algebra on one thread, because runs share the machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import gdstk  # noqa: E402
import numpy as np  # noqa: E402
from scipy import ndimage, sparse  # noqa: E402
from scipy.sparse.linalg import spsolve  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "scripts" / "source_ladder.sp"
CORE = ROOT / "netlist" / "lna_core.spice"
MACRO = ROOT / "build" / "gds" / "lna_macro.gds"

# Typical sheet resistances (ohm per square) and cut resistances (ohm a cut)
# of the PDK's Magic extraction rules
SHEET = {"met2": 0.125, "met3": 0.047, "met4": 0.047}
CUT = {"mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41}

LAYERS = {"met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20),
          "diff": (65, 20), "mcon": (67, 44), "via1": (68, 44), "via2": (69, 44), "via3": (70, 44)}
LABEL_LAYERS = {70: "met3", 71: "met4"}
GRID = 0.1
BUS = ["met2", "met3", "met4"]
CELL = 0.22
PIECE_WIDTH = 20 * 0.44 + 0.29
STRIP_PITCH = 0.44

# Input pieces left to right, MB excluded: M1 (A), M3 (B), M5 (C)
ORDER = "ABCAACBA"
DEVICES = {"A": ["XM1A", "XM1B", "XM1C", "XM1D"], "B": ["XM3A", "XM3B"], "C": ["XM5A", "XM5B"]}

CORNERS = {
    "tt": ("tt", "nom", "typical", 27, 1.8),
    "ss_hot": ("ss", "high", "high", 85, 1.62),
}


def draw(case, revision, folder):
    """Run a layout script, the worktree's or one from git, into folder."""
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "lna_core.py"
    if revision:
        text = subprocess.run(["git", "show", f"{revision}:layout/lna_core.py"], cwd=ROOT,
                              check=True, capture_output=True, text=True).stdout
    else:
        text = (ROOT / "layout" / "lna_core.py").read_text()
    script.write_text(text)
    gds = folder / "lna_core.gds"
    # The scripts import the shared layout module from layout/
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "layout"))
    subprocess.run([sys.executable, str(script), str(gds)], check=True, capture_output=True, env=environment)
    print(f"{case}: drew {gds.relative_to(ROOT)}")
    return gds


def read_layout(gds):
    """Boxes by layer name, the src label, and the input pieces, from the top cell."""
    top = gdstk.read_gds(str(gds)).top_level()[0]
    keys = {value: name for name, value in LAYERS.items()}
    boxes = {name: [] for name in LAYERS}
    for polygon in top.polygons:
        name = keys.get((polygon.layer, polygon.datatype))
        if name:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes[name].append(tuple(round(value, 4) for value in (x0, y0, x1, y1)))
    labels = [text for text in top.labels if text.text == "src"]
    if len(labels) != 1 or labels[0].layer not in LABEL_LAYERS:
        raise ValueError(f"{gds}: expected one src label on metal 3 or 4")
    feed = (LABEL_LAYERS[labels[0].layer], *labels[0].origin)
    pieces = sorted(box for box in boxes["diff"] if abs(box[1]) < 1e-6 and abs(box[3] - 3.0) < 1e-6
                    and abs(box[2] - box[0] - PIECE_WIDTH) < 1e-3)
    if len(pieces) != len(ORDER):
        raise ValueError(f"{gds}: found {len(pieces)} input pieces, expected {len(ORDER)}")
    return boxes, feed, pieces


def span(boxes, x, line):
    """The bottom and top of the shapes that cross the bus line at x, or None."""
    hits = [box for box in boxes if box[0] <= x <= box[2] and box[1] <= line <= box[3]]
    if not hits:
        return None
    return min(box[1] for box in hits), max(box[3] for box in hits)


def count(cuts, x0, x1, y0, y1):
    return sum(1 for box in cuts if x0 <= (box[0] + box[2]) / 2 < x1 and y0 <= (box[1] + box[3]) / 2 <= y1)


def ladder(boxes, feed, pieces):
    """Reduce the bus to a conductance matrix between the pieces, the feed and the left end."""
    _, feed_x, line = feed
    bus = {name: [box for box in boxes[name] if box[1] <= line <= box[3]] for name in BUS}
    left = max(bus["met3"], key=lambda box: box[2] - box[0])[0]
    right = max(box[2] for name in BUS for box in bus[name])
    centres = np.arange(left + CELL / 2, right, CELL)
    cells = len(centres)
    spans = {name: [span(bus[name], x, line) for x in centres] for name in BUS}

    # Number the nodes: a cell of each layer, then the pieces
    index = {(name, k): i * cells + k for i, name in enumerate(BUS) for k in range(cells)}
    size = len(BUS) * cells + len(pieces)
    matrix = np.zeros((size, size))

    def join(a, b, conductance):
        matrix[a, a] += conductance
        matrix[b, b] += conductance
        matrix[a, b] -= conductance
        matrix[b, a] -= conductance

    # Add each layer along the bus, and the cuts between layers
    for name in BUS:
        for k in range(cells - 1):
            if spans[name][k] and spans[name][k + 1]:
                width = min(top - bottom for bottom, top in spans[name][k:k + 2])
                join(index[name, k], index[name, k + 1], width / (SHEET[name] * CELL))
    for lower, upper, via in (("met2", "met3", "via2"), ("met3", "met4", "via3")):
        for k, x in enumerate(centres):
            if spans[lower][k] and spans[upper][k]:
                y0 = max(spans[lower][k][0], spans[upper][k][0])
                y1 = min(spans[lower][k][1], spans[upper][k][1])
                cuts = count(boxes[via], x - CELL / 2, x + CELL / 2, y0, y1)
                if cuts:
                    join(index[lower, k], index[upper, k], cuts / CUT[via])

    # Land each source strip on metal 2 through its own mcons and via1
    for p, (x0, _, x1, _) in enumerate(pieces):
        node = len(BUS) * cells + p
        for strip in range(0, 21, 2):
            x = x0 + 0.145 + strip * STRIP_PITCH
            k = int((x - left) // CELL)
            band = spans["met2"][k]
            if band is None:
                raise ValueError(f"source strip at {x:.3f} um has no metal 2 bus over it")
            mcons = count(boxes["mcon"], x - 0.15, x + 0.15, *band)
            vias = count(boxes["via1"], x - 0.15, x + 0.15, *band)
            if not mcons or not vias:
                raise ValueError(f"source strip at {x:.3f} um has {mcons} mcons and {vias} via1 in the bus")
            join(node, index["met2", k], 1 / (CUT["mcon"] / mcons + CUT["via1"] / vias))

    # Keep the pieces, the feed and the left end; drop nodes off the network
    feed_node = index[feed[0], int((feed_x - left) // CELL)]
    left_node = index["met3", 0]
    ports = [len(BUS) * cells + p for p in range(len(pieces))] + [feed_node, left_node]
    live = [i for i in range(size) if matrix[i, i] > 0]
    inner = [i for i in live if i not in ports]
    a = matrix[np.ix_(ports, ports)]
    b = matrix[np.ix_(ports, inner)]
    c = matrix[np.ix_(inner, inner)]
    return a - b @ np.linalg.solve(c, b.T), left, right


def resistance_to_feed(reduced):
    """Resistance from each piece to the feed, every other port open."""
    feed = len(reduced) - 2
    keep = [i for i in range(len(reduced)) if i != feed]
    inverse = np.linalg.inv(reduced[np.ix_(keep, keep)])
    return [inverse[i, i] for i in range(feed)]


def drops(reduced, currents):
    """Voltage of each piece's node above the feed, for the given piece currents."""
    feed = len(reduced) - 2
    keep = [i for i in range(len(reduced)) if i != feed]
    injected = np.zeros(len(keep))
    injected[:len(currents)] = currents
    return np.linalg.solve(reduced[np.ix_(keep, keep)], injected)[:len(currents)]


def far_near_ratio(reduced, shares):
    """Current of the M1 piece farthest from the feed over that of the nearest."""
    resistance = resistance_to_feed(reduced)
    fixed = [p for p, kind in enumerate(ORDER) if kind == "A"]
    far = max(fixed, key=lambda p: resistance[p])
    near = min(fixed, key=lambda p: resistance[p])
    return shares[far] / shares[near]


def halve(line):
    """A device line split into two instances of half its fingers."""
    def scale(match):
        return f"{match.group(1)}={float(match.group(2)) / 2:g}"
    return re.sub(r"\b(w|nf|ad|as|pd|ps)=([0-9.]+)", scale, line)


def variant(reduced, title):
    """The schematic core with each piece's source on a node of the ladder, or on src if reduced is None."""
    lines = CORE.read_text().splitlines()
    devices = {line.split()[0]: line for line in lines if line.startswith("XM")}
    out = [f"* {title}", "* generated by scripts/source_ladder.py from netlist/lna_core.spice"]
    used = {name for names in DEVICES.values() for name in names}
    fixed = iter(DEVICES["A"])
    for line in lines[1:]:
        name = line.split()[0] if line.strip() else ""
        if name in used:
            continue
        if name in ("XCX", "XMS1", "XMS2") and reduced is not None:
            line = re.sub(r"\bsrc\b", "bus_left", line)
        if line.startswith(".ends"):
            break
        out.append(line)

    # Input pieces, each on its own source node with a current sense
    out.append("* input pieces, left to right")
    for p, kind in enumerate(ORDER, start=1):
        if kind == "A":
            names = [next(fixed)]
        else:
            names = DEVICES[kind]
        for name in names:
            if devices[name].count(" src ") != 1:
                raise ValueError(f"{CORE}: {name} has no single src terminal")
            line = devices[name].replace(" src ", f" piece{p} ")
            if kind != "A":
                line = halve(line)
            out.append(f"{name}_P{p}" + line[len(name):])
        out.append(f"vpiece{p} piece{p} {'bus' + str(p) if reduced is not None else 'src_sum'} 0")

    # Ladder between the pieces, the feed and the left end
    if reduced is not None:
        out.append("* source bus ladder")
        nodes = [f"bus{p}" for p in range(1, len(ORDER) + 1)] + ["bus_feed", "bus_left"]
        out.append("vsense bus_feed src 0")
        for i in range(len(nodes)):
            for j in range(i + 1, len(nodes)):
                conductance = -reduced[i, j]
                if conductance > 1e-6:
                    out.append(f"rbus_{nodes[i]}_{nodes[j]} {nodes[i]} {nodes[j]} {1 / conductance:.6g}")
    else:
        out.append("vsense src_sum src 0")
    out.append(".ends lna_core")
    return "\n".join(out) + "\n"


def corner_header(corner):
    process, res, rescap, temp, vdd = CORNERS[corner]
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{res}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    for name in files:
        if not (kit / name).is_file():
            raise FileNotFoundError(f"no PDK model file {kit / name}")
    lines = [f"* {corner}: {process}, {vdd} V, {temp} C",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {kit / name}" for name in files]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def simulate(folder, core_text, corner):
    """Run the deck in folder and return its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(corner_header(corner))
    (folder / "lna_core_ladder.spice").write_text(core_text)

    # Select HSPICE compatibility as signoff does, because without it ngspice reads
    # the kit's models another way and HG-FP S21 comes out about 0.4 dB low
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True, text=True,
                            env=environment)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if "Compatibility modes selected: hs" not in result.stdout + result.stderr:
        raise RuntimeError(f"{folder}: ngspice did not select HSPICE compatibility; see run.log")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    expected = ["core_current_ma", "s21_db"] + [f"piece{p}_ma" for p in range(1, len(ORDER) + 1)]
    missing = [name for name in expected if name not in figures]
    if result.returncode or missing:
        raise RuntimeError(f"{folder}: ngspice exit {result.returncode}, missing {missing}; see run.log")
    return {name: float(figures[name]) for name in expected}


# Routes of the macro
def route_resistance(mask, ends_a, ends_b, sheet):
    """Resistance between two sets of cells of a grid of square cells of one sheet."""
    cells = np.flatnonzero(mask.ravel())
    number = -np.ones(mask.size, int)
    number[cells] = np.arange(len(cells))
    rows, columns = mask.shape
    first, second = [], []
    for dy, dx in ((0, 1), (1, 0)):
        y, x = np.nonzero(mask[:rows - dy, :columns - dx] & mask[dy:, dx:])
        first.append(number[y * columns + x])
        second.append(number[(y + dy) * columns + x + dx])
    i, j = np.concatenate(first), np.concatenate(second)
    size = len(cells)
    links = sparse.coo_matrix((np.full(len(i), 1 / sheet), (i, j)), shape=(size, size)).tocsr()
    links = links + links.T
    laplacian = sparse.diags(np.asarray(links.sum(axis=1)).ravel()) - links

    # Hold one end at 1 V and the other at 0 V, and sum the current that leaves the first
    a = number[np.flatnonzero((ends_a & mask).ravel())]
    b = number[np.flatnonzero((ends_b & mask).ravel())]
    if not len(a) or not len(b):
        raise ValueError("a route end touches none of the route's metal")
    fixed = np.zeros(size, bool)
    fixed[a] = fixed[b] = True
    voltage = np.zeros(size)
    voltage[a] = 1
    free = ~fixed
    voltage[free] = spsolve(laplacian[free][:, free].tocsc(), -laplacian[free][:, fixed] @ voltage[fixed])
    return 1 / (laplacian @ voltage)[a].sum()


class Grid:
    """Cells of GRID um over a set of boxes, filled where a box covers the cell's centre."""

    def __init__(self, boxes):
        self.x0 = min(box[0] for box in boxes)
        self.y0 = min(box[1] for box in boxes)
        self.xs = self.x0 + GRID * (np.arange(int(np.ceil((max(box[2] for box in boxes) - self.x0) / GRID))) + 0.5)
        self.ys = self.y0 + GRID * (np.arange(int(np.ceil((max(box[3] for box in boxes) - self.y0) / GRID))) + 0.5)
        self.mask = self.cover(boxes)

    def cover(self, boxes):
        mask = np.zeros((len(self.ys), len(self.xs)), bool)
        for x0, y0, x1, y1 in boxes:
            mask[np.ix_((self.ys > y0) & (self.ys < y1), (self.xs > x0) & (self.xs < x1))] = True
        return mask

    def within(self, polygons):
        xs, ys = np.meshgrid(self.xs, self.ys)
        points = np.column_stack([xs.ravel(), ys.ravel()])
        inside = np.zeros(xs.size, bool)
        for polygon in polygons:
            inside |= np.array(gdstk.inside(points, [polygon]))
        return inside.reshape(xs.shape) & self.mask

    def bottom_row(self):
        row = np.zeros_like(self.mask)
        row[np.nonzero(self.mask)[0].min(), :] = True
        return row & self.mask

    def keep(self, touching):
        """Keep the one connected piece of metal that touches the given cells."""
        pieces, _ = ndimage.label(self.mask)
        found = set(np.unique(pieces[touching & self.mask])) - {0}
        if len(found) != 1:
            raise ValueError(f"{len(found)} pieces of top-cell metal where one was expected")
        self.mask = pieces == found.pop()


class Macro:
    """Top-cell wiring of the macro, and the shapes and labels of its blocks."""

    def __init__(self, gds):
        self.top = gdstk.read_gds(str(gds)).top_level()[0]

    def boxes(self, layer):
        number, datatype = LAYERS[layer]
        return [tuple(polygon.bounding_box()[0]) + tuple(polygon.bounding_box()[1])
                for polygon in self.top.get_polygons(depth=0, layer=number, datatype=datatype)]

    def label(self, text, layer, block=None):
        number = LAYERS[layer][0]
        if block is None:
            found = [tuple(label.origin) for label in self.top.labels if label.text == text and label.layer == number]
        else:
            found = [tuple(label.origin) for reference in self.top.references if reference.cell.name == block
                     for label in reference.get_labels(depth=None) if label.text == text and label.layer == number]
        if len(found) != 1:
            raise ValueError(f"{block or 'top cell'}: {len(found)} labels {text} on {layer}")
        return found[0]

    def under(self, block, text, layer):
        """The block's shapes on layer under its own label text."""
        number, datatype = LAYERS[layer]
        point = self.label(text, layer, block)
        found = [polygon for reference in self.top.references if reference.cell.name == block
                 for polygon in reference.get_polygons(depth=None, layer=number, datatype=datatype)
                 if polygon.contain(point)]
        if not found:
            raise ValueError(f"{block}: no {layer} under its label {text}")
        return found


def edge_route(macro, pin, layer, block, port):
    """Resistance of a pin's top-cell metal from the macro's bottom edge to a block's port shape."""
    grid = Grid(macro.boxes(layer))
    start = np.zeros_like(grid.mask)
    x, y = macro.label(pin, layer)
    start[int((y - grid.y0) // GRID), int((x - grid.x0) // GRID)] = True
    grid.keep(start)
    end = grid.within(macro.under(block, port, layer))
    return route_resistance(grid.mask, grid.bottom_row(), end, SHEET[layer])


def macro_routes(gds):
    """Hand resistance of each route, with what it runs between."""
    macro = Macro(gds)
    routes = []

    # src: the sheet from the macro's bottom edge to the core's source bus
    routes.append(("src", "met4", "bottom edge to the core's source bus",
                   edge_route(macro, "src", "met4", "lna_core", "src")))

    # lg: the lane from the macro's bottom edge to CIN's bottom plate
    routes.append(("lg", "met3", "bottom edge to CIN's bottom plate",
                   edge_route(macro, "lg", "met3", "lna_bias", "lg")))

    # gate: the line from CIN's top plate through its via3 onto the core's gate bus
    grid = Grid(macro.boxes("met4"))
    top_plate = macro.under("lna_bias", "gate", "met4")
    grid.keep(grid.within(top_plate))
    gate_bus = macro.under("lna_core", "gate", "met3")
    cuts = [box for box in macro.boxes("via3")
            if any(polygon.contain(((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)) for polygon in gate_bus)]
    if not cuts:
        raise ValueError("no via3 from the gate line onto the core's gate bus")
    metal = route_resistance(grid.mask, grid.within(top_plate), grid.cover(cuts), SHEET["met4"])
    routes.append(("gate", "met4", "CIN's top plate to its via3 on the core's gate bus", metal))
    routes.append(("gate", "via3", f"{len(cuts)} cuts onto the core's gate bus", CUT["via3"] / len(cuts)))

    # drain: the core's bus, which the macro feeds from its left end
    (x0, y0), (x1, y1) = macro.under("lna_core", "drain", "met3")[0].bounding_box()
    end_to_end = SHEET["met3"] * (x1 - x0) / (y1 - y0)
    routes.append(("drain", "met3", f"core's bus, {x1 - x0:.1f} by {y1 - y0:.2f} um, end to end", end_to_end))
    routes.append(("drain", "met3", "core's bus, fingers spread evenly, fed from one end (a third)",
                   end_to_end / 3))
    return routes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--before", default="01e1558", help="git revision of the layout before the repair")
    parser.add_argument("--corners", default="tt", help="corners, with commas between them")
    parser.add_argument("--out", default=str(ROOT / "build" / "ladder"))
    args = parser.parse_args()
    out = Path(args.out).resolve()
    corners = args.corners.split(",")
    for corner in corners:
        if corner not in CORNERS:
            raise SystemExit(f"unknown corner {corner}; known: {', '.join(CORNERS)}")

    # Drop the figures of an earlier run, so that a failed run leaves none
    out.mkdir(parents=True, exist_ok=True)
    (out / "ladder.csv").unlink(missing_ok=True)
    (out / "routes.csv").unlink(missing_ok=True)

    # Draw both layouts and reduce each source bus to its ladder
    cases = {"ideal": None}
    for case, revision in (("before", args.before), ("after", None)):
        boxes, feed, pieces = read_layout(draw(case, revision, out / case))
        reduced, left, right = ladder(boxes, feed, pieces)
        cases[case] = reduced
        centre = (pieces[0][0] + pieces[-1][2]) / 2
        print(f"{case}: bus from {left:.2f} to {right:.2f} um, fed on {feed[0]} at "
              f"{feed[1] - centre:+.2f} um from the array centre")
        for p, (resistance, box) in enumerate(zip(resistance_to_feed(reduced), pieces), start=1):
            print(f"  piece {p} ({ORDER[p - 1]}) at {(box[0] + box[2]) / 2 - centre:+7.2f} um: "
                  f"{1000 * resistance:6.1f} mohm to the feed")

    # Simulate HG-FP with each core
    print("Schematic core with a hand ladder on its source bus, not the extraction")
    results = {}
    for corner in corners:
        for case, reduced in cases.items():
            title = {"ideal": "LNA core, schematic, every input piece on src through a current sense",
                     "before": f"LNA core, schematic, source bus ladder of the layout at {args.before}",
                     "after": "LNA core, schematic, source bus ladder of the worktree's layout"}[case]
            print(f"{corner} {case}: simulating")
            results[corner, case] = simulate(out / f"{case}_{corner}", variant(reduced, title), corner)

    # Gather each case's piece currents and far-to-near ratio
    shares, ratios = {}, {}
    for corner in corners:
        for case, reduced in cases.items():
            figures = results[corner, case]
            shares[corner, case] = [figures[f"piece{p}_ma"] for p in range(1, len(ORDER) + 1)]
            ratios[corner, case] = far_near_ratio(reduced if reduced is not None else cases["after"],
                                                  shares[corner, case])

    # Write the figures for the records
    with open(out / "ladder.csv", "w") as handle:
        handle.write("corner,case,core_current_ma,s21_db,far_near_ratio,least_piece_ma,greatest_piece_ma\n")
        for corner in corners:
            for case in cases:
                figures, pieces = results[corner, case], shares[corner, case]
                handle.write(f"{corner},{case},{figures['core_current_ma']:.6g},{figures['s21_db']:.6g},"
                             f"{ratios[corner, case]:.6g},{min(pieces):.6g},{max(pieces):.6g}\n")
    print(f"wrote {out / 'ladder.csv'}")

    # Print the figures
    print()
    print("| Corner | Bus | Core current (mA) | S21 (dB) | Pieces, least to greatest (mA) "
          "| Far over near M1 piece | Bus drop, least to greatest (mV) |")
    print("|---|---|---|---|---|---|---|")
    for corner in corners:
        for case, reduced in cases.items():
            figures, pieces = results[corner, case], shares[corner, case]
            if reduced is None:
                drop = "none"
            else:
                volts = drops(reduced, [share / 1000 for share in pieces])
                drop = f"{1000 * min(volts):.2f} to {1000 * max(volts):.2f}"
            print(f"| {corner} | {case} | {figures['core_current_ma']:.3f} | {figures['s21_db']:.2f} | "
                  f"{min(pieces):.3f} to {max(pieces):.3f} | {ratios[corner, case]:.4f} | {drop} |")

    # Hand resistances of the macro's routes
    print()
    print(f"Routes of the assembled macro, from {MACRO.relative_to(ROOT)}")
    if not MACRO.is_file():
        raise SystemExit(f"no {MACRO.relative_to(ROOT)}; run make layout first")
    routes = macro_routes(MACRO)
    with open(out / "routes.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["route", "layer", "between", "resistance_ohm"])
        for route, layer, between, resistance in routes:
            writer.writerow([route, layer, between, f"{resistance:.4g}"])
    print("| Route | Layer | Between | Resistance (ohm) |")
    print("|---|---|---|---|")
    for route, layer, between, resistance in routes:
        print(f"| {route} | {layer} | {between} | {resistance:.3f} |")
    print(f"wrote {out / 'routes.csv'}")


if __name__ == "__main__":
    main()
