# LNA mode driver layout
from primitives import (LI, MCON, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, VIA1, VIA2, Mos, begin,
                        cuts, guard_ring, label, mim, rect, stack, tap, well_tap, write)

# Lengths are integers in nm, each a multiple of 5
# Every strip, riser and metal 2 column sits on a lane of this pitch
LANE = 440
P_Y = 7000
TRACK_Y = 2800
TRACK_PITCH = 640
TRACK_WIDTH = 330
VSS_RAIL = (-800, -300)
VCASC_RAIL = (P_Y + 2300, P_Y + 2800)
MIM_SIZE = 15600
MIM_GAP = 840
MIM_TOP = -1500
MARGIN = 500

# Metal 3 tracks of the channel between the rows
# Nets on one track have spans that do not overlap.
TRACK = {"fn": 0, "steer": 0, "out_act": 0, "dump_b": 0,
         "st": 1, "out_b": 1, "dump_act": 1,
         "fn_b": 2, "en": 2,
         "steer_b": 3,
         "comp": 4,
         "voff": 5}
LEFT_PORTS = ["fn", "st"]
RIGHT_PORTS = ["en", "comp", "voff"]

begin("lna_drive")
stops = {net: [] for net in TRACK}


def lane_x(lane):
    return lane * LANE


def track_centre(net):
    return TRACK_Y + TRACK[net] * TRACK_PITCH + TRACK_WIDTH // 2


def nfet(lane, width, length=150):
    return Mos(lane_x(lane) - 145, 0, 1, width, bars=("top",), length=length)


def pfet(lane, fingers=1):
    return Mos(lane_x(lane) - 145, P_Y, fingers, 2000, bars=("bottom",), kind="p")


def n_bar(device):
    return device.metal_bar("top")[0]


def p_bar(device):
    return device.metal_bar("bottom")[1]


def to_vss(device, strip):
    # Run a source strip down to the substrate rail on li
    x = device.centres[strip]
    rect(LI, x - 85, VSS_RAIL[0], x + 85, device.li_bottom)


def to_vcasc(device, strip):
    # Run a source strip up to the well tap rail on li
    x = device.centres[strip]
    rect(LI, x - 85, device.li_top, x + 85, VCASC_RAIL[1])


def strip_metal(device, strip, via=True):
    # Cover a strip with metal 1, and via1 for a metal 2 column
    x = device.centres[strip]
    cuts(MCON, x - 85, device.y0 + 60, x + 85, device.y1 - 60, 170, 190)
    rect(MET1, x - 130, device.y0, x + 130, device.y1)
    if via:
        cuts(VIA1, x - 75, device.y0 + 85, x + 75, device.y1 - 85, 150, 170)


def connect(lane, net):
    # Drop via2 from a lane's metal 2 onto the net's track
    stops[net].append(lane)
    x, y = lane_x(lane), track_centre(net)
    rect(VIA2, x - 100, y - 100, x + 100, y + 100)


def column(lane, bottom, top, net=None):
    rect(MET2, lane_x(lane) - 140, bottom, lane_x(lane) + 140, top)
    if net:
        connect(lane, net)


def riser(lane, low, high, net):
    # Take a gate up or down a lane on metal 1, then via1, a metal 2 pad and via2 onto its track
    x, y = lane_x(lane), track_centre(net)
    rect(MET1, x - 130, min(low, y - 185), x + 130, max(high, y + 185))
    rect(VIA1, x - 75, y - 75, x + 75, y + 75)
    rect(MET2, x - 140, y - 185, x + 140, y + 185)
    connect(lane, net)


def inverter(lane, width, source, output):
    # Stack the nfet under its pfet, input riser on the source lane, output column on the drain lane
    n, p = nfet(lane, width), pfet(lane)
    to_vss(n, 0)
    to_vcasc(p, 0)
    strip_metal(n, 1)
    strip_metal(p, 1)
    riser(lane, n_bar(n), p_bar(p), source)
    column(lane + 1, n.y0, p.y1, output)


def nand(lane, first, second, output):
    # Series nfets joined on li across their gap, parallel pfets joined on metal 1
    # first drives the device next to the output, second the one on vss
    top, bottom = nfet(lane, 2000), nfet(lane + 3, 2000)
    left, right = pfet(lane), pfet(lane + 3)
    rect(LI, lane_x(lane + 1) - 85, 600, lane_x(lane + 3) + 85, 1400)
    to_vss(bottom, 1)
    to_vcasc(left, 1)
    to_vcasc(right, 0)
    strip_metal(top, 0)
    strip_metal(left, 0)
    strip_metal(right, 1, via=False)
    rect(MET1, lane_x(lane) - 130, P_Y + 800, lane_x(lane + 4) + 130, P_Y + 1200)
    riser(lane + 1, n_bar(top), p_bar(left), first)
    riser(lane + 3, n_bar(bottom), p_bar(right), second)
    column(lane, top.y0, left.y1, output)


# The nfets sit in one row on the substrate rail and the pfets above them in
# one n-well under the vcasc rail, with the metal 3 tracks between. The two
# MIMs share one vss plate below the rows rather than lying over them, since
# rule capm.10 of the kit's older KLayout deck flags diffusion, poly, li or
# metal 1 under capm.

# Fine-pin pull-down at the left end, its gate taken straight up to the vcasc rail
pull = nfet(0, 420, length=8000)
to_vss(pull, 1)
rect(LI, -85, pull.li_bottom - 100, 85, pull.li_top)
strip_metal(pull, 0)
column(0, pull.y0, track_centre("fn") + 185, "fn")
rect(MET1, lane_x(9) - 130, n_bar(pull), lane_x(9) + 130, VCASC_RAIL[1])

# Fine bit and steering decode
inverter(21, 1000, "fn", "fn_b")
nand(24, "st", "fn_b", "steer_b")
inverter(30, 1000, "steer_b", "steer")

# Output decode and its active-high copy
nand(33, "en", "steer", "out_b")
inverter(39, 1000, "out_b", "out_act")

# Cascode gate pull-downs in the row, with the 4 um pull-ups above them as two 2 um fingers
out_dis, out_off = nfet(42, 2000), nfet(45, 2000)
dump_off, dump_dis = nfet(48, 2000), nfet(51, 2000)
to_vss(out_dis, 0)
to_vss(dump_dis, 1)
out_p, dump_p = pfet(43, 2), pfet(49, 2)
for device in (out_p, dump_p):
    to_vcasc(device, 0)
    to_vcasc(device, 2)
    strip_metal(device, 1)

# Join the facing strips of each pair on li and take them up at the lane between
for lane, highest in ((44, MET4), (47, MET2), (50, MET4)):
    rect(LI, lane_x(lane - 1) - 85, 200, lane_x(lane + 1) + 85, 1800)
    box = (lane_x(lane) - 200, 200, lane_x(lane) + 200, 1800)
    cuts(MCON, box[0] + 60, box[1] + 60, box[2] - 60, box[3] - 60, 170, 190)
    stack(*box, MET1, highest)
column(44, 200, out_p.y1)
column(50, 200, dump_p.y1)
column(47, 200, track_centre("voff") + 185, "voff")
riser(42, n_bar(out_dis), n_bar(out_dis), "comp")
riser(46, n_bar(out_off), n_bar(out_off), "dump_act")
riser(48, n_bar(dump_off), n_bar(dump_off), "out_act")
riser(52, n_bar(dump_dis), n_bar(dump_dis), "comp")
riser(43, p_bar(out_p), p_bar(out_p), "out_b")
riser(51, p_bar(dump_p), p_bar(dump_p), "dump_b")

# Dump decode, its active-high copy, and the compensation switch driver
inverter(54, 1000, "dump_b", "dump_act")
nand(57, "en", "steer_b", "dump_b")
inverter(63, 1000, "en", "comp")

# Draw one implant over each row, because the devices' own implants would
# lie closer than the 0.38 um implant spacing
logic_left, logic_right = lane_x(0) - 145, lane_x(64) + 145
well_left = lane_x(21) - 145
rect(NSDM, logic_left - 125, -125, logic_right + 125, 2125)
rect(PSDM, well_left - 125, P_Y - 125, logic_right + 125, P_Y + 2125)

# Capacitors centred under the logic, one vss plate for both
mim_x = (logic_left + logic_right) // 2 - MIM_SIZE - MIM_GAP // 2
mim_y = MIM_TOP - MIM_SIZE
dump_x = mim_x + MIM_SIZE + MIM_GAP
mim(mim_x, mim_y, MIM_SIZE)
mim(dump_x, mim_y, MIM_SIZE)
rect(MET3, mim_x + MIM_SIZE, mim_y - 140, dump_x, MIM_TOP + 140)

# Guard ring round the whole block
x0, x1 = mim_x - MARGIN - 500, dump_x + MIM_SIZE + MARGIN + 500
y0, y1 = mim_y - MARGIN - 500, VCASC_RAIL[1] + 1300 + 500
guard_ring(x0, y0, x1, y1)

# Substrate rail across the ring, under the nfets
tap(x0 + 500, VSS_RAIL[0], x1 - 500, VSS_RAIL[1])
cuts(MCON, x0 + 700, VSS_RAIL[0] + 60, x1 - 700, VSS_RAIL[1] - 60, 170, 190)
rect(MET1, x0 + 500, VSS_RAIL[0], x1 - 500, VSS_RAIL[1])

# Tie the plate to the ring's lower side
rect(MET3, mim_x - 140, y0, dump_x + MIM_SIZE + 140, mim_y)
stack(mim_x, y0, dump_x + MIM_SIZE, y0 + 500, MET1, MET3)

# Draw the n-well and the vcasc rail over the pfets, the rail's metal 1
# running on to the port at the left edge
well_right = logic_right
rect(NWELL, well_left - 400, P_Y - 600, well_right + 400, VCASC_RAIL[1] + 300)
well_tap(well_left, VCASC_RAIL[0], well_right, VCASC_RAIL[1])
cuts(MCON, well_left, VCASC_RAIL[0] + 60, well_right, VCASC_RAIL[1] - 60, 170, 190)
rect(MET1, x0 + 800, VCASC_RAIL[0], well_right, VCASC_RAIL[1])
stack(x0 + 800, VCASC_RAIL[0], x0 + 1400, VCASC_RAIL[1], MET1, MET3)
rect(MET3, x0, VCASC_RAIL[0], x0 + 1400, VCASC_RAIL[1])

# Top plates to their pull-up and pull-down columns on metal 4
# The output column lies over the dump capacitor, so its strap turns left above the plates.
rect(MET4, mim_x + MIM_SIZE - 1600, MIM_TOP - 500, mim_x + MIM_SIZE, 1800)
rect(MET4, mim_x + MIM_SIZE - 1600, 200, lane_x(44) + 200, 1800)
rect(MET4, lane_x(50) - 800, MIM_TOP - 500, lane_x(50) + 800, 1800)

# Draw the tracks, running those of the ports out to the ring's edge
for net, lanes in stops.items():
    low, high = lane_x(min(lanes)) - 165, lane_x(max(lanes)) + 165
    if net in LEFT_PORTS:
        low = x0
    if net in RIGHT_PORTS:
        high = x1
    bottom = TRACK_Y + TRACK[net] * TRACK_PITCH
    rect(MET3, low, bottom, high, bottom + TRACK_WIDTH)
    if net in LEFT_PORTS:
        label(MET3, net, x0 + 250, bottom + TRACK_WIDTH // 2)
    if net in RIGHT_PORTS:
        label(MET3, net, x1 - 250, bottom + TRACK_WIDTH // 2)

# Label the remaining ports
label(MET3, "vcasc", x0 + 250, sum(VCASC_RAIL) // 2)
label(MET3, "vss", (mim_x + dump_x + MIM_SIZE) // 2, y0 + 250)
label(MET4, "casc_out", mim_x + MIM_SIZE // 2, mim_y + MIM_SIZE // 2)
label(MET4, "casc_dump", dump_x + MIM_SIZE // 2, mim_y + MIM_SIZE // 2)

write("build/gds/lna_drive.gds")
