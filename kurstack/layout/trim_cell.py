from . import LayoutError
from .magic import (CONTACT, METAL_INSET, MV_TAP_WIDTH, MV_TO_NWELL, NWELL_RING, NWELL_STRIP,
                    PTAP_TO_NWELL, STRIP_PITCH_EXTRA, TAP_WIDTH, Mos, Script, bounds, centred, grow,
                    horizontal, isolation, rect, resistor_generator, ring, snap, vertical, via1,
                    via2)

CELL = "opamp33_trim"
BITS = 5

# array slices, one unit sink a slice, with the diffusion bottoms one pitch apart
UNIT_WIDTH = 1.0
SWITCH_SIZE = (0.42, 0.5)
SLICE_PITCH = 2.0
UNIT_TO_RING = 0.45
UNIT_TO_SWITCH = 1.2
UNIT_TO_TAP = 0.32
SWITCH_GAP = 0.3
SWITCH_RISE = 0.62
TRACK_PITCH = 0.6
GUTTER_PITCH = 0.55
TRACK = 0.3
CHANNEL_MARGIN = 0.6
RING_MARGIN = 0.6

# lanes from the switches to the tracks, measured from the bottom of the unit diffusion
S_LANE = (0.15, 0.45)
TRIM_LANE = (1.2, 1.43)
TRIMB_LANE = (1.62, 1.9)

# the kit's cap_mim_m3_1 has its bottom plate on met3 from -3.18 um to 3.18 um about its origin
# and its top plate on met4 from -2.785 um to 1.325 um, with the bottom plate's own met4 contact
# to the right. The met3 island that lands the top plate must keep 1.34 um from the capm (capm.11).
CAP_PLATE = (3.18, 2.45)
CAP_TOP_LEFT = -2.785
CAP_ISLAND = -4.6
CAP_PITCH = 5.4
CAP_COLUMNS = 2

# routing channels under the array: met3 tracks, met2 risers
CHANNEL_PITCH = 0.75
CHANNEL_TRACK = 0.4
RISER = 0.2


def via3(script, x, y):
    """met3 to met4 at one point."""
    script.paint("metal3", centred(x, y, 0.5, 0.5))
    script.paint("via3", centred(x, y, 0.32, 0.32))
    script.paint("metal4", centred(x, y, 0.42, 0.42))


class Cap:
    """The kit's cap_mim_m3_1, drawn round its own origin."""

    def __init__(self, params):
        self.w, self.l = float(params["w"]), float(params["l"])
        if (self.w, self.l) != (4.5, 4.5):
            raise LayoutError(f"the steering capacitors are drawn 4.5 x 4.5 um, not {self.w:g} x {self.l:g}")

    def parameters(self):
        return {"w": self.w, "l": self.l}

    def origin(self):
        return 0.0

    def outline(self):
        return (-CAP_PLATE[0], -CAP_PLATE[1], CAP_PLATE[0], CAP_PLATE[1])


def interleave(diode_fingers):
    """The groups of the array as pairs, nearest the middle first: bit 0 with a dummy, then the
    pairs of every other group spread evenly over the distance from the middle."""
    groups = {f"bit{bit}": 2 ** bit // 2 for bit in range(1, BITS)}
    groups["diode"] = diode_fingers // 2
    total = sum(groups.values())
    ideal = sorted(((k + 0.5) * total / count, name) for name, count in groups.items() for k in range(count))
    return [("bit0", "dummy")] + [(name, name) for _, name in ideal]


def columns(diode_fingers):
    """Slice kinds of the left and right columns from the bottom, a dummy at each end. The right
    column sits half a pitch higher, so left slice k and right slice n - k lie symmetrically about
    the middle of the array."""
    pairs = interleave(diode_fingers)
    n = len(pairs) + 1
    middle = (n + 0.5) / 2
    left, right = ["dummy"] * (n + 1), ["dummy"] * (n + 1)
    slices = sorted(range(1, n), key=lambda k: (abs(k - middle), k))
    for k, (mine, partner) in zip(slices, pairs):
        left[k], right[n - k] = mine, partner
    return left, right


def check_array_sizes(trim):
    unit, diode, switch = trim["unit"], trim["unit_diode"], trim["switch"]
    if int(diode["fingers"]) % 2:
        raise LayoutError(f"[trim.unit_diode] fingers = {diode['fingers']}, but the array pairs them"
                          " about its middle")
    if int(unit["fingers"]) != 1 or int(unit["units"]) != 1 or int(diode["units"]) != 1:
        raise LayoutError("the array draws every unit sink and diode finger as a device of its own")
    if (float(unit["w"]), float(unit["l"])) != (float(diode["w"]), float(diode["l"])):
        raise LayoutError("the unit diode's fingers must be the size of a unit sink")
    if float(unit["w"]) != UNIT_WIDTH or (float(switch["w"]), float(switch["l"])) != SWITCH_SIZE:
        raise LayoutError(f"the array's slices are drawn for units {UNIT_WIDTH} um wide and switches "
                          f"{SWITCH_SIZE[0]} x {SWITCH_SIZE[1]} um")


class Side:
    """One column of the array, drawn in the frame of the left column and mirrored about the
    channel for the right one: unit sinks, tap column, switch pair, then the channel."""

    def __init__(self, trim, mirror=None):
        unit, switch = trim["unit"], trim["switch"]
        self.unit, self.switch, self.mirror = unit, switch, mirror
        self.sign = 1 if mirror is None else -1
        self.rise = 0.0 if mirror is None else SLICE_PITCH / 2
        self.half = Mos.width(unit["l"], 1) / 2
        switch_width = Mos.width(switch["l"], 1)
        msa = self.half + UNIT_TO_SWITCH + switch_width / 2
        msb = msa + switch_width + SWITCH_GAP
        pitch = float(switch["l"]) + STRIP_PITCH_EXTRA
        self.channel_start = msb + switch_width / 2 + CHANNEL_MARGIN
        self.msa, self.msb = self.x(msa), self.x(msb)
        self.la, self.lb = self.x(msa + pitch / 2), self.x(msb - pitch / 2)
        self.unit_x = self.x(0.0)
        self.ring = self.x(-self.half - UNIT_TO_RING)
        self.tap = sorted((self.x(self.half + UNIT_TO_TAP), self.x(self.half + UNIT_TO_TAP + TAP_WIDTH)))

        # S tracks in a gutter left of each capacitor column over the units. The caps are not
        # mirrored, so the right column keeps the left column's order from the left.
        start = -self.half + 0.59 if self.sign > 0 else self.x(self.half) + 0.34
        self.gutters, self.caps = [], []
        for column in range(CAP_COLUMNS):
            self.gutters.append([snap(start + b * GUTTER_PITCH) for b in range(BITS)])
            self.caps.append(snap(self.gutters[-1][-1] - CAP_ISLAND))
            start = self.caps[-1] + CAP_PLATE[0] + 0.65
        self.spine = snap(self.gutters[1][-1] + 0.85)

    def x(self, value):
        return value if self.mirror is None else 2 * self.mirror - value

    def s_tracks(self, bit):
        return [gutter[bit] for gutter in self.gutters]


def slice_names(left, right):
    """Device name, strip net at the switch end, and bit of every slice of both columns."""
    counts, names = {}, ([], [])
    for column, order in enumerate((left, right)):
        for kind in order:
            index = counts.get(kind, 0)
            counts[kind] = index + 1
            if kind.startswith("bit"):
                bit = int(kind[3:])
                names[column].append((f"MU{bit}_{index}_00", f"S{bit}", bit, index))
            elif kind == "diode":
                names[column].append((f"MUD_{index:02d}", "D", None, index))
            else:
                names[column].append((f"MDU_{index}", "VSS", None, index))
    return names


def draw_slice(script, side, tracks, k, name, inner, bit, index):
    """One unit sink with its outer strip tied to the ring; with a bit, its switch pair and lanes."""
    unit, switch = side.unit, side.switch
    y0 = k * SLICE_PITCH + side.rise
    yc = y0 + UNIT_WIDTH / 2
    strips = ["VSS", inner][::side.sign]
    mos = Mos(unit["model"], UNIT_WIDTH, unit["l"], 1, x=side.unit_x, y=yc, top=True, bottom=False,
              name=name, strip_nets=strips, gate_net="VSS" if inner == "VSS" else "D")
    script.mos(mos)
    devices = [(name, mos.outline())]
    outer = mos.strips[strips.index("VSS")]
    script.paint("locali", rect(side.ring - 0.2 * side.sign, y0 + 0.3, outer + 0.085 * side.sign,
                                y0 + UNIT_WIDTH - 0.3))

    # a dummy's strips and a diode finger's drain joined to the gate contacts, the gates to D
    band = mos.gate_met1(1)
    if inner != "VSS":
        via1(script, side.spine, (band[1] + band[3]) / 2)
    if bit is None:
        for x in (mos.strips if inner == "VSS" else [mos.strips[strips.index("D")]]):
            script.paint("metal1", rect(x - 0.115, yc, x + 0.115, band[3]))
            if x < band[0]:
                script.paint("metal1", rect(x - 0.115, band[1], band[0] + 0.05, band[3]))
            else:
                script.paint("metal1", rect(band[2] - 0.05, band[1], x + 0.115, band[3]))
        return devices

    # switch pair, MSA between S and LA and MSB between LB and S
    yb = y0 + SWITCH_RISE
    ys = yb + SWITCH_SIZE[0] / 2
    msa = Mos(switch["model"], switch["w"], switch["l"], 1, x=side.msa, y=ys, top=True, bottom=False,
              name=f"MSA{bit}_{index}_00")
    msb = Mos(switch["model"], switch["w"], switch["l"], 1, x=side.msb, y=ys, top=True, bottom=False,
              name=f"MSB{bit}_{index}_00")
    for device in (msa, msb):
        script.mos(device)
        devices.append((device.name, device.outline()))
    via1(script, side.la, ys)
    via1(script, side.lb, ys)

    # S lane from the gutters over the unit to the far switch, under the pair
    far, near = (0, 1) if side.sign > 0 else (1, 0)
    s_strips = [msa.strips[far], msb.strips[near]]
    ends = side.s_tracks(bit) + s_strips
    script.paint("metal1", rect(min(ends) - 0.16, y0 + S_LANE[0], max(ends) + 0.16, y0 + S_LANE[1]))
    for x in s_strips:
        script.paint("metal1", rect(x - 0.115, y0 + S_LANE[0], x + 0.115, yb + 0.1))
    for x in side.s_tracks(bit):
        via1(script, x, y0 + sum(S_LANE) / 2)

    # gate lanes into the channel, MSA's over MSB's
    trim_track, trimb_track = tracks[f"TRIM{bit}"], tracks[f"TRIMB{bit}"]
    gate = msb.gate_met1(1)
    script.paint("metal1", rect(gate[0] if side.sign > 0 else gate[2], y0 + TRIM_LANE[0],
                                trim_track + 0.16 * side.sign, y0 + TRIM_LANE[1]))
    via1(script, trim_track, y0 + sum(TRIM_LANE) / 2)
    script.paint("metal1", rect(side.msa - 0.15, y0 + TRIM_LANE[0], side.msa + 0.15, y0 + TRIMB_LANE[1]))
    script.paint("metal1", rect(side.msa - 0.15 * side.sign, y0 + TRIMB_LANE[0],
                                trimb_track + 0.16 * side.sign, y0 + TRIMB_LANE[1]))
    via1(script, trimb_track, y0 + sum(TRIMB_LANE) / 2)
    return devices


def draw_caps(script, sides, trim, capped, bottom, top, ring_top):
    """Capacitor columns over the units, each top plate landed on its bit's S track in the gutter
    left of its column."""
    cap = Cap(trim["steer_capacitor"])
    rows = -(-len(capped) // (CAP_COLUMNS * len(sides)))
    extent = (rows - 1) * CAP_PITCH + CAP_PITCH / 2 + 2 * CAP_PLATE[1]
    start = (bottom + top - extent) / 2 + CAP_PLATE[1]
    places = [(side, column, start + r * CAP_PITCH + column * CAP_PITCH / 2)
              for side in sides for column in range(CAP_COLUMNS) for r in range(rows)]
    if len(places) < len(capped):
        raise LayoutError(f"{len(capped)} steering capacitors do not fit {len(places)} places over the array")
    counts = {}
    for (side, column, y), bit in zip(places, capped):
        index = counts.get(bit, 0)
        counts[bit] = index + 1
        x, island = side.caps[column], side.gutters[column][bit]
        script.device("sky130_fd_pr__cap_mim_m3_1", f"CS{bit}_{index}", x, snap(y), cap)

        # the landing sits midway between two S lanes, clear of their vias on the same track
        lane = side.rise + sum(S_LANE) / 2 + SLICE_PITCH / 2
        landing = snap(lane + round((y - lane) / SLICE_PITCH) * SLICE_PITCH)
        via2(script, island, landing, metal3=0.5)
        via3(script, island, landing)
        script.paint("metal4", horizontal(island - 0.21, x + CAP_TOP_LEFT + 0.4, landing, 0.42))

    # bottom plates joined on met3 and landed on the ring's top side
    for side in sides:
        for column, x in enumerate(side.caps):
            low = start + column * CAP_PITCH / 2 - CAP_PLATE[1]
            script.paint("metal3", rect(x - CAP_PLATE[0], low, x + CAP_PLATE[0], ring_top + 0.25))
            for dx in (-2.0, 0.0, 2.0):
                via1(script, x + dx, ring_top)
                via2(script, x + dx, ring_top, metal3=0.5)


def draw_array(script, trim):
    check_array_sizes(trim)
    left_order, right_order = columns(int(trim["unit_diode"]["fingers"]))
    left = Side(trim)
    names = [f"TRIM{b}" for b in range(BITS)] + [f"TRIMB{b}" for b in range(BITS)]
    tracks = {name: snap(left.channel_start + i * TRACK_PITCH) for i, name in enumerate(names)}
    right = Side(trim, mirror=(tracks[names[0]] + tracks[names[-1]]) / 2)
    sides = (left, right)

    devices, capped = [], []
    for side, column in zip(sides, slice_names(left_order, right_order)):
        for k, (name, inner, bit, index) in enumerate(column):
            devices += draw_slice(script, side, tracks, k, name, inner, bit, index)
            if bit is not None:
                capped.append(bit)
    slices = len(left_order)
    last_band = (slices - 2) * SLICE_PITCH + UNIT_WIDTH + 0.275

    # S tracks joined across the array below the bottom dummies
    joins = {b: -0.5 - b * 0.5 for b in range(BITS)}
    for b, y in joins.items():
        xs = [x for side in sides for x in side.s_tracks(b)]
        script.paint("metal1", horizontal(min(xs) - 0.16, max(xs) + 0.16, y, 0.23))
        for side in sides:
            for x in side.s_tracks(b):
                via1(script, x, y)
                script.paint("metal2", vertical(x, y, last_band + SLICE_PITCH, TRACK))

    # LA and LB joined over the channel above the last switches
    top_lane = (slices - 2) * SLICE_PITCH + right.rise + TRIMB_LANE[1] + 0.4
    for lane, net in enumerate(("LA", "LB")):
        y = top_lane + 0.5 * lane
        xs = [getattr(side, net.lower()) for side in sides]
        script.paint("metal1", horizontal(min(xs) - 0.16, max(xs) + 0.16, y, 0.23))
        for x in xs:
            via1(script, x, y)
            script.paint("metal2", vertical(x, SLICE_PITCH, y, TRACK))

    # ring, with a tap column on li alone beside each column's switches for the lanes to cross
    bottom = joins[BITS - 1] - 0.4
    ring_top = max(top_lane + 1.0, (slices - 1) * SLICE_PITCH + right.rise + UNIT_WIDTH + 1.0)
    inner = (left.ring, bottom, right.ring, ring_top)
    outer = ring(script, inner, "ptap")
    for side in sides:
        column = rect(side.tap[0], outer[1], side.tap[1], outer[3])
        middle = (column[0] + column[2]) / 2
        script.paint("psubdiff", column)
        script.paint("psubdiffcont", rect(middle - CONTACT / 2, outer[1] + 0.12, middle + CONTACT / 2,
                                          outer[3] - 0.12))
        script.paint("locali", grow(column, -METAL_INSET))

        # D spine over the units, down past the ring
        script.paint("metal2", vertical(side.spine, outer[1] - 0.5, last_band + side.rise, TRACK))

    draw_caps(script, sides, trim, capped, bottom, ring_top, ring_top + TAP_WIDTH / 2)

    # ports of the load nodes on met2 up to the top edge, gate tracks down past the ring
    for net, side in (("LA", left), ("LB", right)):
        x = getattr(side, net.lower())
        script.paint("metal2", vertical(x, top_lane, outer[3], TRACK))
        script.port(net, "metal2", vertical(x, outer[3] - 0.5, outer[3], TRACK))
    for name, x in tracks.items():
        script.paint("metal2", vertical(x, outer[1] - 0.5, last_band + SLICE_PITCH + right.rise, TRACK))

    return {"devices": devices, "outer": outer, "tracks": tracks,
            "d": [(side.spine, outer[1] - 0.5) for side in sides]}


class Channel:
    """Horizontal met3 tracks, one a net, reached by met2 risers from the rows above and below."""

    def __init__(self, script, top, nets):
        self.script = script
        self.y = {net: snap(top - CHANNEL_PITCH / 2 - i * CHANNEL_PITCH) for i, net in enumerate(nets)}
        self.bottom = top - len(nets) * CHANNEL_PITCH
        self.spans = {}
        self.risers = []

    def reach(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def riser(self, net, x, y, via=True):
        """met2 from a via on met1 at (x, y) to the net's track."""
        track = self.y[net]
        if via:
            via1(self.script, x, y)
        self.script.paint("metal2", vertical(x, min(y, track), max(y, track), RISER))
        self.land(net, x)
        self.risers.append((net, x, min(y, track), max(y, track)))

    def land(self, net, x):
        self.script.paint("metal2", centred(x, self.y[net], 0.4, 0.4))
        self.script.paint("via2", centred(x, self.y[net], 0.28, 0.28))
        self.reach(net, x)

    def finish(self):
        for net, (low, high) in self.spans.items():
            high = max(high, low + 0.6)
            self.script.paint("metal3", horizontal(low - 0.25, high + 0.25, self.y[net], CHANNEL_TRACK))

    def track(self, net, x0, x1):
        return horizontal(x0, x1, self.y[net], CHANNEL_TRACK)


def check_risers(channels):
    risers = [r for channel in channels for r in channel.risers]
    for i, (net, x, y0, y1) in enumerate(risers):
        for other, ox, oy0, oy1 in risers[i + 1:]:
            if other != net and abs(x - ox) < 0.55 and y0 < oy1 + 0.3 and oy0 < y1 + 0.3:
                raise LayoutError(f"risers of {net} at x = {x:.2f} and {other} at x = {ox:.2f} collide")


class Part:
    """One device of a block row: its kit parameters, strip nets and gate net."""

    def __init__(self, name, params, strips, gate, gap=1.2):
        self.name, self.params = name, params
        self.strips, self.gate, self.gap = strips, gate, gap
        self.fingers = len(strips) - 1
        sized = int(params.get("fingers", 1)) * int(params.get("units", 1))
        if sized != self.fingers:
            raise LayoutError(f"{name}: the sizing gives {sized} fingers, but the cell draws {self.fingers}")


def place_row(script, parts, x, bottom):
    """Devices side by side with their diffusion bottoms on one line, gate contacts on top."""
    devices = []
    for part in parts:
        params = part.params
        size = Mos.width(params["l"], part.fingers)
        w = float(params["w"])
        mos = Mos(params["model"], w, params["l"], part.fingers, x=x + size / 2, y=bottom + w / 2,
                  top=True, bottom=False, name=part.name, strip_nets=part.strips, gate_net=part.gate)
        script.mos(mos)
        devices.append(mos)
        x += size + part.gap
    return devices


def strap_row(script, devices, body, ring_inner, channel, local=()):
    """Body strips down to the ring, drains and gates up to the channel, except the terminals in
    local, which the caller wires. A gate on one of its own strips is tied to it on met1, and a
    short gate is landed left of the device."""
    for mos in devices:
        band = mos.gate_met1(1)
        if mos.nf > 1:
            script.paint("metal1", band)
        band_y = (band[1] + band[3]) / 2
        middle = (mos.diff_bottom + mos.diff_top) / 2
        for k, net in enumerate(mos.strip_nets):
            x = mos.strips[k]
            if net == body:
                script.paint("locali", rect(x - 0.085, ring_inner[1] - 0.1, x + 0.085, mos.diff_bottom + 0.05))
            elif net == mos.gate_net:
                script.paint("metal1", rect(x - 0.115, middle, x + 0.115, band[3]))
                edge = band[2] - 0.05 if k > 0 else band[0] + 0.05
                script.paint("metal1", rect(edge, band[1], x + (0.115 if k > 0 else -0.115), band[3]))
                if (mos.name, k) not in local:
                    channel.riser(net, x, middle)
            elif (mos.name, k) not in local:
                channel.riser(net, x, middle)
        if mos.gate_net in mos.strip_nets or mos.gate_net == body or (mos.name, "gate") in local:
            continue
        if mos.l >= 1.5:
            channel.riser(mos.gate_net, mos.gates[0], band_y)
        else:
            x = mos.strips[0] - 0.45
            script.paint("metal1", rect(x - 0.16, band[1], band[2], band[3]))
            channel.riser(mos.gate_net, x, band_y)


def block_ring(script, devices, tap, side=0.6, below=0.5, above=0.5, width=None):
    width = width or (MV_TAP_WIDTH if tap.startswith("mv") else TAP_WIDTH)
    inner = rect(min(m.outline()[0] for m in devices) - side, min(m.diff_bottom for m in devices) - below,
                 max(m.outline()[2] for m in devices) + side, max(m.outline()[3] for m in devices) + above)
    outer = ring(script, inner, tap, width)
    return inner, outer


def ring_riser(channel, net, outer, x, width):
    """A riser from a ring's top side."""
    channel.riser(net, x, outer[3] - width / 2)


def row_height(parts, above, width):
    """Height of a block ring's top above the diffusion bottoms of its row."""
    reach = lambda part: 0.045 if "pfet" in part.params["model"] else 0.0
    return max(float(part.params["w"]) + 0.44 + reach(part) for part in parts) + above + width


def draw_inverters(script, trim, channel, x, top):
    """MIN and the power-down switches on the substrate, then MIP in their own VDDL well."""
    n, p, q = trim["inverter_n"], trim["inverter_p"], trim["discharge"]

    # MQX drains on its left strip, which keeps its riser clear of the gate tracks coming down
    # from the array
    nmos = [Part(f"MIN{b}_00", n, ["VSS", f"TRIMB{b}"], f"TRIM{b}") for b in range(BITS)]
    nmos += [Part("MQGB_00", q, ["VSS", "GB"], "PD"), Part("MQPA_00", q, ["VSS", "PA"], "PD"),
             Part("MQX_00", q, ["X", "VSS"], "PD"), Part("MQD_00", q, ["VSS", "D"], "PD")]
    pmos = [Part(f"MIP{b}_00", p, ["VDDL", f"TRIMB{b}"], f"TRIM{b}") for b in range(BITS)]
    above = 0.5
    bottom = top - max(row_height(nmos, above, MV_TAP_WIDTH), row_height(pmos, above, MV_TAP_WIDTH))

    substrate = place_row(script, nmos, x, bottom)
    inner, outer = block_ring(script, substrate, "mvptap", above=above)
    switches = [mos for mos in substrate if mos.name.startswith("MQ")]
    first, last = switches[0].gate_met1(1), switches[-1].gate_met1(1)
    script.paint("metal1", rect(first[0], first[1], last[2], first[3]))
    strap_row(script, substrate, "VSS", inner, channel, {(mos.name, "gate") for mos in switches[1:]})
    ring_riser(channel, "VSS", outer, switches[0].strips[0], MV_TAP_WIDTH)

    pfets = place_row(script, pmos, outer[2] + 1.0 + MV_TAP_WIDTH + 0.6, bottom)
    p_inner, p_outer = block_ring(script, pfets, "mvntap", above=above)
    strap_row(script, pfets, "VDDL", p_inner, channel)
    well = grow(p_outer, 0.5)
    script.paint("nwell", well)
    return substrate + pfets, outer, p_outer, well


def draw_mirror(script, trim, channel, x, top):
    """MTG and the replica's pmos mirror in one VDDH well."""
    gate_source, mirror = trim["gate_source"], trim["mirror"]
    parts = [Part("MTG_00", gate_source, ["VDDH", "GB"], "VBPM"),
             Part("MPA_00", mirror, ["VDDH", "PA"], "PA"),
             Part("MPB_00", mirror, ["VDDH", "X"], "PA"),
             Part("MPX_00", mirror, ["VDDH", "X"], "X"),
             Part("MPO_00", mirror, ["VDDH", "D"], "X")]
    above = 0.5
    bottom = top - 0.5 - row_height(parts, above, MV_TAP_WIDTH)
    devices = place_row(script, parts, x, bottom)
    inner, outer = block_ring(script, devices, "mvntap", above=above)
    strap_row(script, devices, "VDDH", inner, channel)
    ring_riser(channel, "VDDH", outer, inner[0] + 0.3, MV_TAP_WIDTH)
    well = grow(outer, 0.5)
    script.paint("nwell", well)
    return devices, outer, well


class Resistor:
    """The kit's xhigh_po generator, one straight segment round its origin."""

    def __init__(self, params):
        self.w, self.l = float(params["w"]), float(params["l"])
        self.generator = resistor_generator(params["model"], self.w)
        if self.w != 0.35:
            raise LayoutError(f"RT is drawn 0.35 um wide, not {self.w:g} um")
        self.half_height = self.l / 2 + 2.08

    def parameters(self):
        return {"w": self.w, "l": self.l, "guard": 0}

    def origin(self):
        return 0.0

    def outline(self):
        return (-0.64, -self.half_height - 0.2, 0.64, self.half_height + 0.2)

    def ends(self):
        inner = self.l / 2 - 0.08
        return (-self.half_height + 0.1, -inner), (inner, self.half_height - 0.1)


def draw_replica(script, trim, channel, x, top):
    """The replica's pair in an isolated p-well on TR, each cascode in its own p-well on its source,
    all in one deep n-well; then MG, MRT and RT on the substrate."""
    replica, cascode = trim["replica"], trim["replica_cascode"]
    mca = [Part("MCA_00", cascode, ["RA", "PA", "RA"], "VBC1")]
    mcb = [Part("MCB_00", cascode, ["RB", "X", "RB"], "VBC1")]
    pair = [Part("MRA_00", replica, ["RA", "TR"], "GA", gap=1.6), Part("MRB_00", replica, ["TR", "RB"], "GB")]
    side, above = 0.8, 0.6
    cascode_top = row_height(mca, above, MV_TAP_WIDTH) + MV_TO_NWELL
    pair_top = row_height(pair, 0.5, TAP_WIDTH) + PTAP_TO_NWELL
    bottom = top - NWELL_RING - max(cascode_top, pair_top)
    below = 0.5

    # wells from the left: RA, TR, RB
    cursor = x + NWELL_RING + MV_TO_NWELL + MV_TAP_WIDTH + side
    left = place_row(script, mca, cursor, bottom)
    ra_inner, ra_outer = block_ring(script, left, "mvptap", side=side, below=below, above=above)
    cursor = ra_outer[2] + MV_TO_NWELL + NWELL_STRIP + PTAP_TO_NWELL + TAP_WIDTH + 0.6
    middle = place_row(script, pair, cursor, bottom)
    tr_inner, tr_outer = block_ring(script, middle, "ptap", side=0.6, below=below, above=0.5)
    cursor = tr_outer[2] + PTAP_TO_NWELL + NWELL_STRIP + MV_TO_NWELL + MV_TAP_WIDTH + side
    right = place_row(script, mcb, cursor, bottom)
    rb_inner, rb_outer = block_ring(script, right, "mvptap", side=side, below=below, above=above)

    mra, mrb = middle
    strap_row(script, left, "RA", ra_inner, channel)
    strap_row(script, right, "RB", rb_inner, channel)
    strap_row(script, middle, "TR", tr_inner, channel, {("MRA_00", 0), ("MRB_00", 1)})
    ring_riser(channel, "TR", tr_outer, (mra.diff()[2] + mrb.diff()[0]) / 2, TAP_WIDTH)

    # pair drains across the n-well strips to their cascodes' rings
    y = (mra.diff_bottom + mra.diff_top) / 2 - 1.0
    for x0, x1 in ((mra.strips[0], ra_outer[2] - MV_TAP_WIDTH / 2),
                   (mrb.strips[-1], rb_outer[0] + MV_TAP_WIDTH / 2)):
        via1(script, x0, y)
        via1(script, x1, y)
        script.paint("metal2", horizontal(x0, x1, y, RISER + 0.1))

    # isolation as in the input cell: n-well ring with its n-tap, strips between the p-wells
    region = bounds([grow(ra_outer, MV_TO_NWELL), grow(tr_outer, PTAP_TO_NWELL), grow(rb_outer, MV_TO_NWELL)])
    nwell, outer = isolation(script, region, [
        (ra_outer[2] + MV_TO_NWELL, region[1], tr_outer[0] - PTAP_TO_NWELL, region[3]),
        (tr_outer[2] + PTAP_TO_NWELL, region[1], rb_outer[0] - MV_TO_NWELL, region[3])])
    ring_riser(channel, "VDDH", outer, outer[0] + 0.6, TAP_WIDTH)

    # MG, MRT and RT on the substrate right of the deep n-well
    gate_diode, tail = trim["gate_diode"], trim["replica_tail"]
    substrate = [Part("MG_00", gate_diode, ["VSS", "GA"], "GA"), Part("MRT_00", tail, ["VSS", "TR"], "IBIAS")]
    resistor = Resistor(trim["resistor"])
    start = nwell[2] + 2.0
    devices = place_row(script, substrate, start, bottom)
    rx = devices[-1].diff()[2] + 1.6
    ry = bottom + resistor.half_height + 0.2
    script.device(resistor.generator, "RT", rx, ry, resistor)
    inner = rect(devices[0].outline()[0] - 0.6, bottom - below, rx + 1.2,
                 max(ry + resistor.half_height + 0.5, max(m.outline()[3] for m in devices) + 0.5))
    outer = ring(script, inner, "ptap")
    strap_row(script, devices, "VSS", inner, channel)
    ring_riser(channel, "VSS", outer, inner[0] + 0.3, TAP_WIDTH)
    (low0, low1), (high0, high1) = resistor.ends()
    channel.riser("GB", rx, ry + (high0 + high1) / 2)
    jog = ry + (low0 + low1) / 2
    via1(script, rx, jog)
    script.paint("metal2", horizontal(rx, rx + 0.8, jog, RISER + 0.1))
    channel.riser("GA", rx + 0.8, jog, via=False)

    return {"cascodes": (left[0], right[0]), "pair": middle, "substrate": devices}


def draw(design, gds_path):
    trim = design["trim"]
    script = Script(CELL)
    array = draw_array(script, trim)
    tracks, array_outer = array["tracks"], array["outer"]
    left = array_outer[0]

    # channel under the array, the array's gate tracks, D and VSS coming down to it
    gates = [f"TRIM{b}" for b in range(BITS)] + [f"TRIMB{b}" for b in range(BITS)]
    first = Channel(script, array_outer[1] - 0.6, gates + ["D", "VSS", "GB", "PA", "X", "PD"])
    for name in gates:
        first.riser(name, tracks[name], array_outer[1] - 0.5, via=False)
    for x, y in array["d"]:
        first.riser("D", x, y, via=False)
    first.riser("VSS", array_outer[2] - TAP_WIDTH / 2, array_outer[1] + TAP_WIDTH / 2)

    inverters, n_outer, p_outer, p_well = draw_inverters(script, trim, first, left + 0.15, first.bottom - 0.4)
    second = Channel(script, min(n_outer[1], p_well[1]) - 0.6, ["VDDL", "VDDH", "VBPM", "GB", "PA", "X", "D"])
    second.riser("VDDL", p_outer[0] + 0.6, p_outer[1] + MV_TAP_WIDTH / 2)
    mirror, _, m_well = draw_mirror(script, trim, second, left + 0.15, second.bottom - 0.4)
    third = Channel(script, m_well[1] - 0.6, ["VDDH", "VBC1", "IBIAS", "GA", "GB", "TR", "PA", "X", "VSS"])
    replica = draw_replica(script, trim, third, left, third.bottom - 0.6)
    check_risers((first, second, third))

    # columns right of the rows join the channels
    bypass = array_outer[2] - 0.4
    for net, channels in (("GB", (first, second, third)), ("PA", (first, second, third)),
                          ("X", (first, second, third)), ("D", (first, second)), ("VSS", (first, third)),
                          ("VDDH", (second, third))):
        ys = [channel.y[net] for channel in channels]
        script.paint("metal2", vertical(bypass, min(ys), max(ys), RISER + 0.1))
        for channel in channels:
            channel.land(net, bypass)
        bypass -= 0.6

    # pins on the channel tracks, run out to the left edge
    edge = bounds(script.extent)[0]
    pins = [(f"TRIM{b}", first) for b in range(BITS)] + [("PD", first), ("VDDL", second), ("VDDH", second),
                                                         ("VBPM", second), ("VBC1", third), ("IBIAS", third)]
    for name, channel in pins:
        channel.reach(name, edge + 0.25)
        script.port(name, "metal3", channel.track(name, edge, edge + 0.6))
    for channel in (first, second, third):
        channel.finish()
    script.port("VSS", "metal1", rect(left + 0.04, array_outer[1] + 0.04, left + 0.5, array_outer[1] + 0.37))

    script.origin_at_lower_left()

    def listed(devices):
        return [{"name": name, "box": [round(value, 3) for value in script.place(box)]}
                for name, box in devices]

    def boxes(devices):
        return listed([(mos.name, mos.outline()) for mos in devices])

    n_devices = [mos for mos in inverters if not mos.name.startswith("MIP")]
    p_devices = [mos for mos in inverters if mos.name.startswith("MIP")]
    ra, rb = replica["cascodes"]
    isolated = [ra, rb] + list(replica["pair"])
    rings = [
        {"name": "array", "type": "ptap", "net": "VSS", "devices": listed(array["devices"])},
        {"name": "inverters_n", "type": "ptap", "net": "VSS", "devices": boxes(n_devices)},
        {"name": "inverters_p", "type": "ntap", "net": "VDDL", "devices": boxes(p_devices)},
        {"name": "mirror", "type": "ntap", "net": "VDDH", "devices": boxes(mirror)},
        {"name": "replica_pair", "type": "ptap", "net": "TR", "deep_nwell": "inside",
         "devices": boxes(replica["pair"])},
        {"name": "cascode_a", "type": "ptap", "net": "RA", "deep_nwell": "inside", "devices": boxes([ra])},
        {"name": "cascode_b", "type": "ptap", "net": "RB", "deep_nwell": "inside", "devices": boxes([rb])},
        {"name": "isolation", "type": "ntap", "net": "VDDH", "deep_nwell": "round", "devices": boxes(isolated)},
        {"name": "replica_substrate", "type": "ptap", "net": "VSS", "devices": boxes(replica["substrate"])},
    ]
    return script.text(gds_path), rings
