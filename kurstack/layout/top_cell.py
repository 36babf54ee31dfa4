from collections import namedtuple
from pathlib import Path

from .errors import LayoutError
from .picture import read_cell
from .magic import METAL_INSET, TAP_WIDTH, Script, centred, microns, rect, snap, via1, via2

CELL = "opamp33"
LEF = True
SUBCELLS = ("opamp33_protect", "opamp33_input", "opamp33_load", "opamp33_bias", "opamp33_out",
            "opamp33_comp", "opamp33_power", "opamp33_trim")
# each pin's magic port class and use, which lef write gives as DIRECTION and USE
PINS = {"INP": ("input", None), "INN": ("input", None), "OUT": ("output", None), "IBIAS": ("input", None),
        "VDDH": ("inout", "power"), "VDDL": ("inout", "power"), "VSS": ("inout", "ground"),
        "TRIM0": ("input", None), "TRIM1": ("input", None), "TRIM2": ("input", None),
        "TRIM3": ("input", None), "TRIM4": ("input", None)}
DAC_PINS = ("TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "VDDL", "IBIAS")
LABELS = {67: "locali", 68: "metal1", 69: "metal2", 70: "metal3", 71: "metal4"}

TRACK = 0.4
LEAD = 0.32
STRAP = 0.8
RING_STRAP = 0.6
TRUNK = 2.0
TAP_METAL = TAP_WIDTH - 2 * METAL_INSET

# gaps between cell outlines, which keep the deep n-wells of protect and input the kit's 6.3 um
# apart and the load's n-well 4.5 um from the input cell's deep n-well
PROTECT_GAP = 6.5
INPUT_TO_LOAD = 4.5
CHANNEL = 12.0
COMP_GAP = 6.0
OUT_GAP = 3.0
POWER_GAP = 3.0
TRIM_OVER_POWER = 2.4
MARGIN = 8.0

# GN meets the inner gate frame this far above its foot, and the MIR riser meets the load this far
# in, clear of the LA lead that comes down from the DAC at LA_LANDING. The second stage sits this
# far above CC's foot so that its OUT spine faces the upper plate, and power's OUT1 drain is level
# with the load's lowest track.
GN_OVER_FRAME = 0.94
LOAD_MIR = 60.0
LA_LANDING = 57.0
STAGE_OVER_COMP = 13.78
POWER_OUT1 = 1.5

# bias lines leave the bias cell's top edge and cross the channel on met2, one track each
CHANNEL_ORDER = ("TAIL", "VBP", "VBC2", "PD", "VBNH", "IBIAS", "VBC1", "VBPM")
CHANNEL_PITCH = 0.8
DAC_RISERS = {"IBIAS": -5.4, "VBC1": -4.6, "VBPM": -3.8, "PD": -3.0}
TAIL_RISER = 12.0
VBP_RISER = 30.0

# supply drops, each clear of the cell's own met2 and of the risers over it, given in the input
# cell's frame for the input cell and the load and in their own frames for power and the second stage
INPUT_DROPS = (5.0, 17.0, 27.0, 35.0)
LOAD_DROPS = (-15.0, -9.0, 5.0, 15.0, 24.0)
POWER_VDDH = (34.51, 19.52)
POWER_VSS_Y = 0.6
STAGE_VDDH = (29.8, 22.0)
STAGE_VSS = (31.2, 7.4)

Box = namedtuple("Box", "left bottom right top")


class Placed:
    """A cell read from its own GDS, placed by `put` with its origin at (x, y), mirrored in x ("h")
    or in y ("v") first."""

    def __init__(self, cell, folder):
        import klayout.db as db

        path = Path(folder) / f"{cell}.gds"
        if not path.is_file():
            raise LayoutError(f"{path} is missing: the top cell reads {cell} as drawn")
        layout, top = read_cell(path, cell)
        self.cell, self.path, self.unit = cell, path, layout.dbu
        self.x, self.y, self.orientation = 0.0, 0.0, ""
        box = top.dbbox()
        self.local = Box(box.left, box.bottom, box.right, box.top)

        self.ports = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.datatype != 5 or info.layer not in LABELS:
                continue
            metal = db.Region(top.begin_shapes_rec(layout.layer(info.layer, 20))).merged()
            for shape in top.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                point = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
                self.ports[text.string] = (text.x * self.unit, text.y * self.unit, metal.interacting(point))

    def put(self, x, y, orientation=""):
        self.x, self.y, self.orientation = snap(x), snap(y), orientation
        return self

    def signs(self):
        return (-1 if "h" in self.orientation else 1), (-1 if "v" in self.orientation else 1)

    def at(self, x, y):
        sx, sy = self.signs()
        return snap(self.x + sx * x), snap(self.y + sy * y)

    def box(self):
        corners = self.at(self.local.left, self.local.bottom) + self.at(self.local.right, self.local.top)
        return Box(*rect(*corners))

    def piece(self, net):
        if net not in self.ports:
            raise LayoutError(f"{self.path} has no port {net}")
        return self.ports[net]

    def port(self, net):
        x, y, _ = self.piece(net)
        return self.at(x, y)

    def outline(self, net):
        """Bounding box, in the cell's own frame, of the labelled metal piece of a port."""
        _, _, metal = self.piece(net)
        if metal.is_empty():
            raise LayoutError(f"{self.path} labels {net} off its metal")
        box = metal.bbox()
        return Box(box.left * self.unit, box.bottom * self.unit, box.right * self.unit, box.top * self.unit)

    def lands(self, net, x, y, size):
        """(x, y) if a square pad of the given size there lies wholly on the port's own metal."""
        import klayout.db as db

        _, _, metal = self.piece(net)
        sx, sy = self.signs()
        local = ((x - self.x) * sx, (y - self.y) * sy)
        cx, cy = (round(value / self.unit) for value in local)
        half = round(size / 2 / self.unit)
        if not (db.Region(db.Box(cx - half, cy - half, cx + half, cy + half)) - metal).is_empty():
            where = f"{local[0]:.3f}, {local[1]:.3f}"
            raise LayoutError(f"a {size:g} um pad at {where} misses {net} of {self.cell}")
        return x, y

    def command(self, script, name):
        def text():
            x, y = self.x + script.offset[0], self.y + script.offset[1]
            orientation = f" {self.orientation}" if self.orientation else ""
            return (f"getcell {self.cell}{orientation} child 0 0 parent {microns(x)} {microns(y)}\n"
                    f"identify {name}\nselect clear")
        return text


def wire(script, layer, points, width=TRACK):
    """A Manhattan path, each segment carried half its width past its ends."""
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise LayoutError(f"{layer} segment {x0}, {y0} to {x1}, {y1} is not Manhattan")
        script.paint(layer, rect(min(x0, x1) - half, min(y0, y1) - half,
                                 max(x0, x1) + half, max(y0, y1) + half))


def via3(script, x, y, pad=True):
    """met3 to met4 at one point; without a pad where it lands inside a met3 line."""
    if pad:
        script.paint("metal3", centred(x, y, 0.5, 0.5))
    script.paint("via3", centred(x, y, 0.32, 0.32))
    script.paint("metal4", centred(x, y, 0.42, 0.42))


def stack(script, x, y, bottom, top):
    """Vias from metal `bottom` up to metal `top` at one point. A met3 pad under a via3 is 0.5 um
    wide to meet met3's least area."""
    if bottom <= 1 < top:
        via1(script, x, y)
    if bottom <= 2 < top:
        via2(script, x, y, 0.5 if top > 3 else TRACK)
    if bottom <= 3 < top:
        via3(script, x, y)


def centre_y(placed, net):
    piece = placed.outline(net)
    return placed.at(0, (piece.bottom + piece.top) / 2)[1]


def place(folder):
    """The floorplan, round the input cell's origin."""
    cells = {cell.removeprefix("opamp33_"): Placed(cell, folder) for cell in SUBCELLS}
    inp = cells["input"].put(0.0, 0.0)
    core = inp.box()

    # protect on the left, GP and GN level with the pair's gate frames
    protect = cells["protect"]
    frame = inp.outline("INN")
    protect.put(core.left - PROTECT_GAP - protect.local.right,
                frame.bottom + GN_OVER_FRAME - protect.piece("GN")[1])

    # bias below the input cell, right edges level
    bias = cells["bias"]
    bias.put(core.right - bias.local.right, core.bottom - CHANNEL - bias.local.top)

    # load above the input cell, its MIR node over the input cell's MIR drain
    load = cells["load"]
    load.put(mir_riser(inp) - LOAD_MIR, core.top + INPUT_TO_LOAD - load.local.bottom)

    # CC right of the input cell, its OUT1 lead level with the input cell's OUT1 drain
    comp = cells["comp"]
    comp.put(core.right + COMP_GAP - comp.local.left,
             inp.outline("OUT1").bottom + TRACK / 2 - comp.piece("OUT1")[1])
    capacitor = comp.box()

    # second stage right of CC
    cells["out"].put(capacitor.right + OUT_GAP - cells["out"].local.left, capacitor.bottom + STAGE_OVER_COMP)

    # power mirrored right of the load, drains facing it
    power = cells["power"]
    mirror = load.box()
    power.put(mirror.right + POWER_GAP + power.local.right,
              mirror.bottom + POWER_OUT1 - power.piece("OUT1")[1], "h")

    # DAC mirrored above the load and power, LA and LB leads over the load's LA and LB
    trim = cells["trim"]
    trim.put(mirror.left + LA_LANDING - trim.piece("LA")[0],
             power.box().top + TRIM_OVER_POWER + trim.local.top, "v")
    return cells


def mir_riser(placed):
    return snap(placed.port("MIR")[0] + 0.055)


def draw(design, gds_path):
    folder = Path(gds_path).parent
    cells = place(folder)
    inp, protect, bias, load = cells["input"], cells["protect"], cells["bias"], cells["load"]
    comp, out, power, trim = cells["comp"], cells["out"], cells["power"], cells["trim"]
    core, capacitor, stage = inp.box(), comp.box(), out.box()
    script = Script(CELL)
    for placed in cells.values():
        script.extent.append(placed.box())

    left = protect.box().left - MARGIN
    right = stage.right
    top = trim.box().top
    vss_trunk = (left, left + TRUNK)
    vddh_trunk = (left + TRUNK + 1.0, left + 2 * TRUNK + 1.0)

    # pair gates straight across from protect
    for net, pin in (("GP", "INP"), ("GN", "INN")):
        _, y = protect.port(net)
        landing = inp.at(inp.outline(pin).left + 0.2, 0)[0]
        inp.lands(pin, landing, y, LEAD)
        wire(script, "metal2", [(protect.box().right - 0.3, y), (landing, y)])
        via1(script, landing, y)

    # input pins from the protection resistors to the left edge
    for net, shift in (("INP", 0.35), ("INN", -0.45)):
        x, y = protect.port(net)
        y = snap(y + shift)
        protect.lands(net, x, y, LEAD)
        stack(script, x, y, 1, 3)
        wire(script, "metal3", [(left + 0.2, y), (x, y)])
        script.port(net, "metal3", (left, y - TRACK / 2, left + 0.8, y + TRACK / 2), *PINS[net])

    # bias lines up into the channel and along it
    tracks = {}
    risers = {net: snap(core.left + x) for net, x in DAC_RISERS.items()}
    targets = {"TAIL": TAIL_RISER, "VBP": VBP_RISER, "VBC2": inp.port("VBC2")[0],
               "VBNH": snap(capacitor.left - 2.4), "PD": snap(capacitor.left - 4.4)}
    for index, net in enumerate(CHANNEL_ORDER):
        x, _ = bias.port(net)
        y = snap(bias.box().top + 0.8 + index * CHANNEL_PITCH)
        wire(script, "metal3", [(x, bias.box().top - 0.3), (x, y)])
        ends = [x] + [table[net] for table in (risers, targets) if net in table]
        wire(script, "metal2", [(min(ends), y), (max(ends), y)])
        for end in ends:
            via2(script, end, y)
        tracks[net] = y

    # TAIL onto the foot of the pair's substrate ring
    tail = (TAIL_RISER, snap(inp.outline("TAIL").bottom + TAP_METAL / 2))
    inp.lands("TAIL", *tail, LEAD)
    wire(script, "metal3", [(TAIL_RISER, tracks["TAIL"]), tail])
    stack(script, *tail, 1, 3)

    # VBC2 onto the cascode gates' met2 lead
    vbc2 = inp.port("VBC2")
    wire(script, "metal3", [(vbc2[0], tracks["VBC2"]), vbc2])
    via2(script, *vbc2)

    # VBP over the input cell to the load's cascode gates
    vbp = load.lands("VBP", *load.port("VBP"), LEAD)
    wire(script, "metal3", [(VBP_RISER, tracks["VBP"]), (VBP_RISER, vbp[1]), vbp])
    stack(script, *vbp, 1, 3)

    # MIR straight up from the input cell to the load
    mir_x = mir_riser(inp)
    mir = inp.lands("MIR", mir_x, snap(inp.outline("MIR").top - TRACK / 2), LEAD)
    mir_top = load.lands("MIR", mir_x, load.port("MIR")[1], LEAD)
    via1(script, *mir)
    wire(script, "metal2", [mir, mir_top])
    via1(script, *mir_top)

    # OUT1 up to the load, across to CC and above CC to the second stage
    drain = inp.outline("OUT1")
    out1 = inp.lands("OUT1", snap(drain.right - 0.5), snap(drain.bottom + TRACK / 2), LEAD)
    out1_x = load.at(load.outline("OUT1").left + 2.85, 0)[0]
    out1_top = load.lands("OUT1", out1_x, load.port("OUT1")[1], LEAD)
    via1(script, *out1)
    wire(script, "metal2", [out1, (comp.port("OUT1")[0] + 0.3, out1[1])])
    wire(script, "metal2", [(out1_x, out1[1]), out1_top])
    via1(script, *out1_top)
    over = snap(capacitor.top + 5.0)
    lead = out.port("OUT1")
    wire(script, "metal2", [(out1_x, over), (lead[0], over), (lead[0], stage.top - 0.3)], LEAD)

    # LA and LB straight down from the DAC onto the load's nodes
    landings = {}
    for net in ("LA", "LB"):
        x, _ = trim.port(net)
        y = snap(load.at(0, load.outline(net).bottom + 0.25)[1])
        load.lands(net, x, y, LEAD)
        wire(script, "metal2", [(x, trim.box().bottom + 0.3), (x, y)], LEAD)
        via1(script, x, y)
        landings[net] = x

    # power's drains across to the load on met3, each onto its own riser
    for net, x in (("OUT1", out1_x), ("LB", landings["LB"]), ("LA", landings["LA"]), ("MIR", mir_x)):
        px, py = power.port(net)
        start = power.lands(net, snap(px + 1.1), py, LEAD)
        via2(script, *start)
        wire(script, "metal3", [start, (x, py)])
        via2(script, x, py)

    # OUT from power to CC's bottom plate, and from the plate across the second stage to the edge
    strip = power.outline("OUT")
    power_out = power.lands("OUT", power.at(strip.right - 0.26, 0)[0], power.port("OUT")[1], TRACK)
    via2(script, *power_out)
    plate_x = snap(capacitor.left + 7.5)
    plate_top = comp.at(0, comp.outline("OUT").top)[1]
    wire(script, "metal3", [power_out, (plate_x, power_out[1]), (plate_x, plate_top - 0.5)])
    out_y = out.port("OUT")[1]
    spine = out.lands("OUT", out.at(out.outline("OUT").left + 1.0, 0)[0], out_y, TRACK)
    wire(script, "metal3", [(capacitor.right - 0.3, out_y), (right - 0.2, out_y)])
    via2(script, *spine)
    script.port("OUT", "metal3", (right - 0.8, out_y - TRACK / 2, right, out_y + TRACK / 2), *PINS["OUT"])

    # VBNH below CC to the second stage's sinks
    vbnh = out.port("VBNH")
    under = snap(capacitor.bottom - 4.2)
    wire(script, "metal3", [(targets["VBNH"], tracks["VBNH"]), (targets["VBNH"], under)])
    via2(script, targets["VBNH"], under)
    wire(script, "metal2", [(targets["VBNH"], under), (vbnh[0], under), vbnh], LEAD)

    # PD up the gap to the power switches
    pd = power.port("PD")
    below = snap(power.box().bottom - 0.35)
    wire(script, "metal3", [(targets["PD"], tracks["PD"]), (targets["PD"], below)])
    via2(script, targets["PD"], below)
    wire(script, "metal2", [(targets["PD"], below), (pd[0], below), pd], LEAD)

    # DAC ports, the bias lines up beside the input cell and the pins out to the left edge
    for net in ("IBIAS", "VBC1", "VBPM", "PD", *DAC_PINS[:-1], "VDDH"):
        x, _ = trim.port(net)
        y = centre_y(trim, net)
        entry = trim.lands(net, snap(x + 0.3), y, TRACK)
        via2(script, *entry)
        if net in risers:
            wire(script, "metal3", [(risers[net], tracks[net]), (risers[net], y)])
            via2(script, risers[net], y)
        if net in DAC_PINS:
            wire(script, "metal2", [(left + 0.4, y), entry])
            via2(script, left + 0.4, y)
            wire(script, "metal3", [(left + 0.2, y), (left + 0.6, y)])
            script.port(net, "metal3", (left, y - TRACK / 2, left + 0.8, y + TRACK / 2), *PINS[net])
        elif net == "VDDH":
            middle = (vddh_trunk[0] + vddh_trunk[1]) / 2
            wire(script, "metal2", [(middle, y), entry])
            stack(script, middle, y, 2, 4)
        else:
            wire(script, "metal2", [(risers[net], y), entry])

    # supply trunks on the left edge
    foot = snap(capacitor.bottom - 8.2)
    script.paint("metal4", rect(vss_trunk[0], foot, vss_trunk[1], top))
    script.paint("metal4", rect(vddh_trunk[0], foot, vddh_trunk[1], top))
    script.port("VSS", "metal4", (vss_trunk[0], 60.0, vss_trunk[0] + 0.8, 61.0), *PINS["VSS"])
    script.port("VDDH", "metal4", (vddh_trunk[0], top - 0.8, vddh_trunk[1], top), *PINS["VDDH"])

    def strap(net, y, end, width=STRAP):
        if net == "VSS":
            # a VSS strap dips onto met3 under the VDDH trunk
            inner, outer = snap(vss_trunk[1] - 0.6), snap(vddh_trunk[1] + 0.8)
            via3(script, inner, y)
            wire(script, "metal3", [(inner, y), (outer, y)])
            via3(script, outer, y)
            wire(script, "metal4", [(outer, y), (end, y)], width)
        else:
            wire(script, "metal4", [(vddh_trunk[1] - 0.3, y), (end, y)], width)

    # straps over protect and the input cell, VSS on its substrate strip and VDDH on its n-tap ring
    vss_y = centre_y(inp, "VSS")
    vddh_y = snap(inp.outline("VDDH").bottom + TAP_METAL / 2)
    spur = snap(capacitor.left - 2.0)
    strap("VSS", vss_y, spur)
    strap("VDDH", vddh_y, core.right - 0.5, RING_STRAP)
    for x in INPUT_DROPS:
        stack(script, *inp.lands("VSS", x, vss_y, LEAD), 1, 4)
        stack(script, *inp.lands("VDDH", x, vddh_y, LEAD), 1, 4)
    substrate = protect.outline("VSS")
    substrate_x = protect.at((substrate.left + substrate.right) / 2, 0)[0]
    stack(script, *protect.lands("VSS", substrate_x, vss_y, LEAD), 1, 4)
    well = protect.outline("VDDH")
    well_y = protect.at(0, well.bottom + TAP_METAL / 2)[1]
    for offset in (3.0, 12.0):
        x = protect.at(well.left + offset, 0)[0]
        wire(script, "metal4", [(x, vddh_y), (x, well_y)], RING_STRAP)
        stack(script, *protect.lands("VDDH", x, well_y, LEAD), 1, 4)

    # VSS up the gap beside CC, onto CC's substrate ring and the power switches' ring
    ring = comp.outline("VSS")
    ring_lead = comp.lands("VSS", comp.at(ring.left + TAP_METAL / 2, 0)[0],
                           snap(comp.at(0, ring.bottom + 6.0)[1]), LEAD)
    switches = power.outline("VSS")
    switch_vss = power.lands("VSS", *power.at(switches.right - TAP_METAL / 2, POWER_VSS_Y), LEAD)
    wire(script, "metal4", [(spur, vss_y), (spur, switch_vss[1]), switch_vss], STRAP)
    stack(script, spur, ring_lead[1], 2, 4)
    wire(script, "metal2", [(spur, ring_lead[1]), ring_lead])
    via1(script, *ring_lead)
    stack(script, *switch_vss, 1, 4)

    # VDDH along the foot of the load's n-tap ring and up to the power switches' supply
    load_y = snap(load.at(0, load.outline("VDDH").bottom + TAP_METAL / 2)[1])
    switch_vddh = power.lands("VDDH", *power.at(*POWER_VDDH), LEAD)
    strap("VDDH", load_y, switch_vddh[0], RING_STRAP)
    for x in LOAD_DROPS:
        stack(script, *load.lands("VDDH", x, load_y, LEAD), 1, 4)
    wire(script, "metal4", [(switch_vddh[0], load_y), switch_vddh], RING_STRAP)
    stack(script, *switch_vddh, 2, 4)

    # the DAC's VSS ring on its left side, beside its capacitors' met4
    array = trim.outline("VSS")
    array_vss = trim.lands("VSS", trim.at(array.left + TAP_METAL / 2, 0)[0],
                           snap(trim.box().bottom + 40.0), LEAD)
    strap("VSS", array_vss[1], array_vss[0])
    stack(script, *array_vss, 1, 4)

    # bias and second-stage supplies on two straps below CC
    upper, lower = snap(capacitor.bottom - 2.2), snap(capacitor.bottom - 5.6)
    stage_vddh = out.lands("VDDH", *out.at(*STAGE_VDDH), 0.42)
    stage_vss = out.lands("VSS", *out.at(*STAGE_VSS), 0.42)
    strap("VDDH", upper, stage_vddh[0], RING_STRAP)
    strap("VSS", lower, stage_vss[0], RING_STRAP)
    via3(script, bias.port("VDDH")[0], upper, pad=False)
    via3(script, bias.port("VSS")[0], lower, pad=False)
    wire(script, "metal4", [(stage_vddh[0], upper), stage_vddh], RING_STRAP)
    wire(script, "metal4", [(stage_vss[0], lower), stage_vss], RING_STRAP)
    stack(script, *stage_vddh, 2, 4)
    stack(script, *stage_vss, 2, 4)

    for name, placed in cells.items():
        script.commands.append(placed.command(script, f"x{name}"))
    script.origin_at_lower_left()

    # Cells drawn apart can give a device cell one name with different contents, so Magic renames
    # each repeated name on reading. With warnings on it reports every rename as an error.
    reads = [f"gds read {placed.path}" for placed in cells.values()]
    preamble = ["gds unique true", "gds warning none", *reads, "gds warning default", f"load {CELL}"]
    script.commands.insert(0, lambda: "\n".join(preamble))
    return script.text(gds_path, lef_view(gds_path)), []


def lef_view(gds_path):
    return Path(gds_path).parent.parent / "lef" / f"{CELL}.lef"
