# LNA bias generator layout
from primitives import (MET1, MET2, MET3, MET4, NWELL, VIA1, VIA3, Mos, Resistor, begin, cuts,
                        guard_ring, label, mim, rect, stack, write)

# Lengths are integers in nm, each a multiple of 5
# The three MIMs stand in one row on a common base line, CIN, CF and CVC
# from left to right, and the devices fill the space above the two lower ones.
INPUT_SIZE = 38500
FILTER_SIZE = 31500
HOLD_SIZE = 44000
PLATE_GAP = 1480
INPUT_X = 0
FILTER_X = INPUT_X + INPUT_SIZE + 140 + PLATE_GAP + 140
HOLD_X = FILTER_X + FILTER_SIZE + 140 + PLATE_GAP + 140
RING = (-1640, -1640, HOLD_X + HOLD_SIZE + 1500, 47000)

# Rows above the capacitors
MIRROR_Y = 40100
MQ_Y = 41300
MC_Y = 42000
LINE_Y = 33000
# RX sits low enough that its implant clears the ring's by 0.38 um
RX_Y = 32800
MIRROR_WIRE = (38900, 39400)
PMIR_BAND = (1750, 2950)
VCASC_BAND = (43450, 44650)

# Columns
PMOS_X = 500
MQ_X = 28000
GATE_STACK_X = 39900
RB_X = 41400
RF_X = RB_X + 350 + 480
FILT_STACK_X = 43000
MIRROR_PORT_X = 34000
MC_X = 60500
RXA_X = 63700
RXB_X = RXA_X + 5730 + 480

begin("lna_bias")


def jumper(x0, y0, x1, y1):
    # Drop metal 1 onto a metal 2 band through via1
    rect(MET1, x0, y0, x1, y1)
    rect(MET2, x0, y0, x1, y1)
    cuts(VIA1, x0 + 85, y0 + 85, x1 - 85, y1 - 85, 150, 170)


def to_ring(x0, x1, y0, layer):
    # Run a strap up into the top of the guard ring and drop it onto the ring's metal 1
    top = RING[3]
    rect(layer, x0, y0, x1, top)
    if layer != MET1:
        jumper(x0, top - 500, x1, top)


# Place the capacitors and strap the vss plates of CF and CVC down to the ring
mim(INPUT_X, 0, INPUT_SIZE)
mim(FILTER_X, 0, FILTER_SIZE)
mim(HOLD_X, 0, HOLD_SIZE)
for x in (FILTER_X + 10000, HOLD_X + 15000):
    rect(MET3, x, RING[1], x + 10000, -140)
    stack(x, RING[1], x + 10000, RING[1] + 500, MET1, MET3)
label(MET3, "lg", INPUT_X - 70, INPUT_SIZE // 2)
label(MET4, "gate", INPUT_X + INPUT_SIZE // 2, INPUT_SIZE // 2)
label(MET4, "vcasc", HOLD_X + HOLD_SIZE // 2, HOLD_SIZE // 2)
label(MET3, "vss", HOLD_X + 20000, -800)

# Interleave MP1 and MP2 in one diffusion, drains alternating pmir and vcasc
pmos = Mos(PMOS_X, MIRROR_Y, 32, 5000, bars=("top",), length=500, kind="p")
rect(NWELL, PMOS_X - 400, MIRROR_Y - 1100, pmos.x1 + 400, pmos.y1 + 300)
pmos.tie_down(0)
pmos.band(0, 150, 1350)
pmos.band(1, *PMIR_BAND, upper=False, strips=range(1, 33, 4))
pmos.band(1, VCASC_BAND[0] - MIRROR_Y, VCASC_BAND[1] - MIRROR_Y, strips=range(3, 33, 4))
label(MET3, "vdd", (PMOS_X + pmos.x1) // 2, MIRROR_Y + 750)

# Tie the gates to pmir beyond the right-hand end
bar = pmos.metal_bar("top")
pmir = (MIRROR_Y + PMIR_BAND[0], MIRROR_Y + PMIR_BAND[1])
rect(MET1, pmos.gates[-1], bar[0], pmos.x1 + 730, bar[1])
rect(MET1, pmos.x1 + 330, pmir[0], pmos.x1 + 730, bar[1])
jumper(pmos.x1 + 330, pmir[0], pmos.x1 + 730, pmir[1])

# Draw MQ beside the mirror and strap its sources up to the ring
mq = Mos(MQ_X, MQ_Y, 4, bars=("bottom",))
mq.band(1, pmir[0] - MQ_Y, pmir[1] - MQ_Y, upper=False)
mq.band(0, 2050, 2900, upper=False)
rect(MET2, pmos.centres[29], pmir[0], mq.centres[1], pmir[1])
to_ring(MQ_X + 500, MQ_X + 1500, MQ_Y + 2050, MET2)

# Keep the gate line in the corner between CIN and CF
# The gate net is only CIN's top plate, one short tab and RB's lower head,
# and no other wire crosses it.
stack(GATE_STACK_X, LINE_Y, GATE_STACK_X + 1000, LINE_Y + 1000, MET1, MET4)
rect(MET4, INPUT_SIZE - 500, LINE_Y, GATE_STACK_X + 1000, LINE_Y + 1000)
rb = Resistor(RB_X, LINE_Y, 350, 5000)
rect(MET1, GATE_STACK_X + 1000, LINE_Y, RB_X, LINE_Y + 1000)
rf = Resistor(RF_X, rb.y1 - 2000 - 2 * Resistor.HEAD, 350, 2000)

# Join RF and RB at filt and drop it onto CF's top plate
rect(MET1, rb.x1, rb.top[1], rf.x0, rb.top[3])
rect(MET1, rf.x1, rf.top[1] + 800, FILT_STACK_X, rf.top[1] + 1800)
stack(FILT_STACK_X, rf.top[1] + 800, FILT_STACK_X + 1000, rf.top[1] + 1800, MET1, MET4)
rect(MET4, FILT_STACK_X, FILTER_SIZE - 500, FILT_STACK_X + 1000, rf.top[1] + 1800)

# Run the mirror wire from RF's lower head to MQ's gate, port on metal 3
rect(MET1, rf.x0, rf.bottom[1], rf.x1, MIRROR_WIRE[1])
rect(MET1, MQ_X + 1400, MIRROR_WIRE[0], rf.x1, MIRROR_WIRE[1])
rect(MET1, MQ_X + 1400, MIRROR_WIRE[0], MQ_X + 1800, mq.metal_bar("bottom")[1])
rect(MET1, MIRROR_PORT_X, MIRROR_WIRE[0], MIRROR_PORT_X + 1000, 40900)
stack(MIRROR_PORT_X, 39900, MIRROR_PORT_X + 1000, 40900, MET1, MET3)
label(MET3, "mirror", MIRROR_PORT_X + 500, 40400)

# Carry vcasc on metal 3 from MP2 over MC's drain band to CVC's top plate
mc = Mos(MC_X, MC_Y, 4, bars=("top",))
mc.band(0, 150, 1150, upper=False)
mc.band(1, VCASC_BAND[0] - MC_Y, VCASC_BAND[1] - MC_Y)
rect(MET3, pmos.centres[31], VCASC_BAND[0], HOLD_X - 1520, VCASC_BAND[1])
rect(MET4, HOLD_X - 2520, VCASC_BAND[0], HOLD_X + 500, VCASC_BAND[1])
cuts(VIA3, HOLD_X - 2430, VCASC_BAND[0] + 90, HOLD_X - 1610, VCASC_BAND[1] - 90, 200, 200)

# Tie MC's gate bar to its drain band on the left
bar = mc.metal_bar("top")
rect(MET1, MC_X - 800, bar[0], mc.gates[0], bar[1])
rect(MET1, MC_X - 800, VCASC_BAND[0], MC_X - 400, bar[1])
jumper(MC_X - 800, VCASC_BAND[0], MC_X - 400, VCASC_BAND[1])
rect(MET2, MC_X - 800, VCASC_BAND[0], mc.centres[1], VCASC_BAND[1])

# Place RXA and RXB side by side in one implant, lower heads on voff
rxa = Resistor(RXA_X, RX_Y, 5730, 7700)
rxb = Resistor(RXB_X, RX_Y, 690, 8700)
rect(MET1, rxa.x1, rxa.bottom[1], rxb.x0, rxa.bottom[3])
stack(rxa.x1, RX_Y + 200, rxb.x0, rxa.bottom[3] - 200, MET1, MET3)
label(MET3, "voff", (rxa.x1 + rxb.x0) // 2, RX_Y + 1000)

# Wire vref to RXA and tie RXB's upper head to the ring
rect(MET1, mc.centres[-1], MC_Y + 150, RXA_X, MC_Y + 1150)
to_ring(rxb.x0, rxb.x1, rxb.top[1], MET1)

# Substrate guard ring on vss
guard_ring(*RING)
label(MET1, "vss", RING[0] + 250, (RING[1] + RING[3]) // 2)

write("build/gds/lna_bias.gds")
