from . import LayoutError
from .magic import (CONTACT, METAL_INSET, MV_TAP_WIDTH, TAP_WIDTH, Mos, Script, centred, grow,
                    mcon, rect, ring, snap, tap_strip, via1)

CELL = "opamp33_load"

MIN_LENGTH = 0.5

MIRROR_GAP = 0.62
DIFF_TO_RING = 0.6
BUS = 0.5
GATE_BUS = 0.4
BUS_GAP = 0.4
DRAIN_TO_BUS = 0.42
GATE_TO_BUS = 0.65
BUS_TO_RING = 0.45
VIA = 0.32
HOP_CLEARANCE = 0.4
NWELL_OVER_TAP = 0.18

HV_WELL_SPACING = 2.3
HV_WELL_MARGIN = 1.0
HV_TAP_INSET = 0.5
HV_GAP = 1.6
CASCODE_GAP = 2.0
JOG = 0.78
JOG_DROP = 0.15
OUTPUT_RISE = 1.1


def device(name, params, centre, strip_nets, gate_net):
    l = float(params["l"])
    if l < MIN_LENGTH:
        raise LayoutError(f"{name}: l = {l:g} um is below the {MIN_LENGTH} um drawn here")
    w = float(params["w"])
    return Mos(params["model"], w, l, len(strip_nets) - 1, x=centre, y=w / 2, top=True,
               bottom=False, name=name, strip_nets=strip_nets, gate_net=gate_net)


def width(params, fingers):
    return Mos.width(params["l"], fingers)


def place(script, devices):
    for mos in devices:
        script.mos(mos)


def alternate(fingers, even, odd):
    return [even if k % 2 == 0 else odd for k in range(fingers + 1)]


def mirror_row(params):
    units = int(params["units"])
    if units < 2 or units % 2:
        raise LayoutError(f"[load.mirror] units = {units}, but the ABBA row needs an even count")
    fingers = int(params["fingers"])
    dummy_fingers = int(params["dummy_fingers"])
    order = "D" + "ABBA" * (units // 2) + "D"

    devices, counts, x = [], {"A": 0, "B": 0, "D": 0}, 0.0
    for kind in order:
        if kind == "D":
            size = width(params, dummy_fingers)
            nets, gate, prefix = ["VDDH"] * (dummy_fingers + 1), "VDDH", "MD"
        else:
            size = width(params, fingers)
            drain, prefix = ("LA", "M5") if kind == "A" else ("LB", "M6")
            nets, gate = alternate(fingers, "VDDH", drain), "MIR"
        devices.append(device(f"{prefix}_{counts[kind]}", params, x + size / 2, nets, gate))
        counts[kind] += 1
        x += size + MIRROR_GAP
    return devices


def draw_mirror(script, devices):
    top = max(device.diff_top for device in devices)
    level_la = (-DRAIN_TO_BUS - BUS, -DRAIN_TO_BUS)
    level_lb = (level_la[0] - BUS_GAP - BUS, level_la[0] - BUS_GAP)
    level_mir = (top + GATE_TO_BUS, top + GATE_TO_BUS + GATE_BUS)
    via_x = snap(devices[-1].diff()[2] + DIFF_TO_RING + VIA / 2)
    inner = rect(devices[0].diff()[0] - DIFF_TO_RING, level_lb[0] - BUS_GAP,
                 via_x + VIA / 2 + BUS_TO_RING, level_mir[1] + BUS_TO_RING)
    ring_bottom = inner[1] - TAP_WIDTH / 2
    ring_top = inner[3] + TAP_WIDTH / 2

    # straps: sources to the ring, A drains on met1, B drains on li1 under the LA bus
    starts = {}
    for device in devices:
        for k, net in enumerate(device.strip_nets):
            strip = device.strip_li(k)
            if net == "VDDH":
                script.paint("locali", rect(strip[0], ring_bottom, strip[2], strip[1]))
            elif net == "LA":
                metal = device.strip_met1(k)
                script.paint("metal1", rect(metal[0], level_la[0], metal[2], metal[1]))
                starts.setdefault("LA", metal[0])
            else:
                script.paint("locali", rect(strip[0], level_lb[0], strip[2], strip[1]))
                mcon(script, device.strips[k], sum(level_lb) / 2)
                starts.setdefault("LB", strip[0] - 0.1)
        for j in range(device.nf):
            if device.gate_net == "VDDH":
                pad = device.pad_li(j)
                script.paint("locali", rect(pad[0], pad[1], pad[2], ring_top))
            else:
                pad = device.pad_met1(j)
                script.paint("metal1", rect(pad[0], pad[1], pad[2], level_mir[1]))
                starts.setdefault("MIR", pad[0])

    buses = {}
    for net, level in (("LA", level_la), ("LB", level_lb), ("MIR", level_mir)):
        buses[net] = rect(starts[net], level[0], via_x + VIA / 2, level[1])
        script.paint("metal1", buses[net])
        via1(script, via_x, sum(level) / 2)
    return inner, buses, via_x


def cascode_row(load, x):
    cascode, clamp = load["cascode"], load["clamp"]
    cascode_fingers = int(cascode["fingers"])
    if cascode_fingers > 2:
        raise LayoutError(
            f"[load.cascode] fingers = {cascode_fingers}, but the drains leave from the outer"
            " strips, so at most two fingers can be drawn"
        )
    clamp_fingers = int(clamp["fingers"])
    clamp_width = width(clamp, clamp_fingers)
    cascode_width = width(cascode, cascode_fingers)

    rows = (
        ("MC5", clamp, clamp_width, alternate(clamp_fingers, "VDDH", "LA"), "LA", HV_GAP),
        ("M7", cascode, cascode_width, alternate(cascode_fingers, "MIR", "LA"), "VBP", CASCODE_GAP),
        ("M8", cascode, cascode_width, alternate(cascode_fingers, "OUT1", "LB"), "VBP", HV_GAP),
        ("MC6", clamp, clamp_width, alternate(clamp_fingers, "VDDH", "LB")[::-1], "LB", 0.0),
    )
    devices = []
    for name, params, size, nets, gate, gap in rows:
        devices.append(device(name, params, x + size / 2, nets, gate))
        x += size + gap
    return devices


def draw_cascodes(script, devices, levels, tap):
    mc5, m7, m8, mc6 = devices
    height = max(device.diff_top for device in devices)
    level_out = (height + OUTPUT_RISE, height + OUTPUT_RISE + GATE_BUS)
    tap_middle = (tap[1] + tap[3]) / 2
    spans = {}

    def extend(net, low, high):
        start, end = spans.get(net, (low, high))
        spans[net] = (min(start, low), max(end, high))

    # straps: clamp sources to the tap, LA and LB down on met1, MIR and OUT1 up past the gates
    for device in devices:
        for k, net in enumerate(device.strip_nets):
            strip = device.strip_li(k)
            if net == "VDDH":
                script.paint("locali", rect(strip[0], tap_middle, strip[2], strip[1]))
            elif net in levels:
                metal = device.strip_met1(k)
                script.paint("metal1", rect(metal[0], levels[net][1], metal[2], metal[1]))
                extend(net, metal[0], metal[2])
            else:
                column = device.strips[k] + (-JOG if k == 0 else JOG)
                jog = rect(device.strips[k], device.diff_top - JOG_DROP, column, strip[3])
                script.paint("locali", grow(jog, CONTACT / 2, 0))
                riser = rect(column - CONTACT / 2, jog[1], column + CONTACT / 2, level_out[1])
                script.paint("locali", riser)
                mcon(script, column, sum(level_out) / 2)
                extend(net, column - 0.25, column + 0.25)

    # clamp gates tied to their drains
    for device in (mc5, mc6):
        drains = [device.strip_li(k) for k in device.strips_on(device.gate_net)]
        pads = [device.pad_li(j) for j in range(device.nf)]
        left = min(box[0] for box in drains + pads)
        right = max(box[2] for box in drains + pads)
        script.paint("locali", rect(left, pads[0][1], right, pads[0][3]))
        for strip in drains:
            script.paint("locali", rect(strip[0], strip[3] - 0.1, strip[2], pads[0][3]))

    first, last = m7.pad_met1(0), m8.pad_met1(m8.nf - 1)
    vbp = rect(first[0], first[1], last[2], first[3] + 0.2)
    script.paint("metal1", vbp)

    outputs = {}
    for net in ("MIR", "OUT1"):
        outputs[net] = rect(spans[net][0], level_out[0], spans[net][1], level_out[1])
    return spans, outputs, vbp


def draw(design, gds_path):
    load = design["load"]
    script = Script(CELL)

    # mirror row in its guard ring
    mirror = mirror_row(load["mirror"])
    place(script, mirror)
    inner, buses, via_x = draw_mirror(script, mirror)
    outer = ring(script, inner, "ntap")
    thin_well = grow(outer, NWELL_OVER_TAP)
    script.paint("nwell", thin_well)

    # ring crossings on met2
    hop_x = snap(outer[2] + HOP_CLEARANCE + VIA / 2)
    for bus in buses.values():
        script.paint("metal2", rect(via_x - VIA / 2, bus[1], hop_x + VIA / 2, bus[3]))
        via1(script, hop_x, (bus[1] + bus[3]) / 2)

    # thick cascodes and clamps in their own n-well
    hv_left = thin_well[2] + HV_WELL_SPACING
    cascodes = cascode_row(load, hv_left + HV_WELL_MARGIN)
    place(script, cascodes)
    tap_right = cascodes[-1].diff()[2] + HV_WELL_MARGIN - HV_TAP_INSET
    tap = rect(hv_left + HV_TAP_INSET, outer[1], tap_right, outer[1] + MV_TAP_WIDTH)
    levels = {"LA": buses["LA"], "LB": buses["LB"]}
    spans, outputs, vbp = draw_cascodes(script, cascodes, levels, tap)
    tap_strip(script, tap, "mvntap")
    height = max(device.outline()[3] for device in cascodes)
    script.paint("nwell", rect(hv_left, tap[1] - HV_TAP_INSET, tap[2] + HV_TAP_INSET,
                               height + HV_TAP_INSET))

    # links between the crossings and the cascode row
    la = rect(hop_x - VIA / 2, buses["LA"][1], spans["LA"][1], buses["LA"][3])
    lb = rect(hop_x - VIA / 2, buses["LB"][1], spans["LB"][1], buses["LB"][3])
    mir = rect(hop_x - VIA / 2, outputs["MIR"][1], outputs["MIR"][2], outputs["MIR"][3])
    riser = rect(hop_x - VIA / 2, min(mir[1], buses["MIR"][1]),
                 hop_x + VIA / 2, max(mir[3], buses["MIR"][3]))
    supply = rect(outer[2] - TAP_WIDTH / 2, tap[1] + METAL_INSET, tap[2], tap[3] - METAL_INSET)
    for piece in (la, lb, mir, riser, outputs["OUT1"], supply):
        script.paint("metal1", piece)

    ports = (
        ("VDDH", centred(outer[0] + TAP_WIDTH / 2, (outer[1] + outer[3]) / 2, 0.3, 0.3)),
        ("VBP", vbp),
        ("MIR", mir),
        ("OUT1", outputs["OUT1"]),
        ("LA", la),
        ("LB", lb),
    )
    for name, box in ports:
        script.port(name, "metal1", box)

    script.origin_at_lower_left()
    rings = [{
        "name": "mirror",
        "type": "ntap",
        "net": "VDDH",
        "devices": [
            {"name": device.name, "box": [round(value, 3) for value in script.place(device.outline())]}
            for device in mirror
        ],
    }]
    return script.text(gds_path), rings
