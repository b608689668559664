# LNA macro layout
import math
import sys
from pathlib import Path

import ast

import gdstk

from primitives import MET1, MET2, MET3, MET4, VIA1, VIA2, VIA3, begin, cuts, label, rect, stack

HERE = Path(__file__).resolve().parent
GDS = HERE.parent / "build" / "gds"


def block_plan(name):
    # Read the constants at the head of a block script, up to its first step, each
    # built from numbers and earlier constants; the script is not run, because it draws
    names = {"len": len}
    for node in ast.parse((HERE / f"{name}.py").read_text()).body:
        if isinstance(node, (ast.Import, ast.ImportFrom)):
            continue
        if not isinstance(node, ast.Assign):
            break
        if len(node.targets) == 1 and isinstance(node.targets[0], ast.Name):
            try:
                names[node.targets[0].id] = eval(compile(ast.Expression(node.value), name, "eval"),
                                                 {"__builtins__": {}}, names)
            except (NameError, AttributeError):
                continue
    return names


CORE = block_plan("lna_core")
BIAS = block_plan("lna_bias")
MATCH = block_plan("lna_match")
SUPPLY = block_plan("lna_supply")

# Lengths are integers in nm, each a multiple of 5, in the core's own frame
# The block coordinates below that the block scripts do not keep as constants are
# copied from where those scripts draw the shapes. A block that is redrawn without
# them fails the macro's DRC or LVS.

# Core: source and gate buses at the bottom, drain and vdd buses at the top,
# drive tracks on metal 2 ending at the right, switch gate bars at the left
CORE_CENTRE = 73225
CORE_RING = (-22000, -5000, 150680, 23550)
GATE_BUS = CORE["GATE_BUS"]
SOURCE_TOP = CORE["SOURCE_BUS"][1]
DRAIN_BUS = CORE["DRAIN_BUS"]
DRAIN_LEFT = -500
VDD_BUS = CORE["VDD_BUS"]
VDD_RIGHT = 146950
TRACK_Y = CORE["TRACK_Y"]
TRACK_PITCH = CORE["TRACK_PITCH"]
TRACK_WIDTH = CORE["TRACK_WIDTH"]
TRACK_END = 146950
TRACKS = CORE["TRACKS"]
MB_BAR = (74100, 3200, 3430)
COMP1_BAR = (-20360, -4030, -18590, -3800)
COMP2_BAR = (-20360, 7400, -18590, 7630)

# Bias, mirrored in y so that CIN's top plate faces the core's gate bus
BIAS_X = 76500
BIAS_Y = -8000
BIAS_RING = BIAS["RING"]
BIAS_BOTTOM = 47125
MIRROR_WIRE_Y = BIAS["MIRROR_WIRE"]
MIRROR_PORT = (34000, 35000, 40900)
VOFF_STACK = (69430, 69910, 34760)
VDD_BAND = (500, 26070, 40250, 41450)
MARGIN_LINE = (45000, 46300)
VOFF_LINE = (45200, 45700)

# Drivers in one row right of the core, their MIMs over the drive tracks
DRIVE_LEFT = 161000
DRIVE_WIDTH = 34290
DRIVE_GAP = 6000
DRIVE_Y = 13500
DRIVE_OFFSET = 3065
DRIVE_RING = (-2940, -18100, 31100, 11600)
OUT_PLATE = -1940
DUMP_PLATE = 14500
PLATE_SIZE = 15600
LEFT_PORTS = {"fn": (2800, 3130), "st": (3440, 3770), "vcasc": (9300, 9800)}
RIGHT_PORTS = {"en": (4080, 4410), "comp": (5360, 5690), "voff": (6000, 6330)}
DRIVERS = [("1a", "1"), ("1b", "1"), ("2a", "2"), ("2b", "2")]

# Output match, turned half a turn so that its drain pin faces the core
MATCH_X = 19350
MATCH_Y = 62265
MATCH_PIN = (MATCH["RD_X"], 34450, MATCH["RING"][3])
MATCH_RFOUT = (46000, 55830, 11800, 14600)
MATCH_WIDTH = 55955
MATCH_RING = 500

# Decoupling above the core and the drivers' bus lines
SUPPLY_X = 26625
SUPPLY_Y = 36000
SUPPLY_SHEET = (SUPPLY["RIGHT"], SUPPLY["TOP"])
SUPPLY_TOP = 135125

# Wiring between the blocks
# The source neck sits 0.6 um left of the array centre to leave the mirror drop its lane
NECK = (CORE_CENTRE - 2625, CORE_CENTRE + 1375)
SOURCE_SHEET_LEFT = 40000
SOURCE_SPLIT = -40000
LG_LANE = (70000, 75000)
LG_EXIT = (-46500, -40000)
GATE_LINE = (BIAS_X, BIAS_X + 4000)
MIRROR_DROP = (75000, 75600)
MIRROR_RUN = (-5900, -5400)
MIRROR_GAP = (115600, 116100)
VCASC_RISER = (151200, 152700)
VDD_RISER = (153200, 154700)
VOFF_RISER = (155200, 155700)
BIAS_VDD_RISER = (196000, 198000)
BIAS_VOFF_RISER = (199000, 199500)
VDD_RUN = (-5700, -5000)
VOFF_RUN = (-6200, -5800)
DRAIN_RISER = (MATCH_X - MATCH_PIN[1], MATCH_X - MATCH_PIN[0])
DRAIN_STUB = (24300, 25300)
COMP1_DROP = (-21350, -20850)
COMP2_DROP = (-20200, -19700)
RING_STRAP = (-2000, -1500)
FN_TIE = (14000, 14500)
VSS_PIN = 130000
BUS_Y = 26000
BUS_PITCH = 700
BUS_WIDTH = 400
BUS = ["comp1", "comp2", "vcasc", "voff", "en1", "st1", "fn1", "en2", "st2", "fn2"]
PIN_PORTS = ["en1", "st1", "fn1", "en2", "st2", "fn2"]
STRAP = 3000


def bias_point(x, y):
    return BIAS_X + x, BIAS_Y - y


def bias_box(x0, y0, x1, y1):
    (a, b), (c, d) = bias_point(x0, y0), bias_point(x1, y1)
    return min(a, c), min(b, d), max(a, c), max(b, d)


def bus(net):
    bottom = BUS_Y + BUS.index(net) * BUS_PITCH
    return bottom, bottom + BUS_WIDTH


def track(net):
    bottom = TRACK_Y + TRACKS.index(net) * TRACK_PITCH
    return bottom, bottom + TRACK_WIDTH


def place(name, x, y, rotation=0, mirror=False):
    library = gdstk.read_gds(GDS / f"{name}.gds")
    block = [c for c in library.top_level() if c.name == name]
    if len(block) != 1:
        raise SystemExit(f"{GDS / name}.gds: no top cell named {name}")
    macro.add(gdstk.Reference(block[0], (x / 1000, y / 1000), rotation=rotation, x_reflection=mirror))


def via(layer, x, y):
    # Place one 200 nm cut of via2 or via3 with its lower left corner at x, y
    rect(layer, x, y, x + 200, y + 200)


def port(layer, name, x0, y0, x1, y1, x, y):
    # Label a port over its own piece of metal in the top cell
    rect(layer, x0, y0, x1, y1)
    label(layer, name, x, y)


macro = begin("lna_macro")

# Place the blocks
place("lna_core", 0, 0)
place("lna_bias", BIAS_X, BIAS_Y, mirror=True)
place("lna_match", MATCH_X, MATCH_Y, rotation=math.pi)
place("lna_supply", SUPPLY_X, SUPPLY_Y)
drive_x = [DRIVE_LEFT + DRIVE_OFFSET + i * (DRIVE_WIDTH + DRIVE_GAP) for i in range(len(DRIVERS))]
for x in drive_x:
    place("lna_drive", x, DRIVE_Y)
edge_right = drive_x[-1] - DRIVE_OFFSET + DRIVE_WIDTH + 4000
edge_bottom = BIAS_Y - BIAS_BOTTOM
edge_left = MATCH_X - MATCH_WIDTH

# Source: a neck from the bus at the array centre, then a sheet down to the bottom edge
rect(MET4, NECK[0], SOURCE_SPLIT, NECK[1], SOURCE_TOP)
rect(MET4, SOURCE_SHEET_LEFT, SOURCE_SPLIT, NECK[1], CORE_RING[1] - 200)
rect(MET4, SOURCE_SHEET_LEFT, edge_bottom, LG_LANE[0] - 500, SOURCE_SPLIT)
port(MET4, "src", SOURCE_SHEET_LEFT, edge_bottom, SOURCE_SHEET_LEFT + 2000, edge_bottom + 1000,
     SOURCE_SHEET_LEFT + 1000, edge_bottom + 250)

# LG: off CIN's bottom plate and down a lane beside the source sheet
# The lane runs below the sheet's upper part and beside its lower part, so lg never
# passes under src.
rect(MET3, LG_LANE[0], LG_EXIT[0], BIAS_X, LG_EXIT[1])
rect(MET3, LG_LANE[0], edge_bottom, LG_LANE[1], LG_EXIT[0])
port(MET3, "lg", LG_LANE[0], edge_bottom, LG_LANE[1], edge_bottom + 1000,
     sum(LG_LANE) // 2, edge_bottom + 250)

# Gate line: CIN's top plate straight up onto the core's gate bus, on metal 4 alone
rect(MET4, GATE_LINE[0], BIAS_Y - 500, GATE_LINE[1], GATE_BUS[1])
cuts(VIA3, GATE_LINE[0] + 90, GATE_BUS[0] + 90, GATE_LINE[1] - 90, GATE_BUS[1] - 90, 200, 200)

# Mirror: from MB's gate bar down past the gate bus, across under the gate line,
# and down between CIN and CF onto the bias's mirror wire
rect(MET1, MB_BAR[0], MB_BAR[1], MIRROR_DROP[1], MB_BAR[2])
rect(MET1, MIRROR_DROP[0], -4300, MIRROR_DROP[1], MB_BAR[2])
rect(MET2, MIRROR_DROP[0], MIRROR_RUN[0], MIRROR_DROP[1], -3600)
cuts(VIA1, MIRROR_DROP[0] + 85, -4215, MIRROR_DROP[1] - 85, -3685, 150, 170)
rect(MET2, MIRROR_DROP[0], MIRROR_RUN[0], MIRROR_GAP[1], MIRROR_RUN[1])
wire_y = bias_point(0, MIRROR_WIRE_Y[1])[1]
rect(MET2, MIRROR_GAP[0], wire_y, MIRROR_GAP[1], MIRROR_RUN[1])
cuts(VIA1, MIRROR_GAP[0] + 85, wire_y + 85, MIRROR_GAP[1] - 85, wire_y + 415, 150, 170)

# IBIAS pin: the bias's mirror port taken down through its outer ring on metal 2
x0, y0, x1, _ = bias_box(MIRROR_PORT[0], MIRROR_PORT[2], MIRROR_PORT[1], 0)
rect(MET2, x0, edge_bottom, x1, y0 + 500)
port(MET2, "ibias", x0, edge_bottom, x1, edge_bottom + 1000, (x0 + x1) // 2, edge_bottom + 250)

# VSS pin on metal 2 over the bias's outer ring
# The label stays clear of the via1 cuts, because Magic would take the cut alone as the pin.
ring_y = bias_point(0, BIAS_RING[3])[1]
port(MET2, "vss", VSS_PIN, ring_y, VSS_PIN + 3000, ring_y + 500, VSS_PIN + 750, ring_y + 250)
cuts(VIA1, VSS_PIN + 2085, ring_y + 85, VSS_PIN + 2915, ring_y + 415, 150, 170)

# Bias supply: via3 onto the PMOS band, a metal 4 line along the bias's outer
# margin, up its right side, and on metal 3 under the drivers to the vdd riser
x0, y0, x1, y1 = bias_box(1000, VDD_BAND[2], 25000, MARGIN_LINE[1])
rect(MET4, x0, y0, x1, y1)
x0, y0, x1, y1 = bias_box(1000, VDD_BAND[2], 25000, VDD_BAND[3])
cuts(VIA3, x0 + 90, y0 + 90, x1 - 90, y1 - 90, 200, 200)
_, y0, _, y1 = bias_box(0, MARGIN_LINE[0], 0, MARGIN_LINE[1])
rect(MET4, bias_point(1000, 0)[0], y0, BIAS_VDD_RISER[1], y1)
rect(MET4, BIAS_VDD_RISER[0], y0, BIAS_VDD_RISER[1], VDD_RUN[1])
cuts(VIA3, BIAS_VDD_RISER[0] + 90, VDD_RUN[0] + 90, BIAS_VDD_RISER[1] - 90, VDD_RUN[1] - 90, 200, 200)
rect(MET3, VDD_RISER[0], VDD_RUN[0], BIAS_VDD_RISER[1], VDD_RUN[1])
cuts(VIA3, VDD_RISER[0] + 90, VDD_RUN[0] + 90, VDD_RISER[1] - 90, VDD_RUN[1] - 90, 200, 200)
rect(MET4, VDD_RISER[0], VDD_RUN[0], VDD_RISER[1], SUPPLY_Y + 1000)

# Off level: the stack between RXA and RXB down to the margin on metal 2, then
# round the bias's right end and under the drivers to its riser
x0, y0, x1, y1 = bias_box(VOFF_STACK[0], VOFF_STACK[2], VOFF_STACK[1], VOFF_LINE[1])
rect(MET2, x0, y0, x1, y1)
rect(MET2, x0, y0, BIAS_VOFF_RISER[1], y0 + VOFF_LINE[1] - VOFF_LINE[0])
rect(MET2, BIAS_VOFF_RISER[0], y0, BIAS_VOFF_RISER[1], VOFF_RUN[1])
rect(MET2, VOFF_RISER[0], VOFF_RUN[0], BIAS_VOFF_RISER[1], VOFF_RUN[1])

# Off-level riser: metal 3 where it crosses the drive tracks, metal 2 above and below
rect(MET2, VOFF_RISER[0], VOFF_RUN[0], VOFF_RISER[1], 3700)
rect(MET3, VOFF_RISER[0], 3300, VOFF_RISER[1], 12000)
via(VIA2, VOFF_RISER[0] + 150, 3400)
rect(MET2, VOFF_RISER[0], 11600, VOFF_RISER[1], bus("voff")[1] + 100)
via(VIA2, VOFF_RISER[0] + 150, 11700)
via(VIA2, VOFF_RISER[0] + 150, bus("voff")[0] + 100)

# Cascode gate level: CVC's top plate up to the vcasc track and the drivers' bus
rect(MET4, VCASC_RISER[0], BIAS_Y - 500, VCASC_RISER[1], bus("vcasc")[1])
low, high = track("vcasc")
stack(VCASC_RISER[0], low, VCASC_RISER[1], high, MET2, MET4)
rect(MET2, TRACK_END, low, VCASC_RISER[1], high)
cuts(VIA3, VCASC_RISER[0] + 90, bus("vcasc")[0] + 90, VCASC_RISER[1] - 90, bus("vcasc")[1] - 90, 200, 200)

# Drain: the bus's left end over to the match's pin, and a stub to the left edge
rect(MET3, DRAIN_RISER[0], DRAIN_BUS[0], DRAIN_LEFT, DRAIN_BUS[1])
cuts(VIA3, DRAIN_RISER[0] + 90, DRAIN_BUS[0] + 90, DRAIN_RISER[1] - 90, DRAIN_BUS[1] - 90, 200, 200)
rect(MET4, DRAIN_RISER[0], DRAIN_BUS[0], DRAIN_RISER[1], MATCH_Y - MATCH_PIN[2] + 500)
rect(MET4, edge_left + 125, DRAIN_STUB[0], DRAIN_RISER[1], DRAIN_STUB[1])
port(MET4, "drain", edge_left + 125, DRAIN_STUB[0], edge_left + 1125, DRAIN_STUB[1],
     edge_left + 375, sum(DRAIN_STUB) // 2)

# RFOUT pin on the match's output strap at the left edge
x0, x1 = MATCH_X - MATCH_RFOUT[1], MATCH_X - MATCH_RFOUT[0]
y0, y1 = MATCH_Y - MATCH_RFOUT[3], MATCH_Y - MATCH_RFOUT[2]
port(MET4, "rfout", x0, y0, x0 + 1000, y1, x0 + 250, (y0 + y1) // 2)

# Supply: straps from the core's vdd bus up into the decoupling sheet, pin at the top
for x in range(28000, VDD_RIGHT - STRAP, 12000):
    rect(MET4, x, VDD_BUS[0], x + STRAP, SUPPLY_Y + 1000)
top = SUPPLY_Y + SUPPLY_TOP
sheet_top = SUPPLY_Y + SUPPLY_SHEET[1]
centre = SUPPLY_X + SUPPLY_SHEET[0] // 2
rect(MET4, centre - 2000, sheet_top - 1000, centre + 2000, top - 125)
port(MET4, "vdd", centre - 2000, top - 1125, centre + 2000, top - 125, centre, top - 375)

# Switch gates of the core up its empty left end to the bus
rect(MET1, COMP1_DROP[0], COMP1_BAR[1], COMP1_BAR[0], COMP1_BAR[3])
rect(MET1, COMP1_DROP[0], -4300, COMP1_DROP[1], -3700)
cuts(VIA1, COMP1_DROP[0] + 85, -4215, COMP1_DROP[1] - 85, -3785, 150, 170)
rect(MET2, COMP1_DROP[0], -4300, COMP1_DROP[1], bus("comp1")[1] + 100)
via(VIA2, COMP1_DROP[0] + 150, bus("comp1")[0] + 100)
rect(MET1, COMP2_DROP[0], COMP2_BAR[1], COMP2_DROP[1], 8400)
cuts(VIA1, COMP2_DROP[0] + 85, 7900, COMP2_DROP[1] - 85, 8315, 150, 170)
rect(MET2, COMP2_DROP[0], 7800, COMP2_DROP[1], bus("comp2")[1] + 100)
via(VIA2, COMP2_DROP[0] + 150, bus("comp2")[0] + 100)

# Drivers: plates fed from the drive tracks in the gaps, ports taken up to the bus
# In each gap the left driver's en, comp and voff and the right driver's fn, st
# and vcasc go up on metal 2; a track climbs to metal 4 between the two drivers
# that it serves and runs into its plate. Half a takes fn on vss from its own ring.
bus_span = {net: [] for net in BUS}
bus_span["comp1"].append(COMP1_DROP[0])
bus_span["comp2"].append(COMP2_DROP[0])
bus_span["vcasc"].append(VCASC_RISER[0])
bus_span["voff"].append(VOFF_RISER[0])
for net in PIN_PORTS:
    bus_span[net].append(edge_right - 320)


def riser(net, x, low, high):
    # Take a port stub at low to high up to its bus line on metal 2
    rect(MET2, x, low - 100, x + 300, bus(net)[1] + 100)
    via(VIA2, x + 50, low + 65)
    via(VIA2, x + 50, bus(net)[0] + 100)
    bus_span[net].append(x)


def climb(net, x, plate_x0, plate_x1):
    # Climb a drive track to metal 4 at x and run it into the plate from plate_x0 to plate_x1
    low, high = track(net)
    rect(MET2, TRACK_END, low, x + 1000, high)
    stack(x, low, x + 1000, high, MET2, MET4)
    rect(MET4, min(x, plate_x1 - 1100), low, max(x + 1000, plate_x0 + 1100), high)


for index, (half, branch) in enumerate(DRIVERS):
    origin = drive_x[index]
    left, right = origin - DRIVE_OFFSET, origin - DRIVE_OFFSET + DRIVE_WIDTH
    ring_left, ring_right = origin + DRIVE_RING[0], origin + DRIVE_RING[2]
    out_plate = (origin + OUT_PLATE, origin + OUT_PLATE + PLATE_SIZE)
    dump_plate = (origin + DUMP_PLATE, origin + DUMP_PLATE + PLATE_SIZE)

    # Left ports in the gap before the driver
    nets = {"fn": f"fn{branch}" if half.endswith("b") else None, "st": f"st{branch}", "vcasc": "vcasc"}
    for offset, name in ((1700, "fn"), (1100, "st"), (500, "vcasc")):
        low, high = (DRIVE_Y + y for y in LEFT_PORTS[name])
        x = left - offset
        rect(MET3, x - 20, low, ring_left, high)
        if nets[name]:
            riser(nets[name], x, low, high)
            continue

        # Half a: fn down onto the driver's own ring
        rect(MET2, x, FN_TIE[0], x + 300, high + 100)
        via(VIA2, x + 50, low + 65)
        rect(MET1, x, FN_TIE[0], ring_left + 500, FN_TIE[1])
        rect(VIA1, x + 75, FN_TIE[0] + 175, x + 225, FN_TIE[0] + 325)

    # Right ports in the gap after the driver
    nets = {"en": f"en{branch}", "comp": f"comp{branch}", "voff": "voff"}
    for offset, name in ((500, "en"), (1100, "comp"), (1700, "voff")):
        low, high = (DRIVE_Y + y for y in RIGHT_PORTS[name])
        x = right + offset
        rect(MET3, ring_right, low, x + 320, high)
        riser(nets[name], x, low, high)

    # Plates: out from the gap on the left, dump from the gap on the right
    out_x = left - 4500 if index == 0 else left - DRIVE_GAP + 2500
    climb(f"casc_out{half}", out_x, *out_plate)
    climb(f"casc_dump{half}", right + 2500, *dump_plate)

    # Join the ring to the one on its left
    rect(MET1, (CORE_RING[2] - 500) if index == 0 else left - DRIVE_GAP - 625, RING_STRAP[0],
         ring_left + 500, RING_STRAP[1])

# Bus lines, from their first riser to their last, the pins' out to the right edge
for net, xs in bus_span.items():
    low, high = bus(net)
    rect(MET3, min(xs) - 20, low, max(xs) + 320, high)
for net in PIN_PORTS:
    low, high = bus(net)
    port(MET3, net, edge_right - 1000, low, edge_right, high, edge_right - 250, (low + high) // 2)

# Join the guard rings: bias, supply and match to the core
for x in (95000, 140000):
    rect(MET1, x, bias_point(0, BIAS_RING[1] + 500)[1], x + 1000, CORE_RING[1] + 500)
for x in range(34000, VDD_RIGHT - STRAP, 24000):
    rect(MET1, x, CORE_RING[3] - 500, x + 1000, SUPPLY_Y - 2000)
rect(MET1, 5000, CORE_RING[3] - 500, 6000, MATCH_Y - MATCH_PIN[2] + MATCH_RING)


# Write the macro with its blocks
def write(default):
    out = Path(sys.argv[1] if len(sys.argv) > 1 else default)
    out.parent.mkdir(parents=True, exist_ok=True)

    # Move the lower left corner to the origin, as a placed macro expects
    (x0, y0), (x1, y1) = macro.bounding_box()
    for polygon in macro.polygons:
        polygon.translate(-x0, -y0)
    for item in macro.references + macro.labels:
        item.origin = (item.origin[0] - x0, item.origin[1] - y0)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(macro, *macro.dependencies(True))
    library.write_gds(out)
    print(f"{macro.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, written to {out}")


write("build/gds/lna_macro.gds")
