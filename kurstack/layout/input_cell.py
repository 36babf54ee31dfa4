from . import LayoutError
from .magic import (CONTACT, MV_TAP_WIDTH, MV_TO_NWELL, NWELL_STRIP, PTAP_TO_NWELL,
                    TAP_WIDTH, Mos, Script, bounds, grow, horizontal, isolation, mcon,
                    resistor_generator, ring, shift, tap_strip, vertical, via1)

CELL = "opamp33_input"

# common centroid of the pair, A for M1 and B for M2, a dummy D at each end of each row
TOP_ROW = "DABBAD"
BOTTOM_ROW = "DBAABD"
NAMES = {"A": "M1", "B": "M2", "D": "MD"}

DEVICE_GAP = 0.4
TRACK = 0.4
TRACK_PITCH = 0.7
TRACK_CLEARANCE = 0.2
STUB = 0.29

# tracks between the rows, from the top row down; N1 needs two because the drains of the
# top row's A units and of the bottom row's A units reach it from opposite sides of N2
CHANNEL = ("N1", "N2", "N1 lower", "TAIL")
DRAIN_TRACK = {(1, "A"): "N1", (1, "B"): "N2", (-1, "B"): "N2", (-1, "A"): "N1 lower"}

CASCODE_CLEARANCE = 1.1
GATE_ROOM = 1.5

# bleed resistors, in the spacing and end geometry of the kit's xhigh_po generator
SEGMENT_SPACING = 0.48
SEGMENT_GRID = 0.01
OVERRUN = 0.52
HEAD = 2.16
RESISTOR_TO_TAP = 0.5
RESISTOR_INSET = 0.5
WIRE = 0.3
VIA_MARGIN = 0.3

# Magic measures a snake along its centre line, which adds the segment spacing less w at each
# bend and 0.6 um at each end, and LVS holds that length to the schematic's l. The segments are
# shortened to suit, because segments that merely add up to l come out about 3% long.
MEASURED_END = 0.6




def draw_pair(script, pair):
    w, l, fingers = pair["w"], pair["l"], pair["fingers"]
    if pair["units"] != 4 or fingers % 2:
        raise LayoutError("the pair's layout needs 4 units a side and an even finger count")

    # rows and tracks, from the bottom row's centre
    channel_height = len(CHANNEL) * TRACK_PITCH - (TRACK_PITCH - TRACK)
    row_top = w + 2 * TRACK_CLEARANCE + channel_height
    channel = {name: row_top - w / 2 - TRACK_CLEARANCE - TRACK / 2 - index * TRACK_PITCH
               for index, name in enumerate(CHANNEL)}
    first_gate_track = w / 2 + 0.39 + TRACK_CLEARANCE + TRACK / 2
    gate_track = {"A": first_gate_track, "B": first_gate_track + TRACK_PITCH}

    devices = []
    counters = {kind: 0 for kind in NAMES}
    for pattern, y, side in ((TOP_ROW, row_top, 1), (BOTTOM_ROW, 0.0, -1)):
        x = 0.0
        for kind in pattern:
            nf = pair["dummy_fingers"] if kind == "D" else fingers
            cx = x + Mos.width(l, nf) / 2
            name = f"{NAMES[kind]}_{counters[kind]}"
            mos = Mos(pair["model"], w, l, nf, x=cx, y=y, top=side > 0, bottom=side < 0, name=name)
            x = cx + mos.half_width + DEVICE_GAP
            counters[kind] += 1
            script.mos(mos)
            devices.append((name, mos.outline()))

            # sources straight across the channel, drains to their own track
            channel_end = y - side * (w / 2 - 0.05)
            gate_end = y + side * (w / 2 - 0.05)
            for index, sx in enumerate(mos.strips):
                if kind == "D" or index % 2 == 0:
                    if side > 0:
                        script.paint("locali", vertical(sx, w / 2 - 0.05, channel_end, STUB))
                        mcon(script, sx, channel["TAIL"])
                else:
                    track = channel[DRAIN_TRACK[(side, kind)]]
                    far_edge = track - side * TRACK / 2
                    script.paint("locali", vertical(sx, channel_end, far_edge, STUB))
                    mcon(script, sx, track)

            # a dummy's gate to its own strips, a unit's to its input track
            script.paint("locali", mos.gate_li(side))
            if kind == "D":
                span = mos.strips[-1] - mos.strips[0] + 0.17
                script.paint("locali", vertical(cx, gate_end, y + side * (w / 2 + 0.36), span))
            else:
                track = y + side * gate_track[kind]
                far_edge = track + side * TRACK / 2
                script.paint("locali", vertical(cx, gate_end + side * 0.3, far_edge, STUB))
                mcon(script, cx, track)
    right = x - DEVICE_GAP

    # input tracks above and below the rows, joined left of the array
    inn_x, inp_x = -0.5, -1.2
    joins = {}
    for kind, join_x in (("A", inn_x), ("B", inp_x)):
        reach = gate_track[kind] + TRACK / 2
        for y, side in ((row_top, 1), (0.0, -1)):
            track = y + side * gate_track[kind]
            script.paint("metal1", horizontal(join_x - TRACK / 2, right, track))
        joins[kind] = vertical(join_x, -reach, row_top + reach)
        script.paint("metal1", joins[kind])
    script.port("INN", "metal1", joins["A"])
    script.port("INP", "metal1", joins["B"])

    # channel tracks, the two N1 tracks joined by li1 right of the array
    jumper_x = right + 0.45
    via_x = jumper_x + 0.75
    inner = (inp_x - TRACK / 2 - 0.5, -gate_track["B"] - TRACK / 2 - 0.4,
             via_x + 0.6, row_top + gate_track["B"] + TRACK / 2 + 0.4)
    script.paint("metal1", horizontal(0.0, via_x + 0.16, channel["N1"]))
    script.paint("metal1", horizontal(0.0, via_x + 0.16, channel["N2"]))
    script.paint("metal1", horizontal(0.0, jumper_x + STUB / 2, channel["N1 lower"]))
    script.paint("metal1", horizontal(0.0, inner[2] + 0.2, channel["TAIL"]))
    script.port("TAIL", "metal1", horizontal(0.0, right, channel["TAIL"]))
    script.paint("locali", vertical(jumper_x, channel["N1 lower"], channel["N1"], STUB))
    mcon(script, jumper_x, channel["N1"])
    mcon(script, jumper_x, channel["N1 lower"])
    via1(script, via_x, channel["N1"])
    via1(script, via_x, channel["N2"])

    outer = ring(script, inner, "ptap")
    return {"devices": devices, "outer": outer,
            "n1": (via_x, channel["N1"]), "n2": (via_x, channel["N2"]),
            "n1_track": (0.0, via_x, channel["N1"]), "tail_track": (0.0, right, channel["TAIL"])}


def draw_cascode(script, cascode, name, x, y, side):
    """One cascode in its own p-tap ring; side +1 puts the gate at the top."""
    w = cascode["w"]
    mos = Mos(cascode["model"], w, cascode["l"], cascode["fingers"], x=x, y=y, top=side > 0,
              bottom=side < 0, name=name)
    if mos.nf % 2:
        raise LayoutError("the cascodes need an even finger count")
    script.mos(mos)

    # ring, with room for the gate's via on the gate side
    hw, hh = mos.half_width, w / 2
    inner = [x - hw - CASCODE_CLEARANCE, y - hh - CASCODE_CLEARANCE,
             x + hw + CASCODE_CLEARANCE, y + hh + CASCODE_CLEARANCE]
    if side > 0:
        inner[3] = y + hh + GATE_ROOM
        ring_edge = inner[1]
    else:
        inner[1] = y - hh - GATE_ROOM
        ring_edge = inner[3]

    # sources to the ring, which carries the body, and drains joined on met1 short of it
    strip_end = y - side * (hh - 0.05)
    drain_end = ring_edge + side * 0.3
    for index, sx in enumerate(mos.strips):
        if index % 2 == 0:
            script.paint("locali", vertical(sx, strip_end, ring_edge - side * 0.1, STUB))
        else:
            script.paint("metal1", vertical(sx, y - side * (hh - 0.5), drain_end))
    bar = horizontal(mos.strips[1] - TRACK / 2, mos.strips[-2] + TRACK / 2,
                     drain_end + side * TRACK / 2)
    script.paint("metal1", bar)
    drain = vertical(mos.strips[1], y - side * hh, drain_end)

    # gate contacts joined, then a via to met2
    script.paint("locali", mos.gate_li(side))
    script.paint("metal1", mos.gate_met1(side))
    via_y = y + side * (hh + 0.74)
    script.paint("metal1", vertical(x, y + side * (hh + 0.16), via_y))
    via1(script, x, via_y)

    outer = ring(script, tuple(inner), "mvptap", MV_TAP_WIDTH)
    return {"device": (name, mos.outline()), "outer": outer,
            "gate": (x, via_y), "drain": drain}


class Snake:
    """The kit's xhigh_po generator with snake 1 and guard 0, centred on its origin.

    Segments run up and down at a pitch of w plus 0.48 um. The first segment ends in a contact
    at the bottom and, for an odd count, the last one in a contact at the top. Each contact is
    li1 as wide as the resistor and 2.16 um long, 0.52 um beyond the end of its segment.
    """

    def __init__(self, w, segment, count):
        self.w, self.segment, self.count = w, segment, count
        self.half_width = (count - 1) * (w + SEGMENT_SPACING) / 2 + w / 2
        self.half_height = segment / 2 + OVERRUN + HEAD

    @classmethod
    def fitted(cls, length, w, room):
        """The odd snake with the most segments across room that Magic measures as length."""
        count = int((room + SEGMENT_SPACING) / (w + SEGMENT_SPACING))
        count -= 1 - count % 2
        bends = (count - 1) * (SEGMENT_SPACING - w)
        segment = round((length - bends - 2 * MEASURED_END) / count / SEGMENT_GRID) * SEGMENT_GRID
        snake = cls(w, round(segment, 2), count)
        if count < 3 or segment <= 0 or abs(snake.measured() / length - 1) > 0.002:
            raise LayoutError(f"{length} um of resistor {w} um wide does not fit {room:.2f} um as a snake")
        return snake

    def measured(self):
        return (self.count * self.segment + (self.count - 1) * (SEGMENT_SPACING - self.w)
                + 2 * MEASURED_END)

    def parameters(self):
        return {"w": self.w, "l": self.segment, "nx": self.count, "snake": 1, "guard": 0}

    def origin(self):
        return 0.0

    def outline(self):
        return (-self.half_width, -self.half_height, self.half_width, self.half_height)

    def ends(self):
        x = self.half_width - self.w / 2
        inner = self.half_height - HEAD
        return ((-x - self.w / 2, -self.half_height, -x + self.w / 2, -inner),
                (x - self.w / 2, inner, x + self.w / 2, self.half_height))


def landing(script, end):
    """met1 over a resistor contact, with a column of mcons."""
    x0, y0, x1, y1 = end
    middle = (x0 + x1) / 2
    script.paint("viali", (middle - CONTACT / 2, y0 + 0.12, middle + CONTACT / 2, y1 - 0.12))
    script.paint("metal1", end)
    return middle, (y0 + y1) / 2


def drop(script, start, end, jog):
    """met2 from a via at start to a via at end, across at height jog."""
    (x0, y0), (x1, y1) = start, end
    via1(script, x0, y0)
    script.paint("metal2", vertical(x0, y0, jog, WIRE))
    script.paint("metal2", horizontal(min(x0, x1) - WIRE / 2, max(x0, x1) + WIRE / 2, jog, WIRE))
    script.paint("metal2", vertical(x1, jog, y1, WIRE))
    via1(script, x1, y1)


def draw_bleeds(script, bleed, substrate, pair, m4):
    """RB1 and RB2 side by side under the substrate tap, on the cell's own p-substrate."""
    w = bleed["w"]
    generator = resistor_generator(bleed["model"], w)
    room = (substrate[2] - substrate[0] - 2 * RESISTOR_INSET - SEGMENT_SPACING) / 2
    snake = Snake.fitted(bleed["l"], w, room)

    # RB1 left of RB2, first contacts at the bottom and last at the top
    y = substrate[1] - RESISTOR_TO_TAP - snake.half_height
    middle = (substrate[0] + substrate[2]) / 2
    offset = snake.half_width + SEGMENT_SPACING / 2
    ends = {}
    for name, x in (("RB1", middle - offset), ("RB2", middle + offset)):
        script.device(generator, name, x, y, snake)
        ends[name] = [landing(script, shift(end, x, y)) for end in snake.ends()]

    # tail along the bottom
    (x0, bottom), (x1, _) = ends["RB1"][0], ends["RB2"][0]
    script.paint("metal1", horizontal(x0 - w / 2, x1 + w / 2, bottom, w))

    # met2 from the tail and N1 tracks and from M4's ring, across over the substrate tap
    n2_side = (m4["outer"][0], m4["outer"][2], m4["outer"][1] + MV_TAP_WIDTH / 2)
    jog = (substrate[1] + substrate[3]) / 2
    for (x0, x1, track), end in ((pair["tail_track"], ends["RB2"][0]),
                                 (pair["n1_track"], ends["RB1"][1]),
                                 (n2_side, ends["RB2"][1])):
        x = min(max(end[0], x0 + VIA_MARGIN), x1 - VIA_MARGIN)
        drop(script, (x, track), end, jog)


def draw(design, gds_path):
    script = Script(CELL)
    pair = draw_pair(script, design["input"]["pair"])
    middle = (pair["n1"][1] + pair["n2"][1]) / 2

    # cascode column right of the pair, M3 over M4, across an n-well strip from it
    cascode = design["input"]["cascode"]
    strip_x0 = pair["outer"][2] + PTAP_TO_NWELL
    strip_x1 = strip_x0 + NWELL_STRIP
    half_width = Mos.width(cascode["l"], cascode["fingers"]) / 2
    cx = strip_x1 + MV_TO_NWELL + MV_TAP_WIDTH + CASCODE_CLEARANCE + half_width
    offset = MV_TO_NWELL + NWELL_STRIP / 2 + MV_TAP_WIDTH + GATE_ROOM + cascode["w"] / 2
    m3 = draw_cascode(script, cascode, "M3", cx, middle + offset, -1)
    m4 = draw_cascode(script, cascode, "M4", cx, middle - offset, 1)
    script.port("MIR", "metal1", m3["drain"])
    script.port("OUT1", "metal1", m4["drain"])

    # met2 over the pair's ring to the cascode rings, and between the cascode gates
    side_x = m3["outer"][0] + MV_TAP_WIDTH / 2
    landings = (m3["outer"][1] + 0.6, m4["outer"][3] - 0.6)
    for (x, y), landing in zip((pair["n1"], pair["n2"]), landings):
        script.paint("metal2", horizontal(x - 0.16, side_x + 0.2, y))
        script.paint("metal2", vertical(side_x, y, landing))
        via1(script, side_x, landing)
    script.paint("metal2", vertical(cx, m4["gate"][1], m3["gate"][1]))
    script.port("VBC2", "metal2", vertical(cx, middle - 0.5, middle + 0.5))

    # isolation: deep n-well, n-well ring with its n-tap, n-well strips between the p-wells
    region = bounds([grow(pair["outer"], PTAP_TO_NWELL),
                     grow(m3["outer"], MV_TO_NWELL), grow(m4["outer"], MV_TO_NWELL)])
    nwell, outer = isolation(script, region, [
        (strip_x0, region[1], strip_x1, region[3]),
        (strip_x1, middle - NWELL_STRIP / 2, region[2], middle + NWELL_STRIP / 2)])
    script.port("VDDH", "metal1", (outer[0] + 0.04, outer[1] + 0.04,
                                   outer[2] - 0.04, outer[1] + TAP_WIDTH - 0.04))

    # substrate tap under the cell
    substrate = (nwell[0], nwell[1] - PTAP_TO_NWELL - TAP_WIDTH, nwell[2], nwell[1] - PTAP_TO_NWELL)
    tap_strip(script, substrate, "ptap")
    script.port("VSS", "metal1", grow(substrate, -0.04))
    draw_bleeds(script, design["input"]["bleed"], substrate, pair, m4)

    script.origin_at_lower_left()

    def listed(devices):
        return [{"name": name, "box": [round(value, 3) for value in script.place(box)]}
                for name, box in devices]

    everything = pair["devices"] + [m3["device"], m4["device"]]
    rings = [
        {"name": "pair", "type": "ptap", "net": "TAIL", "deep_nwell": "inside",
         "devices": listed(pair["devices"])},
        {"name": "cascode_m3", "type": "ptap", "net": "N1", "deep_nwell": "inside",
         "devices": listed([m3["device"]])},
        {"name": "cascode_m4", "type": "ptap", "net": "N2", "deep_nwell": "inside",
         "devices": listed([m4["device"]])},
        {"name": "isolation", "type": "ntap", "net": "VDDH", "deep_nwell": "round",
         "devices": listed(everything)},
    ]
    return script.text(gds_path), rings
