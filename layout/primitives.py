# Layout primitives shared by the block scripts
import sys
from pathlib import Path

import gdstk

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
RPM = (86, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
METALS = [MET1, MET2, MET3, MET4]

# Lengths are integers in nm, each a multiple of 5
GATE = 150
STRIP = 290
FINGER = 3000

# the cell that every primitive draws into, set by begin()
cell = None


def begin(name):
    global cell
    cell = gdstk.Cell(name)
    return cell


def rect(layer, x0, y0, x1, y1):
    for value in (x0, y0, x1, y1):
        if value % 5:
            raise ValueError(f"vertex off the 5 nm grid: {value} nm")
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                             layer=layer[0], datatype=layer[1]))


def label(layer, text, x, y):
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=5))


def snap(value):
    return value // 5 * 5


def cuts(layer, x0, y0, x1, y1, size, space):
    # Centre an array of square cuts in the box, offsets rounded down to the grid
    pitch = size + space
    columns = (x1 - x0 + space) // pitch
    rows = (y1 - y0 + space) // pitch
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for a cut on layer {layer} in {x0} {y0} {x1} {y1}")
    left = x0 + (x1 - x0 - columns * pitch + space) // 10 * 5
    bottom = y0 + (y1 - y0 - rows * pitch + space) // 10 * 5
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(layer, x, y, x + size, y + size)
    return left, bottom, left + columns * pitch - space, bottom + rows * pitch - space


def stack(x0, y0, x1, y1, lowest, highest):
    # Join metal levels lowest to highest over one box
    vias = {MET1: (VIA1, 150, 170, 85), MET2: (VIA2, 200, 200, 85), MET3: (VIA3, 200, 200, 90)}
    first, last = METALS.index(lowest), METALS.index(highest)
    for metal in METALS[first:last + 1]:
        rect(metal, x0, y0, x1, y1)
    for metal in METALS[first:last]:
        via, size, space, margin = vias[metal]
        cuts(via, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)


def contact(x0, y0, x1, y1):
    # Join local interconnect to metal 1 over one box
    rect(LI, x0, y0, x1, y1)
    cuts(MCON, x0 + 60, y0 + 60, x1 - 60, y1 - 60, 170, 190)
    rect(MET1, x0, y0, x1, y1)


def tap(x0, y0, x1, y1):
    # Substrate tap, p+ in the p substrate
    rect(TAP, x0, y0, x1, y1)
    rect(PSDM, x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    cuts(LICON, x0 + 120, y0 + 120, x1 - 120, y1 - 120, 170, 170)
    rect(LI, x0, y0, x1, y1)


def well_tap(x0, y0, x1, y1):
    # N-well tap, n+ in the well; the well must enclose it by 180 nm
    rect(TAP, x0, y0, x1, y1)
    rect(NSDM, x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    cuts(LICON, x0 + 120, y0 + 120, x1 - 120, y1 - 120, 170, 170)
    rect(LI, x0, y0, x1, y1)


def mim(x0, y0, size):
    # Draw a MIM: capm on its metal 3 bottom plate, metal 4 on top through via3
    rect(CAPM, x0, y0, x0 + size, y0 + size)
    rect(MET3, x0 - 140, y0 - 140, x0 + size + 140, y0 + size + 140)
    cuts(VIA3, x0 + 140, y0 + 140, x0 + size - 140, y0 + size - 140, 200, 200)
    rect(MET4, x0, y0, x0 + size, y0 + size)


def guard_ring(x0, y0, x1, y1, width=500):
    # Substrate guard ring, li and metal 1 over a tap all round
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]
    for index, box in enumerate(sides):
        # Keep the cuts of the upright sides clear of those of the rows
        inset = 80 if index < 2 else 300
        rect(TAP, *box)
        rect(PSDM, box[0] - 125, box[1] - 125, box[2] + 125, box[3] + 125)
        cuts(LICON, box[0] + 120, box[1] + max(120, inset), box[2] - 120, box[3] - max(120, inset), 170, 170)
        rect(LI, *box)
        cuts(MCON, box[0] + 80, box[1] + inset, box[2] - 80, box[3] - inset, 170, 190)
        rect(MET1, *box)


class Mos:
    """A MOS of vertical fingers; strip 0 and every even strip is the source.

    kind "n" is an nfet_01v8 in the substrate, kind "p" a pfet_01v8, whose
    n-well the block draws round it with its well tap.
    """

    def __init__(self, x0, y0, fingers, width=FINGER, bars=(), rows=1, length=GATE, kind="n"):
        if length % 10:
            raise ValueError(f"gate length {length} nm is no multiple of 10 nm")
        self.x0, self.y0 = x0, y0
        self.pitch = length + STRIP
        self.x1 = x0 + fingers * self.pitch + STRIP
        self.y1 = y0 + width
        self.fingers = fingers
        self.length = length
        self.kind = kind
        self.centres = [x0 + i * self.pitch + STRIP // 2 for i in range(fingers + 1)]
        self.gates = [x0 + STRIP + i * self.pitch + length // 2 for i in range(fingers)]

        # Gate bars carry rows of licons stacked away from the diffusion
        # A poly contact keeps 235 nm from p+ diffusion, so a pfet's rows sit 20 nm further out.
        self.shift = 0 if kind == "n" else 20
        self.contact_far = 400 + 340 * (rows - 1) + self.shift
        self.li_far = 230 + 170 * rows + 190 * (rows - 1) + self.shift
        self.rows = rows

        # Draw diffusion, implant and poly fingers
        rect(DIFF, x0, y0, self.x1, self.y1)
        rect(NSDM if kind == "n" else PSDM, x0 - 125, y0 - 125, self.x1 + 125, self.y1 + 125)
        bottom = y0 - self.contact_far - 80 if "bottom" in bars else y0 - 130
        top = self.y1 + self.contact_far + 80 if "top" in bars else self.y1 + 130
        for x in self.gates:
            rect(POLY, x - length // 2, bottom, x + length // 2, top)

        # Contact every strip on local interconnect
        for x in self.centres:
            _, self.li_bottom, _, self.li_top = cuts(LICON, x - 85, y0 + 60, x + 85, self.y1 - 60, 170, 170)
            self.li_bottom -= 80
            self.li_top += 80
            rect(LI, x - 85, self.li_bottom, x + 85, self.li_top)

        for side in bars:
            self.gate_bar(side)

    def beyond(self, side, near, far):
        """The y span from near to far beyond the diffusion edge on one side."""
        if side == "bottom":
            return self.y0 - far, self.y0 - near
        return self.y1 + near, self.y1 + far

    def metal_bar(self, side):
        """The y span of the metal 1 over a gate bar."""
        return self.beyond(side, 200, self.li_far + 30)

    def gate_bar(self, side):
        # Contact the gates on a poly bar 130 nm off the diffusion
        first, last = self.gates[0] - 85, self.gates[-1] + 85
        rect(POLY, self.x0, self.beyond(side, 130, self.contact_far + 80)[0],
             self.x1, self.beyond(side, 130, self.contact_far + 80)[1])
        rect(NPC, first - 100, self.beyond(side, 130, self.contact_far + 100)[0],
             last + 100, self.beyond(side, 130, self.contact_far + 100)[1])
        for row in range(self.rows):
            low, high = self.beyond(side, 230 + 340 * row + self.shift, 400 + 340 * row + self.shift)
            for x in self.gates:
                rect(LICON, x - 85, low, x + 85, high)
        low, high = self.beyond(side, 230 + self.shift, self.li_far)
        rect(LI, first - 80, low, last + 80, high)
        cuts(MCON, first - 80, low, last + 80, high, 170, 190)
        rect(MET1, first - 140, self.metal_bar(side)[0], last + 140, self.metal_bar(side)[1])

    def band(self, parity, low, high, upper=True, strips=None):
        """Strap the strips of one parity on metal 2, and metal 3 if upper, from low to high.

        strips limits the band to those strips, for a drain shared out between two nets.
        """
        # Metal 1 covers a strip only inside its own band, which keeps it
        # clear of the other band and of its neighbours over most of the finger
        bottom, top = self.y0 + low, self.y0 + high
        if strips is None:
            strips = range(parity, len(self.centres), 2)
            left, right = self.x0, self.x1
        else:
            left, right = self.centres[strips[0]] - 130, self.centres[strips[-1]] + 130
        for i in strips:
            x = self.centres[i]
            cuts(MCON, x - 85, max(bottom, self.li_bottom) + 60, x + 85,
                 min(top, self.li_top) - 60, 170, 190)
            rect(MET1, x - 130, bottom, x + 130, top)
            cuts(VIA1, x - 75, bottom + 85, x + 75, top - 85, 150, 170)
        rect(MET2, left, bottom, right, top)
        if upper:
            for i in range(strips[0] + 1, strips[-1]):
                if i % 2 != parity:
                    x = self.centres[i]
                    cuts(VIA2, x - 100, bottom + 85, x + 100, top - 85, 200, 200)
            rect(MET3, left, bottom, right, top)
        return bottom, top

    def tie_down(self, parity):
        """Tie the strips of one parity to a tap under the device; returns the tap's box."""
        for i, x in enumerate(self.centres):
            if i % 2 == parity:
                rect(LI, x - 85, self.y0 - 900, x + 85, self.li_bottom)
        box = (self.x0, self.y0 - 900, self.x1, self.y0 - 400)
        (tap if self.kind == "n" else well_tap)(*box)
        return box


class Resistor:
    """A res_high_po of width w and body length l, upright, its poly's lower left at x0, y0.

    The body is the poly.res marker between the two heads. Each head holds
    0.19 by 2 um licon slots under li and metal 1, whose boxes are bottom and top.
    """

    HEAD = 2080
    SLOT = 190
    SLOT_LENGTH = 2000
    SLOT_SPACE = 520

    def __init__(self, x0, y0, width, length):
        self.x0, self.y0 = x0, y0
        self.x1 = x0 + width
        self.y1 = y0 + length + 2 * self.HEAD
        body = (y0 + self.HEAD, self.y1 - self.HEAD)

        # Poly, its body marker, and the implants and blocks round it
        rect(POLY, x0, y0, self.x1, self.y1)
        rect(POLYRES, x0, body[0], self.x1, body[1])
        margin = max(200, snap((1270 - width + 9) // 2 + 4))
        rect(RPM, x0 - margin, y0 - 200, self.x1 + margin, self.y1 + 200)
        rect(PSDM, x0 - margin, y0 - 200, self.x1 + margin, self.y1 + 200)
        rect(NPC, x0 - 95, y0 - 95, self.x1 + 95, self.y1 + 95)

        # Slots in each head, on li and metal 1
        pitch = self.SLOT + self.SLOT_SPACE
        columns = (width - 160 + self.SLOT_SPACE) // pitch
        left = x0 + snap((width - columns * pitch + self.SLOT_SPACE) // 2)
        self.bottom = (x0, y0, self.x1, body[0] + 80)
        self.top = (x0, body[1] - 80, self.x1, self.y1)
        for low in (body[0] - self.SLOT_LENGTH, body[1]):
            for column in range(columns):
                x = left + column * pitch
                rect(LICON, x, low, x + self.SLOT, low + self.SLOT_LENGTH)
        for box in (self.bottom, self.top):
            contact(*box)


def write(default):
    """Write the cell to the path on the command line, or to default, and print its size."""
    out = Path(sys.argv[1] if len(sys.argv) > 1 else default)
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(out)
    corners = [polygon.bounding_box() for polygon in cell.polygons]
    x0 = min(low[0] for low, _ in corners)
    y0 = min(low[1] for low, _ in corners)
    x1 = max(high[0] for _, high in corners)
    y1 = max(high[1] for _, high in corners)
    print(f"{cell.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, written to {out}")
    return out
