import math

from . import LayoutError
from .magic import TAP_WIDTH, Script, grow, resistor_generator, ring, shift, snap, via1

CELL = "opamp33_comp"

MIN_LENGTH = 0.5

# poly past each end of the body, marker past the poly and middle of each contact head past
# the body, as the kit's res_high_po draws them with guard 0
HEAD = 2.08
MARKER = 0.2
HEAD_MIDDLE = 1.0

# met3 of the kit's cap_mim_m3_1 past the mimcap on the left and, over the bottom-plate
# contact column, on the right, and the pitch of its units less their side
CAP_MAX_SIDE = 30.0
CAP_MIN_SIDE = 2.0
CAP_SIDE_GRID = 0.01
PLATE_LEFT = 0.2
PLATE_RIGHT = 1.66
UNIT_PITCH_EXTRA = 1.6
LINK_OVERRUN = 0.6

RING_CLEARANCE = 0.5
RESISTOR_TO_CAP = 1.0
LEAD = 0.6
LEAD_CLEARANCE = 0.1
WIRE = 0.4
PAD = 0.6


class PolyResistor:
    """A straight res_high_po of the kit drawn with guard 0, centred on its origin."""

    def __init__(self, model, w, l):
        w, l = float(w), float(l)
        self.generator = resistor_generator(model, w)
        if l < MIN_LENGTH:
            raise LayoutError(f"the kit draws {model} at least {MIN_LENGTH} um long, not {l:g}")
        self.model, self.w, self.l = model, w, l

    def parameters(self):
        return {"w": self.w, "l": self.l, "nx": 1, "snake": 0, "guard": 0}

    def origin(self):
        return 0.0

    def poly(self):
        half = self.l / 2 + HEAD
        return (-self.w / 2, -half, self.w / 2, half)

    def outline(self):
        return grow(self.poly(), MARKER)

    def head(self, side):
        """Middle of the contact head at the top (+1) or bottom (-1)."""
        return 0.0, side * (self.l / 2 + HEAD_MIDDLE)


class CapColumn:
    """cap_mim_m3_1 units of equal side stacked in one column, centred on the origin.

    The generator joins the top plates with a met4 strip down the middle of the units and the
    bottom plates through the met4 of their contact column on the right. Both strips run
    past the outer plates.
    """

    def __init__(self, model, area):
        # Two units at least, because the generator draws the met4 strip that carries the top
        # plate out only between units.
        count = max(2, math.ceil(area / CAP_MAX_SIDE ** 2))
        side = round(round(math.sqrt(area / count) / CAP_SIDE_GRID) * CAP_SIDE_GRID, 2)
        if side < CAP_MIN_SIDE or abs(count * side ** 2 / area - 1) > 0.005:
            raise LayoutError(f"{model} of {area:g} um2 can't be drawn as equal units "
                              f"of {CAP_MIN_SIDE:g} um to {CAP_MAX_SIDE:g} um a side")
        self.model, self.count, self.side = model, count, side
        self.pitch = side + UNIT_PITCH_EXTRA
        self.half_width = side / 2 + (PLATE_LEFT + PLATE_RIGHT) / 2
        self.half_height = count * self.pitch / 2
        self.middle = -(PLATE_RIGHT - PLATE_LEFT) / 2

    def parameters(self):
        return {"w": self.side, "l": self.side, "nx": 1, "ny": self.count, "guard": 0,
                "tconnect": 1, "bconnect": 1}

    def origin(self):
        return 0.0

    def outline(self):
        return (-self.half_width, -self.half_height, self.half_width, self.half_height)

    def area(self):
        return self.count * self.side ** 2

    def plates(self):
        half = self.side / 2 + PLATE_LEFT
        rows = [(k - (self.count - 1) / 2) * self.pitch for k in range(self.count)]
        return [(-self.half_width, y - half, self.half_width, y + half) for y in rows]


def stack(script, x, y):
    """met1 up to met4 at one point."""
    for metal in ("metal1", "metal2", "metal3", "metal4"):
        script.paint(metal, (x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2))
    for via, size in (("via1", 0.26), ("via2", 0.28), ("via3", 0.32)):
        script.paint(via, (x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def draw(design, gds_path):
    comp = design["comp"]
    capacitor, resistor = comp["capacitor"], comp["resistor"]
    script = Script(CELL)

    # capacitor column at the origin
    area = float(capacitor["w"]) * float(capacitor["l"])
    column = CapColumn(capacitor["model"], area)
    script.device(capacitor["model"], "CC", 0.0, 0.0, column)
    top = column.half_height

    # RZ left of the column, its upper head level with the top-plate lead
    rz = PolyResistor(resistor["model"], resistor["w"], resistor["l"])
    clearance = rz.w / 2 + RING_CLEARANCE + TAP_WIDTH + RESISTOR_TO_CAP
    x = snap(-column.half_width - clearance)
    lead_y = top + LEAD_CLEARANCE + LEAD / 2
    y = snap(lead_y - rz.head(1)[1])
    script.device(rz.generator, "RZ", x, y, rz)

    # The lead to RZ starts on the end of the generator's met4 strip beyond the last plate, to
    # keep every wire of the cell off the bottom plate.
    middle = column.middle
    script.paint("metal4", (middle - LEAD / 2, top - LINK_OVERRUN + LEAD_CLEARANCE,
                            middle + LEAD / 2, lead_y + LEAD / 2))
    script.paint("metal4", (x - LEAD / 2, lead_y - LEAD / 2, middle + LEAD / 2, lead_y + LEAD / 2))
    stack(script, x, lead_y)

    # substrate ring round RZ
    inner = grow(shift(rz.poly(), x, y), RING_CLEARANCE)
    outer = ring(script, inner, "ptap")
    script.port("VSS", "metal1", (outer[0] + 0.04, outer[1] + 0.04, outer[2] - 0.04,
                                  outer[1] + TAP_WIDTH - 0.04))

    # OUT1 out over the ring on met2
    _, bottom = rz.head(-1)
    via1(script, x, y + bottom)
    script.paint("metal2", (outer[0], y + bottom - WIRE / 2, x + 0.16, y + bottom + WIRE / 2))
    script.port("OUT1", "metal2", (outer[0], y + bottom - WIRE / 2, outer[0] + TAP_WIDTH,
                                   y + bottom + WIRE / 2))

    # OUT on the bottom plate, at the contact column
    plate = column.plates()[-1]
    middle_y = (plate[1] + plate[3]) / 2
    script.port("OUT", "metal3", (plate[2] - 0.5, middle_y - 0.25, plate[2], middle_y + 0.25))

    script.origin_at_lower_left()
    return script.text(gds_path), []
