GRID = 0.005

# tap strips and rings: tap 0.41 um wide, licon and mcon rows 0.17 um wide down the middle,
# li1 and met1 0.33 um wide, which meets every enclosure rule of both contacts
TAP_WIDTH = 0.41

# Magic widens an HVI band narrower than 0.84 um, and near a thick-oxide device its GDS output
# then reports that parent and child disagree on HVI; a 0.55 um tap gives a 0.92 um band
MV_TAP_WIDTH = 0.55

CONTACT = 0.17

# gencell finger geometry shared by the kit's nfets and pfets: contacted strip pitch is l plus
# this, and the diffusion ends this far beyond the outer strips
STRIP_PITCH_EXTRA = 0.29
STRIP_TO_DIFF_EDGE = 0.145
CONTACT_INSET = 0.12
METAL_INSET = 0.04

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
    """Outline of an nfet gencell of the kit drawn with guard 0, in its diffusion's frame.

    The offsets are those of the generator's nfet_01v8 and nfet_g5v0d10v5: contacted source
    and drain strips at `strips`, a gate between each pair of strips, and gate contacts beyond
    the diffusion on the sides asked for (topc, botc). Its pfets put the gate contacts further
    out and need offsets of their own.
    """

    def __init__(self, w, l, nf, top=True, bottom=True):
        self.w, self.l, self.nf = w, l, nf
        self.top, self.bottom = top, bottom
        self.pitch = l + STRIP_PITCH_EXTRA
        self.strips = [(i - nf / 2) * self.pitch for i in range(nf + 1)]
        self.half_width = nf * self.pitch / 2 + STRIP_TO_DIFF_EDGE
        self.half_height = w / 2

    def parameters(self):
        return {"w": self.w, "l": self.l, "nf": self.nf, "guard": 0,
                "topc": int(self.top), "botc": int(self.bottom)}

    def gate(self, finger):
        return (self.strips[finger] + STRIP_TO_DIFF_EDGE, self.strips[finger + 1] - STRIP_TO_DIFF_EDGE)

    def outline(self):
        """Diffusion and poly, which reaches 0.44 um past the diffusion on a contacted side."""
        top = self.half_height + (0.44 if self.top else 0.13)
        bottom = self.half_height + (0.44 if self.bottom else 0.13)
        return (-self.half_width, -bottom, self.half_width, top)

    def origin(self):
        """Offset of the generator's origin, the middle of the outline, from the diffusion's."""
        _, bottom, _, top = self.outline()
        return (top + bottom) / 2

    def gate_li(self, side):
        """li1 of the gate contacts on one side (+1 top, -1 bottom), joined over every finger."""
        near, far = self.half_height + 0.19, self.half_height + 0.36
        y0, y1 = (near, far) if side > 0 else (-far, -near)
        return (self.gate(0)[0], y0, self.gate(self.nf - 1)[1], y1)

    def gate_met1(self, side):
        near, far = self.half_height + 0.16, self.half_height + 0.39
        y0, y1 = (near, far) if side > 0 else (-far, -near)
        return (self.gate(0)[0] + 0.02, y0, self.gate(self.nf - 1)[1] - 0.02, y1)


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

    def port(self, text, layer, rect):
        self.commands.append(lambda: f"{self.box(rect)}\nlabel {text} c {layer}\nport make")

    def device(self, generator, name, x, y, mos):
        arguments = " ".join(f"{key} {value}" for key, value in mos.parameters().items())

        def command():
            px, py = x + self.offset[0], y + mos.origin() + self.offset[1]
            return f"place_device {generator} {name} {microns(px)} {microns(py)} {arguments}"

        self.commands.append(command)
        self.extent.append(shift(mos.outline(), x, y))

    def origin_at_lower_left(self):
        x0, y0, _, _ = bounds(self.extent)
        self.offset = (-snap(x0), -snap(y0))

    def text(self, gds_path):
        lines = [PROLOGUE, "drc off", f"file delete -force {self.cell}.mag", f"load {self.cell}"]
        lines += [command() for command in self.commands]
        lines += [f"save {self.cell}", f"gds write {gds_path}", "quit -noprompt"]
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
