# LNA supply decoupling layout
from primitives import MET1, MET3, MET4, Resistor, begin, guard_ring, label, mim, rect, stack, write

# Lengths are integers in nm, each a multiple of 5
SIZE = 30000
GAP = 2000
PITCH = SIZE + GAP
COLUMNS = 3
ROWS = 4
WIDTH = COLUMNS * PITCH - GAP
SPLIT = 3000
RIGHT = 2 * WIDTH + SPLIT
TOP = ROWS * PITCH - GAP
RESISTORS = 12
RESISTOR_WIDTH = 5730
RESISTOR_PITCH = 7500
RESISTOR_Y = TOP + 1500
RESISTOR_HEIGHT = 1340 + 2 * Resistor.HEAD
RING = (-2500, -2500, RIGHT + 2500, RESISTOR_Y + RESISTOR_HEIGHT + 2000)

begin("lna_supply")

# The bank sits on the left and the snubber squares on the right, all under
# one metal 4 sheet on vdd. Each group shares one metal 3 sheet, vss for the
# bank and snub for the snubber. The snubber resistors stand in a row above
# their squares, between the snub sheet and a vss bus along the top.

# Draw both groups of squares on their bottom-plate sheets
for left in (0, WIDTH + SPLIT):
    for column in range(COLUMNS):
        for row in range(ROWS):
            mim(left + column * PITCH, row * PITCH, SIZE)
    rect(MET3, left - 140, -140, left + WIDTH + 140, TOP + 140)
rect(MET4, 0, 0, RIGHT, TOP)
label(MET4, "vdd", RIGHT // 2, TOP // 2)

# Draw the snubber resistors, lower heads on snub, upper heads on vss
first = WIDTH + SPLIT + (WIDTH - (RESISTORS - 1) * RESISTOR_PITCH - RESISTOR_WIDTH) // 10 * 5
for index in range(RESISTORS):
    resistor = Resistor(first + index * RESISTOR_PITCH, RESISTOR_Y, RESISTOR_WIDTH, 1340)
    stack(*resistor.bottom, MET1, MET3)
    stack(*resistor.top, MET1, MET3)
    rect(MET3, resistor.x0, TOP, resistor.x1, resistor.bottom[3])

# Run the vss bus over the upper heads and join it to the bank's sheet
bus_bottom = resistor.top[1]
rect(MET3, -140, bus_bottom, RIGHT + 140, RING[3])
rect(MET3, -140, TOP, WIDTH + 140, bus_bottom)

# Tie the vss sheet and bus to the ring along three sides
stack(-140, RING[3] - 1500, RIGHT + 140, RING[3], MET1, MET3)
stack(RING[0], 0, RING[0] + 1500, RING[3], MET1, MET3)
rect(MET3, RING[0], 0, 0, TOP)
stack(0, RING[1], WIDTH, RING[1] + 1500, MET1, MET3)
rect(MET3, 0, RING[1], WIDTH, 0)

# Draw the substrate guard ring on vss
guard_ring(*RING)
label(MET1, "vss", RING[0] + 250, TOP // 2)

write("build/gds/lna_supply.gds")
