from .errors import LayoutError

GRID = 0.005

# tap strips and rings: tap 0.41 um wide, licon and mcon rows 0.17 um wide down the middle,
# li1 and met1 0.33 um wide, which meets every enclosure rule of both contacts
TAP_WIDTH = 0.41

# Magic widens an HVI band narrower than 0.84 um, and near a thick-oxide device its GDS output
# then reports that parent and child disagree on HVI; a 0.55 um tap gives a 0.92 um band
MV_TAP_WIDTH = 0.55

CONTACT = 0.17

# isolated p-wells: the n-well keeps this far from a thin and a thick p-tap ring, a strip of it
# parts two p-wells, a ring of it closes the deep n-well, whose edge lies this far inside it
PTAP_TO_NWELL = 0.3
MV_TO_NWELL = 1.0
NWELL_STRIP = 1.0
NWELL_RING = 1.6
NWELL_OUTSIDE_DNWELL = 0.5

# width of a signal track on li1 to met2 unless a cell asks for another
TRACK_WIDTH = 0.4

# the widths at which the kit's res_high_po and res_xhigh_po generators exist
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

# gencell finger geometry shared by the kit's nfets and pfets: contacted strip pitch is l plus
# this, and the diffusion ends this far beyond the outer strips
STRIP_PITCH_EXTRA = 0.29
STRIP_TO_DIFF_EDGE = 0.145
CONTACT_INSET = 0.12
METAL_INSET = 0.04

# gencell gate-contact geometry: poly beyond the diffusion on a contacted and a bare side, the
# pfets' extra reach, and the origin's offset from the diffusion with one side contacted
POLY_OVER_CONTACTED = 0.44
POLY_OVER_BARE = 0.13
PFET_CONTACT_REACH = 0.045
NFET_ORIGIN_OFFSET = 0.155
PFET_ORIGIN_OFFSET = 0.18

# magic::gencell puts the lower-left corner of a new use's bounding box at the edit box, which
# only `box values` sets under -dnull (`box position` wants the box tool). That corner moves
# with the gate contacts, so each device is deleted and placed again with getcell, which puts
# the device's own origin at (x, y).
PROLOGUE = """\
proc place_device {generator name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent $x $y
    identify $name
    select clear
}
"""

TAPS = {
    "ptap": ("psubdiff", "psubdiffcont"),
    "ntap": ("nsubdiff", "nsubdiffcont"),
    "mvptap": ("mvpsubdiff", "mvpsubdiffcont"),
    "mvntap": ("mvnsubdiff", "mvnsubdiffcont"),
}


def snap(value):
    return round(value / GRID) * GRID


def rect(x0, y0, x1, y1):
    return (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def horizontal(x0, x1, y, width=TRACK_WIDTH):
    return rect(x0, y - width / 2, x1, y + width / 2)


def vertical(x, y0, y1, width=TRACK_WIDTH):
    return rect(x - width / 2, y0, x + width / 2, y1)


def resistor_generator(model, w):
    if w not in RESISTOR_WIDTHS:
        widths = ", ".join(map(str, RESISTOR_WIDTHS))
        raise LayoutError(f"the kit draws {model} only {widths} um wide, not {w:g}")
    return f"{model}_{w:.2f}".replace(".", "p")


def microns(value):
    return f"{snap(value):.3f}um"


def grow(rect, dx, dy=None):
    dy = dx if dy is None else dy
    x0, y0, x1, y1 = rect
    return (x0 - dx, y0 - dy, x1 + dx, y1 + dy)


def shift(rect, dx, dy):
    x0, y0, x1, y1 = rect
    return (x0 + dx, y0 + dy, x1 + dx, y1 + dy)


def bounds(rects):
    rects = list(rects)
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


def centred(x, y, width, height):
    return (x - width / 2, y - height / 2, x + width / 2, y + height / 2)


class Mos:
    """A MOS gencell of the kit drawn with guard 0, its diffusion centred on (x, y).

    Source and drain strips sit at `strips`, a gate between each pair of strips, and the gate
    contacts lie beyond the diffusion on the sides asked for (top, bottom). The kit's pfets put
    their gate contacts 0.045 um further out than its nfets, and move the generator's origin
    0.18 um from the centre of the diffusion instead of 0.155 um when one side is contacted.
    `strip_nets` and `gate_net` are the nets that a cell's own wiring gives the device.
    """

    def __init__(self, model, w, l, nf, x=0.0, y=0.0, top=True, bottom=True, name=None,
                 strip_nets=None, gate_net=None):
        self.model, self.name = model, name
        self.w, self.l, self.nf = float(w), float(l), int(nf)
        self.x, self.y = snap(x), snap(y)
        self.top, self.bottom = top, bottom
        self.strip_nets, self.gate_net = strip_nets, gate_net
        self.pfet = "pfet" in model
        self.reach = PFET_CONTACT_REACH if self.pfet else 0.0
        self.pitch = self.l + STRIP_PITCH_EXTRA
        self.strips = [snap(self.x + (i - self.nf / 2) * self.pitch) for i in range(self.nf + 1)]
        self.gates = [snap(self.x + (i + 0.5 - self.nf / 2) * self.pitch) for i in range(self.nf)]
        self.half_width = self.nf * self.pitch / 2 + STRIP_TO_DIFF_EDGE
        self.half_height = self.w / 2
        self.diff_bottom = snap(self.y - self.w / 2)
        self.diff_top = snap(self.y + self.w / 2)

    @staticmethod
    def width(l, nf):
        return nf * (float(l) + STRIP_PITCH_EXTRA) + 2 * STRIP_TO_DIFF_EDGE

    def parameters(self):
        return {"w": self.w, "l": self.l, "nf": self.nf, "guard": 0,
                "topc": int(self.top), "botc": int(self.bottom)}

    def origin(self):
        """Offset of the generator's origin from the centre of the diffusion."""
        offset = PFET_ORIGIN_OFFSET if self.pfet else NFET_ORIGIN_OFFSET
        return offset * (int(self.top) - int(self.bottom))

    def gate(self, finger):
        return (self.strips[finger] + STRIP_TO_DIFF_EDGE, self.strips[finger + 1] - STRIP_TO_DIFF_EDGE)

    def diff(self):
        return (self.x - self.half_width, self.diff_bottom, self.x + self.half_width, self.diff_top)

    def outline(self):
        """Diffusion and poly, which reaches 0.44 um past the diffusion on an nfet's contacted side."""
        top = self.diff_top + (POLY_OVER_CONTACTED + self.reach if self.top else POLY_OVER_BARE)
        bottom = self.diff_bottom - (POLY_OVER_CONTACTED + self.reach if self.bottom else POLY_OVER_BARE)
        return (self.x - self.half_width, bottom, self.x + self.half_width, top)

    def gate_band(self, side, near, far):
        if side > 0:
            return self.diff_top + near + self.reach, self.diff_top + far + self.reach
        return self.diff_bottom - far - self.reach, self.diff_bottom - near - self.reach

    def gate_li(self, side):
        """li1 of the gate contacts on one side (+1 top, -1 bottom), joined over every finger."""
        y0, y1 = self.gate_band(side, 0.19, 0.36)
        return (self.gate(0)[0], y0, self.gate(self.nf - 1)[1], y1)

    def gate_met1(self, side):
        y0, y1 = self.gate_band(side, 0.16, 0.39)
        return (self.gate(0)[0] + 0.02, y0, self.gate(self.nf - 1)[1] - 0.02, y1)

    def pad_li(self, finger, side=1):
        y0, y1 = self.gate_band(side, 0.19, 0.36)
        half = self.l / 2
        return (self.gates[finger] - half, y0, self.gates[finger] + half, y1)

    def pad_met1(self, finger, side=1):
        y0, y1 = self.gate_band(side, 0.16, 0.39)
        half = self.l / 2 - 0.02
        return (self.gates[finger] - half, y0, self.gates[finger] + half, y1)

    def strip_li(self, k):
        x = self.strips[k]
        return (x - 0.085, self.diff_bottom - 0.02, x + 0.085, self.diff_top + 0.02)

    def strip_met1(self, k):
        x = self.strips[k]
        return (x - 0.115, self.diff_bottom, x + 0.115, self.diff_top)

    def strips_on(self, net):
        return [k for k, strip_net in enumerate(self.strip_nets) if strip_net == net]


class Script:
    """Magic Tcl for one cell, kept in the drawing frame until it is written.

    Every coordinate is moved by `offset` on output, so a generator can draw round any origin
    and put the lower-left corner of the cell at (0, 0) at the end.
    """

    def __init__(self, cell):
        self.cell = cell
        self.commands = []
        self.extent = []
        self.offset = (0.0, 0.0)

    def place(self, rect):
        return shift(rect, *self.offset)

    def box(self, rect):
        x0, y0, x1, y1 = self.place(rect)
        return f"box values {microns(x0)} {microns(y0)} {microns(x1)} {microns(y1)}"

    def paint(self, layer, rect):
        self.commands.append(lambda: f"{self.box(rect)}\npaint {layer}")
        self.extent.append(rect)

    def port(self, text, layer, rect, direction=None, use=None):
        """A labelled port, with the class and use that lef write turns into DIRECTION and USE."""
        lines = [f"label {text} c {layer}", "port make"]
        lines += [f"port class {direction}"] if direction else []
        lines += [f"port use {use}"] if use else []
        self.commands.append(lambda: "\n".join([self.box(rect), *lines]))

    def generate(self, generator, name, x, y, parameters):
        arguments = " ".join(f"{key} {value}" for key, value in parameters.items())

        def command():
            px, py = x + self.offset[0], y + self.offset[1]
            return f"place_device {generator} {name} {microns(px)} {microns(py)} {arguments}"

        self.commands.append(command)

    def device(self, generator, name, x, y, shape):
        """A gencell whose outline and origin `shape` gives round its own centre."""
        self.generate(generator, name, x, y + shape.origin(), shape.parameters())
        self.extent.append(shift(shape.outline(), x, y))

    def mos(self, mos):
        self.generate(mos.model, mos.name, mos.x, mos.y + mos.origin(), mos.parameters())
        self.extent.append(mos.outline())

    def origin_at_lower_left(self):
        x0, y0, _, _ = bounds(self.extent)
        self.offset = (-snap(x0), -snap(y0))

    def text(self, gds_path, lef_path=None):
        lines = [PROLOGUE, "drc off", f"file delete -force {self.cell}.mag", f"load {self.cell}"]
        lines += [command() for command in self.commands]
        lines += [f"save {self.cell}", f"gds write {gds_path}"]
        lines += [f"lef write {lef_path}"] if lef_path else []
        lines += ["quit -noprompt"]
        return "\n".join(lines) + "\n"


def tap_strip(script, rect, tap):
    """Tap with licon, li1, mcon and met1 stacked along it, one contact row down the middle."""
    diffusion, contact = TAPS[tap]
    x0, y0, x1, y1 = rect
    if x1 - x0 >= y1 - y0:
        middle = (y0 + y1) / 2
        rows = (x0 + CONTACT_INSET, middle - CONTACT / 2, x1 - CONTACT_INSET, middle + CONTACT / 2)
    else:
        middle = (x0 + x1) / 2
        rows = (middle - CONTACT / 2, y0 + CONTACT_INSET, middle + CONTACT / 2, y1 - CONTACT_INSET)
    metal = grow(rect, -METAL_INSET)
    script.paint(diffusion, rect)
    script.paint(contact, rows)
    script.paint("locali", metal)
    script.paint("viali", rows)
    script.paint("metal1", metal)


def ring_sides(inner, width=TAP_WIDTH):
    x0, y0, x1, y1 = inner
    return {
        "bottom": (x0 - width, y0 - width, x1 + width, y0),
        "top": (x0 - width, y1, x1 + width, y1 + width),
        "left": (x0 - width, y0 - width, x0, y1 + width),
        "right": (x1, y0 - width, x1 + width, y1 + width),
    }


def ring(script, inner, tap, width=TAP_WIDTH):
    """A closed tap ring round `inner`, one tap strip a side."""
    for rect in ring_sides(inner, width).values():
        tap_strip(script, rect, tap)
    return grow(inner, width)


def mcon(script, x, y):
    """li1 to met1 at one point."""
    script.paint("locali", centred(x, y, 0.29, 0.29))
    script.paint("viali", centred(x, y, CONTACT, CONTACT))
    script.paint("metal1", centred(x, y, 0.29, 0.29))


def via1(script, x, y):
    """met1 to met2 at one point."""
    script.paint("metal1", centred(x, y, 0.32, 0.32))
    script.paint("via1", centred(x, y, 0.26, 0.26))
    script.paint("metal2", centred(x, y, 0.32, 0.32))


def via2(script, x, y, metal3=0.4):
    """met2 to met3 at one point."""
    script.paint("metal2", centred(x, y, 0.4, 0.4))
    script.paint("via2", centred(x, y, 0.28, 0.28))
    script.paint("metal3", centred(x, y, metal3, metal3))


def isolation(script, region, strips=()):
    """Deep n-well under region, closed by a ring of n-well round it that carries an n-tap ring;
    strips are n-well bands that part the p-wells inside. Gives the n-well's outline and the
    n-tap ring's outer edge."""
    nwell = grow(region, NWELL_RING)
    for band in ((nwell[0], nwell[1], nwell[2], region[1]), (nwell[0], region[3], nwell[2], nwell[3]),
                 (nwell[0], nwell[1], region[0], nwell[3]), (region[2], nwell[1], nwell[2], nwell[3]),
                 *strips):
        script.paint("nwell", rect(*band))
    script.paint("dnwell", grow(nwell, -NWELL_OUTSIDE_DNWELL))
    return nwell, ring(script, grow(region, (NWELL_RING - TAP_WIDTH) / 2), "ntap")
