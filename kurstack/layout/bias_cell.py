from . import LayoutError
from .input_cell import Snake, landing
from .magic import (MV_TAP_WIDTH, MV_TO_NWELL, NWELL_RING, NWELL_STRIP, PTAP_TO_NWELL, TAP_WIDTH, Mos,
                    Script, bounds, grow, horizontal, isolation, mcon, rect,
                    resistor_generator, ring, ring_sides, snap, tap_strip, vertical, via1, via2)

CELL = "opamp33_bias"

# drain, gate and source by device
NETS = {
    "MB0": ("IBIAS", "IBIAS", "VSS"),
    "M0": ("T0", "IBIAS", "VSS"),
    "MN0": ("N0", "IBIAS", "VSS"),
    "M0C": ("TAIL", "VBC1", "T0"),
    "MN0C": ("VBPM", "VBC1", "N0"),
    "MR0C": ("VBC1", "VBC1", "X1"),
    "MR0": ("X1", "VBC1", "VSS"),
    "MPD": ("VBPM", "VBPM", "VDDH"),
    "MP1": ("VBC1", "VBPM", "VDDH"),
    "MP2": ("VBC2", "VBPM", "VDDH"),
    "MP3": ("VBNH", "VBPM", "VDDH"),
    "MP4": ("VBPN", "VBPM", "VDDH"),
    "MR3": ("VBC2", "VBC2", "Y2"),
    "MR1": ("Y2", "VBC2", "TAIL"),
    "MBH": ("VBNH", "VBNH", "VSS"),
    "MBP": ("VBPN", "VBPN", "VSS"),
    "MN4": ("VBP", "VBPN", "VSS"),
    "MR7": ("VBP", "VBP", "Z"),
    "MR5": ("Z", "VBP", "VDDH"),
    "MKD": ("KG", "KG", "VDDH"),
    "MS1": ("VBC1", "KG", "VDDH"),
    "MS2": ("IBIAS", "KG", "VDDH"),
    "MCZ": ("Z", "Z", "VDDH"),
}

# nodes of the power-down switches
DISCHARGED = ("VBPM", "VBC1", "VBC2", "VBNH", "VBPN", "VBP", "Z", "IBIAS", "KG", "TAIL", "T0",
              "N0", "X1", "Y2")

PORTS = ("IBIAS", "TAIL", "VBC2", "VBP", "VBNH", "VBPM", "VBC1", "PD", "VDDH", "VSS")

# mirror groups, MPD in the middle
MIRROR_GROUPS = ("12P34", "43P21")
MIRROR_LABELS = {"P": "MPD", "1": "MP1", "2": "MP2", "3": "MP3", "4": "MP4"}
STARTUP_FINGERS = 3
SWITCH_ROWS = 2

TRACK = 0.4
PITCH = 0.7
TRACK_CLEARANCE = 0.35
TRACK_TO_RING = 0.35
TRACK_INSET = 0.3
ROW_GAP = 0.4
STRIP_LI = 0.17
GATE_MET1_REACH = 0.39

DEVICE_GAP = {"thin": 0.4, "thick": 0.6}
DIFF_TO_RING = {"thin": 0.6, "thick": 1.1}

# tap, width, well margin, record type
RINGS = {
    "ptap": ("ptap", TAP_WIDTH, None, "ptap"),
    "mvptap": ("mvptap", MV_TAP_WIDTH, None, "ptap"),
    "ntap": ("ntap", TAP_WIDTH, 0.18, "ntap"),
    "mvntap": ("mvntap", MV_TAP_WIDTH, 0.5, "ntap"),
}

GROUP_GAP = 2.5

# deep n-well keeps 4.5 um from every other n-well, and its own n-well ring reaches 0.5 um past it
ISOLATION_GAP = 4.0

SNAKE_GAP = 1.6
RESISTOR_TO_TAP = 0.5
RESISTOR_TO_TRACK = 0.5
RESISTOR_MARGIN = 0.6
RESISTOR_BLOCK = 30.0

COLUMN = 0.4
FIELD_INSET = 0.7
GRID_STEP = 0.05

# a column whose link meets its only track is a bare via, short of met3's 0.24 um2 minimum area
MIN_COLUMN = 0.7


def stack(script, x, y):
    """met1 to met3 at one point, via2 straight over via1."""
    via1(script, x, y)
    via2(script, x, y)


def sizes_by_label(design):
    sizes = {}
    for group in design["bias"].values():
        if "label" in group:
            sizes[group["label"]] = group
    missing = sorted(set(NETS) - set(sizes) | {"MQ", "RK"} - set(sizes))
    if missing:
        raise LayoutError(f"[bias] has no group for {', '.join(missing)}")
    return sizes


def count(sizes, label):
    group = sizes[label]
    return int(group.get("units", 1)) * int(group.get("fingers", 1))


def oxide(model):
    return "thick" if "g5v0d10v5" in model else "thin"


class Piece:
    """One gencell of a row: its model and size, the net of each strip and of its gate."""

    def __init__(self, name, size, strips, gate, centre=None):
        self.name, self.size = name, size
        self.strips, self.gate, self.centre = list(strips), gate, centre
        self.nf = len(strips) - 1

    def width(self):
        return Mos.width(self.size["l"], self.nf)


def unit(name, size, label, nf, centre=None):
    drain, gate, source = NETS[label]
    strips = [source if k % 2 == 0 else drain for k in range(nf + 1)]
    return Piece(name, size, strips, gate, centre)


def dummy(name, size, net):
    return Piece(name, size, [net, net], net)


class Group:
    """Rows of gencells in one guard ring, each row with its strip tracks below it and its gate
    tracks above it on met1. Every strip and gate reaches its track on li1, and the ring joins
    its net through a column like any track."""

    def __init__(self, name, kind, net, rows, width=0.0):
        self.name, self.kind, self.net = name, kind, net
        self.rows, self.width = rows, width

    def oxide(self):
        return oxide(self.rows[0][0].size["model"])

    def inner_width(self):
        widest = max(row_right(row, self.oxide()) for row in self.rows)
        return max(widest + DIFF_TO_RING[self.oxide()], self.width)

    def build(self, script, ox, oy):
        tap, width, well, _ = RINGS[self.kind]
        inner_width = self.inner_width()
        placed = Placed()
        cursor = oy + TRACK_TO_RING
        for row in self.rows:
            depth, height = row_extent(row_devices(row, self.oxide(), ox, 0.0))
            devices = row_devices(row, self.oxide(), ox, cursor + depth)
            tracks = draw_row(script, devices, ox + TRACK_INSET, ox + inner_width - TRACK_INSET)
            placed.points += tracks
            placed.devices += devices
            cursor += height + ROW_GAP
        inner = rect(ox, oy, ox + inner_width, cursor - ROW_GAP + TRACK_TO_RING)

        outer = ring(script, inner, tap, width)
        bottom = ring_sides(inner, width)["bottom"]
        placed.points.append((self.net, (bottom[1] + bottom[3]) / 2, bottom[0], bottom[2]))
        placed.footprint = outer
        if well is not None:
            placed.footprint = grow(outer, well)
            script.paint("nwell", placed.footprint)
        placed.inner, placed.outer = inner, outer
        placed.rings.append((self.name, RINGS[self.kind][3], self.net, placed.devices, None))
        return placed


class Placed:
    def __init__(self):
        self.points, self.devices, self.rings = [], [], []
        self.footprint = self.inner = self.outer = None


def row_right(row, kind):
    x = DIFF_TO_RING[kind]
    for piece in row:
        if piece.centre is not None:
            x = max(x, piece.centre - piece.width() / 2)
        x += piece.width() + DEVICE_GAP[kind]
    return x - DEVICE_GAP[kind]


def row_devices(row, kind, left, y):
    """A row's gencells from the ring's inner edge at left, a piece with a centre put there."""
    devices, x = [], left + DIFF_TO_RING[kind]
    for piece in row:
        if piece.centre is not None:
            x = max(x, left + piece.centre - piece.width() / 2)
        size = piece.size
        devices.append(Mos(size["model"], size["w"], size["l"], piece.nf, x=x + piece.width() / 2,
                           y=y, top=True, bottom=False, name=piece.name, strip_nets=piece.strips,
                           gate_net=piece.gate))
        x += piece.width() + DEVICE_GAP[kind]
    return devices


def ordered(nets):
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    return seen


def track_levels(devices):
    strip_nets = ordered(net for mos in devices for net in mos.strip_nets)
    gate_nets = ordered(mos.gate_net for mos in devices)
    low = min(mos.diff_bottom for mos in devices) - TRACK_CLEARANCE - TRACK / 2
    high = max(mos.diff_top + GATE_MET1_REACH + mos.reach for mos in devices) + TRACK_CLEARANCE + TRACK / 2
    below = {net: low - k * PITCH for k, net in enumerate(strip_nets)}
    above = {net: high + k * PITCH for k, net in enumerate(gate_nets)}
    return below, above


def row_extent(devices):
    """Depth of the diffusion centre above the row's lowest track edge, and the row's height."""
    below, above = track_levels(devices)
    bottom = min(below.values()) - TRACK / 2
    top = max(above.values()) + TRACK / 2
    return devices[0].y - bottom, top - bottom


def draw_row(script, devices, x0, x1):
    below, above = track_levels(devices)
    for mos in devices:
        script.mos(mos)

        # strips down to their tracks
        for k, net in enumerate(mos.strip_nets):
            x = mos.strips[k]
            script.paint("locali", vertical(x, below[net], mos.diff_bottom, STRIP_LI))
            mcon(script, x, below[net])

        # joined gate contacts up to the gate track
        gate = mos.gate_li(1)
        script.paint("locali", gate)
        x = mos.gates[mos.nf // 2]
        script.paint("locali", vertical(x, gate[3] - 0.05, above[mos.gate_net], STRIP_LI))
        mcon(script, x, above[mos.gate_net])

    tracks = []
    for net, y in list(below.items()) + list(above.items()):
        script.paint("metal1", horizontal(x0, x1, y))
        tracks.append((net, y, x0, x1))
    return tracks


def mirror_rows(sizes):
    fingers = {count(sizes, label) for label in MIRROR_LABELS.values()}
    if len(fingers) != 1:
        raise LayoutError("the pmos mirror needs the same finger count in MPD and MP1 to MP4")
    row, counters = [dummy("MDP_0", sizes["MPD"], "VDDH")], {}
    for index in range(fingers.pop()):
        for key in MIRROR_GROUPS[index % 2]:
            label = MIRROR_LABELS[key]
            number = counters[label] = counters.get(label, -1) + 1
            row.append(unit(f"{label}_{number}", sizes[label], label, 1))
    row.append(dummy("MDP_1", sizes["MPD"], "VDDH"))
    return [row]


def sink_rows(sizes):
    """M0's units either side of MB0 and MN0, a dummy at each end, and MR0 after them."""
    for label in ("MB0", "MN0", "MR0"):
        if count(sizes, label) != 1:
            raise LayoutError(f"the sink row draws {label} as one unit, not {count(sizes, label)}")
    units = count(sizes, "M0")
    left = (units + 1) // 2
    row = [dummy("MDN_0", sizes["M0"], "VSS")]
    row += [unit(f"M0_{k}", sizes["M0"], "M0", 1) for k in range(left)]
    row += [unit("MB0_0", sizes["MB0"], "MB0", 1), unit("MN0_0", sizes["MN0"], "MN0", 1)]
    row += [unit(f"M0_{k}", sizes["M0"], "M0", 1) for k in range(left, units)]
    row += [dummy("MDN_1", sizes["M0"], "VSS"), unit("MR0_0", sizes["MR0"], "MR0", 1)]
    return [row]


def cascode_rows(sizes, over_replica):
    """The cascodes, MBH in the room left between MN0C and MR0C, MR0C over MR0."""
    return [[unit("M0C_0", sizes["M0C"], "M0C", count(sizes, "M0C")),
             unit("MN0C_0", sizes["MN0C"], "MN0C", count(sizes, "MN0C")),
             unit("MBH_0", sizes["MBH"], "MBH", count(sizes, "MBH")),
             unit("MR0C_0", sizes["MR0C"], "MR0C", count(sizes, "MR0C"), centre=over_replica)]]


def startup_rows(sizes):
    """MKD, MS2 and MS1 in that order, at most STARTUP_FINGERS fingers a row."""
    rows, row, room = [], [], STARTUP_FINGERS
    for label in ("MKD", "MS2", "MS1"):
        left, number = count(sizes, label), 0
        while left:
            nf = min(left, room)
            row.append(unit(f"{label}_{number}", sizes[label], label, nf))
            left, room, number = left - nf, room - nf, number + 1
            if not room:
                rows.append(row)
                row, room = [], STARTUP_FINGERS
    if row:
        rows.append(row)
    return rows


def switch_rows(sizes):
    """The switches two to a gencell on a shared VSS strip."""
    if count(sizes, "MQ") != 1:
        raise LayoutError("each power-down switch is drawn as one unit")
    size, pieces = sizes["MQ"], []
    for k in range(0, len(DISCHARGED), 2):
        pair = DISCHARGED[k:k + 2]
        strips = [pair[0], "VSS", pair[1]] if len(pair) == 2 else ["VSS", pair[0]]
        pieces.append(Piece(f"MQ_{k // 2}", size, strips, "PD"))
    split = (len(pieces) + 1) // SWITCH_ROWS
    return [pieces[:split], pieces[split:]]


def replica_pieces(sizes):
    for label in ("MR1", "MR7", "MR5", "MN4", "MBP", "MCZ"):
        if count(sizes, label) != 1:
            raise LayoutError(f"the replica stacks draw {label} as one unit, not {count(sizes, label)}")
    if sizes["MN4"]["w"] != sizes["MBP"]["w"] or sizes["MN4"]["l"] != sizes["MBP"]["l"]:
        raise LayoutError("MN4 and MBP share one gencell, so they need one size")
    return {
        "MR3": [[unit("MR3_0", sizes["MR3"], "MR3", count(sizes, "MR3"))]],
        "MR1": [[unit("MR1_0", sizes["MR1"], "MR1", 1)]],
        "MN4": [[Piece("MN4_MBP", sizes["MN4"], ["VBP", "VSS", "VBPN"], "VBPN")]],
        "MR5": [[unit("MR5_0", sizes["MR5"], "MR5", 1)]],
        "MR7": [[unit("MR7_0", sizes["MR7"], "MR7", 1), unit("MCZ_0", sizes["MCZ"], "MCZ", 1)]],
    }


class Isolation:
    """MR3 over MR1, each in its own p-well, in one deep n-well with an n-tap ring on VDDH."""

    def __init__(self, upper, lower):
        self.upper, self.lower = upper, lower

    def build(self, script, ox, oy):
        lower = self.lower.build(script, ox, oy)
        bottom = lower.outer[3] + PTAP_TO_NWELL + NWELL_STRIP + MV_TO_NWELL
        trial = self.upper.build(Script("trial"), ox, 0.0)
        upper = self.upper.build(script, ox, bottom - trial.outer[1])

        region = bounds([grow(lower.outer, PTAP_TO_NWELL), grow(upper.outer, MV_TO_NWELL)])
        strip_bottom = lower.outer[3] + PTAP_TO_NWELL
        nwell, _ = isolation(script, region, [(region[0], strip_bottom, region[2], strip_bottom + NWELL_STRIP)])
        inner = grow(region, (NWELL_RING - TAP_WIDTH) / 2)

        placed = Placed()
        placed.points = lower.points + upper.points
        bottom = ring_sides(inner)["bottom"]
        placed.points.append(("VDDH", (bottom[1] + bottom[3]) / 2, bottom[0], bottom[2]))
        placed.devices = lower.devices + upper.devices
        placed.rings = [ring[:4] + ("inside",) for ring in lower.rings + upper.rings]
        placed.rings.append(("isolation", "ntap", "VDDH", placed.devices, "round"))
        placed.footprint, placed.inner = nwell, lower.inner
        return placed


class Resistors:
    """The RK chain as snakes side by side, KG on a track below and a substrate tap above."""

    def __init__(self, size, width):
        self.generator = resistor_generator(size["model"], size["w"])
        self.size, self.count = size, int(size["count"])
        room = (width - 2 * RESISTOR_MARGIN - (self.count - 1) * SNAKE_GAP) / self.count
        self.snake = Snake.fitted(size["l"], size["w"], room)

    def build(self, script, ox, oy):
        snake, w = self.snake, self.size["w"]
        track = oy + TRACK / 2
        y = track + TRACK / 2 + RESISTOR_TO_TRACK + snake.half_height
        ends = []
        for k in range(self.count):
            x = ox + RESISTOR_MARGIN + snake.half_width + k * (2 * snake.half_width + SNAKE_GAP)
            script.device(self.generator, f"RK_{k}", x, y, snake)
            ends.append([landing(script, tuple(v + d for v, d in zip(end, (x, y, x, y))))
                         for end in snake.ends()])
        right = ox + RESISTOR_MARGIN + self.count * (2 * snake.half_width + SNAKE_GAP) - SNAKE_GAP

        # chain: each top contact to the next bottom contact through the gap
        for k in range(self.count - 1):
            (xa, ya), (xb, yb) = ends[k][1], ends[k + 1][0]
            middle = (xa + xb) / 2
            script.paint("metal1", horizontal(xa - w / 2, middle + TRACK / 2, ya))
            script.paint("metal1", vertical(middle, yb - TRACK / 2, ya + TRACK / 2))
            script.paint("metal1", horizontal(middle - TRACK / 2, xb + w / 2, yb))

        # KG below, VSS tap above
        x_first, y_first = ends[0][0]
        script.paint("metal1", horizontal(ox + TRACK_INSET, right, track))
        script.paint("metal1", vertical(x_first, track, y_first))
        tap = rect(ox, y + snake.half_height + RESISTOR_TO_TAP, right + RESISTOR_MARGIN,
                   y + snake.half_height + RESISTOR_TO_TAP + TAP_WIDTH)
        tap_strip(script, tap, "ptap")
        x_last, y_last = ends[-1][1]
        script.paint("metal1", vertical(x_last, y_last, (tap[1] + tap[3]) / 2))

        placed = Placed()
        placed.points = [("KG", track, ox + TRACK_INSET, right),
                         ("VSS", (tap[1] + tap[3]) / 2, tap[0] + TRACK_INSET, tap[2] - TRACK_INSET)]
        placed.footprint = placed.inner = rect(ox, oy, tap[2], tap[3])
        return placed


def measure(block):
    return block.build(Script("trial"), 0.0, 0.0).footprint


def aligned(script, block, left, bottom):
    """Build a block with its inner left edge at left and the bottom of its footprint at bottom."""
    trial = block.build(Script("trial"), 0.0, 0.0)
    return block.build(script, left - trial.inner[0], bottom - trial.footprint[1])


def columns(placed_blocks, field):
    """One met3 column a net over one stack, at x from field on."""
    points = [point for placed in placed_blocks for point in placed.points]
    spans = {}
    for k, net in enumerate(ordered(net for net, _, _, _ in points)):
        x = snap(field + k * PITCH)
        ys = []
        for name, y, x0, x1 in points:
            if name != net:
                continue
            if not x0 + COLUMN <= x <= x1 - COLUMN:
                raise LayoutError(f"column {net} at {x:.2f} um misses its track at {y:.2f} um")
            ys.append(y)
        spans[net] = (x, ys)
    return spans


def place_links(stacks, low, high):
    """A met2 link for every net with columns in more than one stack. Each goes as near as it
    can to the net's lowest point outside the first stack, clear of other nets' vias and links."""
    pads = [(net, x, y) for spans in stacks for net, (x, ys) in spans.items() for y in ys]
    links, placed = {}, []
    shared = ordered(net for spans in stacks[1:] for net in spans)
    for net in shared:
        xs = [spans[net][0] for spans in stacks if net in spans]
        if len(xs) < 2:
            continue
        x0, x1 = min(xs) - PITCH, max(xs) + PITCH
        target = min(y for spans in stacks[1:] if net in spans for y in spans[net][1])
        steps = int((high - low) / GRID_STEP)
        for step in sorted(range(-steps, steps + 1), key=abs):
            y = snap(target + step * GRID_STEP)
            if not low <= y <= high:
                continue
            if any(other != net and x0 <= x <= x1 and abs(y - py) < PITCH for other, x, py in pads):
                continue
            if any(a < x1 and x0 < b and abs(y - ly) < PITCH for a, b, ly in placed):
                continue
            break
        else:
            raise LayoutError(f"no room for the link of {net}")
        links[net] = y
        placed.append((x0, x1, y))
    return links


def draw_columns(script, spans, links):
    drawn = {}
    for net, (x, ys) in spans.items():
        ends = ys + ([links[net]] if net in links else [])
        if len(ends) < 2:
            continue
        for y in ys:
            stack(script, x, y)
        if net in links:
            via2(script, x, links[net])
        top = max(max(ends) + COLUMN / 2, min(ends) - COLUMN / 2 + MIN_COLUMN)
        drawn[net] = vertical(x, min(ends) - COLUMN / 2, top, COLUMN)
        script.paint("metal3", drawn[net])
    return drawn


def lower_band(script, sizes):
    """Start-up pmos at the bottom, the switches over them with the RK chain to their right,
    clear of the sinks that sit on the switches."""
    startup = aligned(script, Group("startup", "mvntap", "VDDH", startup_rows(sizes)), 0.0, 0.0)
    bottom = startup.footprint[3] + GROUP_GAP
    switches = aligned(script, Group("switches", "mvptap", "VSS", switch_rows(sizes)), 0.0, bottom)
    sinks = measure(Group("sinks", "ptap", "VSS", sink_rows(sizes)))
    left = max(switches.footprint[2], sinks[2] - sinks[0] + switches.footprint[0]) + GROUP_GAP
    resistors = aligned(script, Resistors(sizes["RK"], RESISTOR_BLOCK), left, bottom)
    return [startup, switches], resistors


def middle_band(script, sizes, bottom, right_bottom):
    """Sinks under their cascodes, then the VBC2 and VBP replica stacks to the right."""
    sinks = aligned(script, Group("sinks", "ptap", "VSS", sink_rows(sizes)), 0.0, bottom)
    mr0 = next(mos for mos in sinks.devices if mos.name == "MR0_0")
    cascodes = Group("cascodes", "mvptap", "VSS", cascode_rows(sizes, mr0.x))
    cascodes = aligned(script, cascodes, 0.0, sinks.footprint[3] + GROUP_GAP)

    replicas = replica_pieces(sizes)
    mr3 = Group("replica_mr3", "mvptap", "Y2", replicas["MR3"])
    mr1 = Group("replica_mr1", "ptap", "TAIL", replicas["MR1"])
    mr3.width = mr1.width = max(mr3.inner_width(), mr1.inner_width())
    edge = max(sinks.footprint[2], cascodes.footprint[2]) + GROUP_GAP
    isolation = Isolation(mr3, mr1)
    trial = isolation.build(Script("trial"), 0.0, 0.0)
    isolation = isolation.build(script, edge - trial.footprint[0], right_bottom - trial.footprint[1])

    groups = [Group("replica_mn4", "mvptap", "VSS", replicas["MN4"]),
              Group("replica_mr5", "ntap", "VDDH", replicas["MR5"]),
              Group("replica_mr7", "mvntap", "VDDH", replicas["MR7"])]
    width = max(group.inner_width() for group in groups)
    outside = max(RINGS[group.kind][1] + (RINGS[group.kind][2] or 0) for group in groups)
    left = isolation.footprint[2] + ISOLATION_GAP + outside
    vbp, level = [], right_bottom
    for group in groups:
        group.width = width
        vbp.append(aligned(script, group, left, level))
        level = vbp[-1].footprint[3] + GROUP_GAP
    return [sinks, cascodes], isolation, vbp


def draw(design, gds_path):
    sizes = sizes_by_label(design)
    script = Script(CELL)

    lower, resistors = lower_band(script, sizes)
    middle, isolation, vbp = middle_band(script, sizes, lower[-1].footprint[3] + GROUP_GAP,
                                         resistors.footprint[3] + GROUP_GAP)

    # mirror over the cascodes
    mirror = Group("mirror", "mvntap", "VDDH", mirror_rows(sizes))
    right = measure(mirror)[2] + GROUP_GAP
    below = [placed.footprint[3] + GROUP_GAP for placed in vbp if placed.footprint[0] < right]
    level = max([middle[-1].footprint[3] + GROUP_GAP, isolation.footprint[3] + ISOLATION_GAP] + below)
    mirror = aligned(script, mirror, 0.0, level)

    # columns and links
    main = lower + middle + [mirror]
    stacks = [columns(main, FIELD_INSET),
              columns([resistors], resistors.inner[0] + FIELD_INSET),
              columns([isolation], isolation.inner[0] + FIELD_INSET),
              columns(vbp, vbp[0].inner[0] + FIELD_INSET)]
    links = place_links(stacks, 0.0, mirror.footprint[3])
    drawn = [draw_columns(script, spans, links) for spans in stacks]
    for net, y in links.items():
        xs = [spans[net][0] for spans in stacks if net in spans]
        script.paint("metal2", horizontal(min(xs) - COLUMN / 2, max(xs) + COLUMN / 2, y, COLUMN))

    # ports, up to the top edge
    for net in PORTS:
        if net not in drawn[0]:
            raise LayoutError(f"port {net} has no column")
        column = drawn[0][net][:3] + (mirror.footprint[3],)
        script.paint("metal3", column)
        script.port(net, "metal3", column)

    script.origin_at_lower_left()
    rings = []
    for placed in main + [isolation] + vbp:
        for name, kind, net, devices, deep_nwell in placed.rings:
            listed = [{"name": mos.name, "box": [round(v, 3) for v in script.place(mos.outline())]}
                      for mos in devices]
            record = {"name": name, "type": kind, "net": net}
            if deep_nwell:
                record["deep_nwell"] = deep_nwell
            rings.append(record | {"devices": listed})
    return script.text(gds_path), rings
