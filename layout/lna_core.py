# LNA core layout
from primitives import (CAPM, FINGER, GATE, LI, LICON, MCON, MET1, MET2, MET3, MET4, STRIP,
                        VIA1, VIA2, VIA3, Mos, begin, cuts, guard_ring, label, mim, rect,
                        snap, stack, tap, write)

# Lengths are integers in nm, each a multiple of 5
PITCH = GATE + STRIP
HALF = 20
QUARTER = 10
PIECE = HALF * PITCH + STRIP
SLOT = QUARTER * PITCH + STRIP
GAP = 2500
CENTRE_GAP = 3000
PAIR_GAP = 1000
TRACK_Y = 4100
TRACK_WIDTH = 500
TRACK_PITCH = 800
TRACKS = ["vcasc", "casc_out1a", "casc_out1b", "casc_out2a", "casc_out2b",
          "casc_dump1a", "casc_dump1b", "casc_dump2a", "casc_dump2b",
          "n1", "n3a", "n3b", "n5a", "n5b"]
CASCODE_Y = TRACK_Y + len(TRACKS) * TRACK_PITCH + 250
GATE_BUS = (-2300, -600)
SOURCE_BUS = (200, 1400)
DRAIN_BUS = (CASCODE_Y + 3600, CASCODE_Y + 4600)
VDD_BUS = (CASCODE_Y + 5600, CASCODE_Y + 7000)
STRAP = 1500
RING_BOTTOM = -5000
CX_X = -11000
COMP_X = -16800
COMP_SIZE = 3660
COMP2_Y = 3100
SWITCH_X = -20500

begin("lna_core")


def ground(x0, y0, x1, y1):
    # Strap a local tap to the guard ring on metal 1, since a tie through
    # the substrate alone does not count as a connection for LVS
    cuts(MCON, x0 + 60, y0 + 60, x1 - 60, y1 - 60, 170, 190)
    rect(MET1, x0, RING_BOTTOM + 500, x1, y1)


def dummy(x0):
    # Draw an end dummy with every terminal on the substrate tap
    device = Mos(x0, 0, 1, bars=("bottom",))
    for x in device.centres:
        rect(LI, x - 85, -1200, x + 85, device.li_bottom)
    rect(LI, x0 + 60, -1200, device.x1 - 60, -230)
    tap(x0, -1200, device.x1, -700)
    ground(x0 + 100, -1200, device.x1 - 100, -700)
    return device


# Columns, left to right: common centroid of M1 (A), M3 (B) and M5 (C)
# about the bias replica (M)
ORDER = "ABCAMACBA"
widths = {"A": PIECE, "B": 4 * SLOT + 3 * PAIR_GAP, "C": 4 * SLOT + 3 * PAIR_GAP,
          "M": 4 * PITCH + STRIP}
columns = []
x = 0
for index, kind in enumerate(ORDER):
    columns.append((kind, x))
    after = CENTRE_GAP if "M" in ORDER[index:index + 2] else GAP
    x += widths[kind] + after
right_edge = x - GAP
centre = columns[4][1] + widths["M"] // 2
branch = {"B": "1", "C": "2"}
node = {"1a": "n3a", "1b": "n3b", "2a": "n5a", "2b": "n5b"}
track_y = {name: TRACK_Y + i * TRACK_PITCH for i, name in enumerate(TRACKS)}

# Span of each drain track, over the columns that use it
track_span = {name: (-500, right_edge + 500) for name in TRACKS}
for kind, net in (("A", ["n1"]), ("B", ["n3a", "n3b"]), ("C", ["n5a", "n5b"])):
    starts = [x0 for k, x0 in columns if k == kind]
    for name in net:
        track_span[name] = (min(starts), max(starts) + widths[kind])


def tab(device, x, net):
    # Drop a metal 1 tab from a cascode's gate bar to its track, with via1
    bottom = track_y[net]
    rect(MET1, x - 200, bottom, x + 200, device.y0 - 200)
    cuts(VIA1, x - 75, bottom + 85, x + 75, bottom + TRACK_WIDTH - 85, 150, 170)


def strap(layer, x0, y0, y1, width=STRAP):
    rect(layer, x0, y0, x0 + width, y1)


def riser(x0, net, width=STRAP):
    # Join an input drain band to the cascode sources above, and to its track
    strap(MET3, x0, 1700, CASCODE_Y + 1400, width)
    y = track_y[net]
    cuts(VIA2, x0 + 85, y + 85, x0 + width - 85, y + TRACK_WIDTH - 85, 200, 200)


def cascode(x0, fingers, gate_net, drain_net):
    # Draw a cascode piece with its gate tabs and its drain taken to a bus
    device = Mos(x0, CASCODE_Y, fingers, bars=("bottom",))
    device.band(0, 200, 1400)
    device.band(1, 1700, 2800)
    width = device.x1 - device.x0
    for x in (x0 + width // 4, device.x1 - width // 4):
        tab(device, snap(x), gate_net)

    # Drain on metal 3 to the drain bus, vdd on metal 4 over it
    # A single narrow vdd strap keeps its crossing of the drain bus small
    if drain_net == "drain":
        if fingers == HALF:
            starts = [x0 + 1500, device.x1 - 1500 - STRAP]
        else:
            starts = [snap((x0 + device.x1 - STRAP) // 2)]
        for s in starts:
            strap(MET3, s, CASCODE_Y + 1700, DRAIN_BUS[1])
    else:
        s = snap((device.x0 + device.x1) // 2) - 500
        stack(s, CASCODE_Y + 1700, s + 1000, CASCODE_Y + 2800, MET3, MET4)
        strap(MET4, s, CASCODE_Y + 1700, VDD_BUS[1], 1000)
    return device


def input_piece(x0):
    # Draw a 20-finger input piece, gate contacted at both ends with two licons a finger
    device = Mos(x0, 0, HALF, bars=("bottom", "top"), rows=2)
    device.band(0, *SOURCE_BUS)

    # Close the gate ring and drop it onto the gate bus at three points
    bottom = device.metal_bar("bottom")
    top = device.metal_bar("top")
    rect(MET1, device.x0 - 550, bottom[0], device.x0 - 150, top[1])
    rect(MET1, device.x1 + 150, bottom[0], device.x1 + 550, top[1])
    rect(MET1, device.x0 - 550, bottom[0], device.x1 + 550, bottom[1])
    rect(MET1, device.x0 - 550, top[0], device.x1 + 550, top[1])
    for x in (device.x0 - 550, (device.x0 + device.x1) // 2 - 500, device.x1 - 450):
        stack(x, -1500, x + 1000, -200, MET1, MET3)
    return device


for kind, x0 in columns:
    if kind == "M":
        # Bias replica MB, gate contacted at the top, source on a local tap
        # MB keeps its source on vss, off the src bus. On the bus it would see
        # the 6.2 mV across LS as well as the bus's own 0.7 to 1.5 mV at HG-FP,
        # and the core current would rise by about a tenth, a change of bias
        # rather than of wiring. The bus alone costs 1.7 % of the core current.
        mb = Mos(x0, 0, 4, bars=("top",))
        _, tap_bottom, _, tap_top = mb.tie_down(0)
        ground(mb.x0 + 400, tap_bottom, mb.x1 - 400, tap_top)
        mb.band(1, 1700, 2800)
        # Bias cascode MBC above it
        mbc = Mos(x0, CASCODE_Y, 4, bars=("bottom",))
        mbc.band(0, 200, 1400)
        mbc.band(1, 1700, 2800)
        tab(mbc, x0 + 1025, "vcasc")
        strap(MET3, x0 + 250, 1700, CASCODE_Y + 1400, 1550)
        label(MET3, "mbd", x0 + 1025, 5000)

        # Carry mirror from MBC's drain down to MB's gate on metal 4
        rect(MET1, x0 - 1800, 3200, mb.x1, 3430)
        stack(x0 - 1800, 3200, x0 - 300, 3700, MET1, MET4)
        rect(MET3, x0 - 1800, CASCODE_Y + 1700, x0, CASCODE_Y + 2800)
        stack(x0 - 1800, CASCODE_Y + 1700, x0 - 1000, CASCODE_Y + 2800, MET3, MET4)
        strap(MET4, x0 - 1800, 3200, CASCODE_Y + 2800, 800)
        label(MET4, "mirror", x0 - 1400, 6000)
        continue

    if kind == "A":
        # M1 piece with an M2 piece above, joined by two straps on n1
        piece = input_piece(x0)
        piece.band(1, 1700, 2800)
        cascode(x0, HALF, "vcasc", "drain")
        for s in (x0 + 1500, piece.x1 - 1500 - STRAP):
            riser(s, "n1")
        continue

    # Branch column: one diffusion whose drains are shared out between the
    # branch's halves, ten fingers each, under four steering pieces in the
    # same order. The right-hand columns are mirrored, so that each half and
    # each of its steering pieces sits at plus and minus x about the centre.
    mirrored = x0 > centre
    halves = [branch[kind] + "a", branch[kind] + "b"]
    roles = ["out", "dump"]
    if mirrored:
        halves.reverse()
        roles.reverse()
    piece = input_piece(x0 + (widths[kind] - PIECE) // 2)
    for index, half in enumerate(halves):
        strips = range(1 + QUARTER * index, QUARTER * (index + 1), 2)
        piece.band(1, 1700, 2800, strips=strips)
        pair = []
        for role in roles:
            slot = x0 + (2 * index + len(pair)) * (SLOT + PAIR_GAP)
            pair.append(cascode(slot, QUARTER, f"casc_{role}{half}", "drain" if role == "out" else "vdd"))

        # Join the pair's sources across the gap between its pieces
        for layer in (MET2, MET3):
            rect(layer, pair[0].x1, CASCODE_Y + 200, pair[1].x0, CASCODE_Y + 1400)

        # Rise from the half's drains where they lie under its pair
        low = max(piece.centres[strips[0]] - 130, pair[0].x0)
        high = min(piece.centres[strips[-1]] + 130, pair[1].x1)
        width = min(STRAP, high - low) // 10 * 10
        riser(snap((low + high - width) // 2), node[half], width)

# End dummies
left_dummy = dummy(-2000 - (PITCH + STRIP))
right_dummy = dummy(right_edge + 2000)

# Gate, drain and supply buses, and the tracks between the rows
rect(MET3, -2500, GATE_BUS[0], right_edge + 500, GATE_BUS[1])
rect(MET3, -500, DRAIN_BUS[0], right_edge + 500, DRAIN_BUS[1])
rect(MET4, -500, VDD_BUS[0], right_edge + 500, VDD_BUS[1])
for name, y in track_y.items():
    start, end = track_span[name]
    rect(MET2, start, y, end, y + TRACK_WIDTH)
    label(MET2, name, start + 250, y + TRACK_WIDTH // 2)
label(MET3, "gate", centre, (GATE_BUS[0] + GATE_BUS[1]) // 2)
label(MET3, "drain", centre, (DRAIN_BUS[0] + DRAIN_BUS[1]) // 2)
label(MET4, "vdd", centre, (VDD_BUS[0] + VDD_BUS[1]) // 2)

# Source bus on metals 2, 3 and 4, fed at the array centre
# LS lands on the metal 4 at the centre, so that every input piece and its
# mirror image see the same drop along the bus.
rect(MET2, SWITCH_X, SOURCE_BUS[0], right_edge, SOURCE_BUS[1])
rect(MET3, CX_X + 7140, SOURCE_BUS[0], right_edge, SOURCE_BUS[1])
stack(-3500, SOURCE_BUS[0], right_edge, SOURCE_BUS[1], MET3, MET4)
label(MET4, "src", centre, (SOURCE_BUS[0] + SOURCE_BUS[1]) // 2)

# CX and the compensation capacitors beside the array, top plates on the gate
mim(CX_X, -2500, 7000)
mim(COMP_X, -2500, COMP_SIZE)
mim(COMP_X, COMP2_Y, COMP_SIZE)
rect(MET4, COMP_X + COMP_SIZE, -1500, CX_X, -500)
rect(MET4, COMP_X + COMP_SIZE, COMP2_Y, CX_X, COMP2_Y + 1000)
rect(MET4, CX_X + 7000, GATE_BUS[0], -1500, GATE_BUS[1])
cuts(VIA3, -2410, GATE_BUS[0] + 90, -1590, GATE_BUS[1] - 90, 200, 200)

# Compensation switches: source strips on src, drain strips on the capacitors
switch1 = Mos(SWITCH_X, -3600, 4, 5000, bars=("bottom",))
switch1.band(1, 200, 2300)
switch1.band(0, 2600, 4800, upper=False)
rect(MET3, SWITCH_X, -3400, COMP_X - 140, -1300)
switch2 = Mos(SWITCH_X, 2200, 4, 5000, bars=("top",))
switch2.band(0, 200, 2300, upper=False)
switch2.band(1, 2600, 4800)
rect(MET3, SWITCH_X, 4800, COMP_X - 140, 7000)
rect(MET2, SWITCH_X, 1200, switch1.x1, 2400)
label(MET1, "comp1", (switch1.x0 + switch1.x1) // 2, sum(switch1.metal_bar("bottom")) // 2)
label(MET1, "comp2", (switch2.x0 + switch2.x1) // 2, sum(switch2.metal_bar("top")) // 2)
label(MET3, "cc1", -17000, -2000)
label(MET3, "cc2", -17000, 6000)

# Substrate guard ring on vss
x0, y0, x1, y1 = SWITCH_X - 1500, RING_BOTTOM, right_dummy.x1 + 1500, VDD_BUS[1] + 1000
guard_ring(x0, y0, x1, y1)
label(MET1, "vss", x0 + 250, (y0 + y1) // 2)

write("build/gds/lna_core.gds")
