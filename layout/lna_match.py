# LNA output match layout
from primitives import (MET1, MET3, MET4, VIA3, Resistor, begin, cuts, guard_ring, label,
                        mim, rect, stack, write)

# Lengths are integers in nm, each a multiple of 5
CS_SIZE = 31500
C1_SIZE = 15800
CP_SIZE = 10000
RD_X = 33040
C1_X = 36000
C1_Y = CS_SIZE - C1_SIZE
RSH_X = 47600
RFOUT_Y = 11500
RING = (-2500, -2500, 55830, 34140)

begin("lna_match")

# CS sits on the left and C1 over CP on the right, with RD upright in the
# channel between them. The drain pin above RD then reaches RD and C1's top
# plate on short metal 4, and RD's lower head is 1.5 um from CS's top plate.

# Draw the capacitors
mim(0, 0, CS_SIZE)
mim(C1_X, C1_Y, C1_SIZE)
mim(C1_X, 0, CP_SIZE)

# Draw RD with both heads raised to metal 4
rd = Resistor(RD_X, C1_Y + C1_SIZE - 4700 - 2 * Resistor.HEAD, 1410, 4700)
stack(*rd.bottom, MET1, MET4)
stack(*rd.top, MET1, MET4)

# Join the lower head to CS's top plate on snub
rect(MET4, CS_SIZE - 500, rd.bottom[1], RD_X, rd.bottom[3])

# Join the upper head to C1's top plate and the drain pin
rect(MET4, rd.x1, rd.top[1], C1_X + 500, rd.top[3])
rect(MET4, RD_X, rd.top[3], rd.x1, RING[3])
label(MET4, "drain", (RD_X + rd.x1) // 2, RING[3] - 250)

# Join C1's bottom plate to CP's top plate in the gap, and run RFOUT out
# The metal 3 stops 1.5 um short of CP's capm, because Magic wants 1.34 um
# between a capm and any metal 3 that is not its own plate.
rect(MET3, C1_X - 140, RFOUT_Y, C1_X + C1_SIZE + 140, C1_Y - 140)
cuts(VIA3, C1_X + 300, RFOUT_Y + 300, C1_X + CP_SIZE - 300, C1_Y - 1100, 200, 200)
rect(MET4, C1_X, CP_SIZE - 1000, C1_X + CP_SIZE, C1_Y - 900)
rect(MET4, C1_X + CP_SIZE, RFOUT_Y + 300, RING[2], C1_Y - 1100)
label(MET4, "rfout", RING[2] - 250, (RFOUT_Y + C1_Y) // 2 - 400)

# Draw RSH beside CP, upper head on the RFOUT metal 3
rsh = Resistor(RSH_X, 0, 5730, 2900)
stack(*rsh.top, MET1, MET3)
rect(MET3, RSH_X, rsh.top[1], rsh.x1, RFOUT_Y + 500)

# Tie RSH's lower head and the bottom plates of CS and CP to the ring
rect(MET1, RSH_X, RING[1], rsh.x1, rsh.bottom[3])
for x0, x1 in ((5000, CS_SIZE - 5000), (C1_X + 500, C1_X + CP_SIZE - 500)):
    rect(MET3, x0, RING[1], x1, 0)
    stack(x0, RING[1], x1, RING[1] + 1500, MET1, MET3)

# Draw the substrate guard ring on vss
guard_ring(*RING)
label(MET1, "vss", RING[0] + 250, CS_SIZE // 2)

write("build/gds/lna_match.gds")
