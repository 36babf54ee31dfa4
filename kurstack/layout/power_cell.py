from . import LayoutError
from .magic import (METAL_INSET, MV_TAP_WIDTH, Mos, Script, bounds, centred, grow, rect,
                    ring, ring_sides, via1)

CELL = "opamp33_power"

# switch column from the top: sizing key, name suffix, strip nets left to right, gate net
COLUMN = (
    ("hold_diode", None, ("HOLD", "VDDH"), "VDDH"),
    ("release", None, ("VSS", "PD"), "VDDH"),
    ("discharge", "MIR", ("VSS", "MIR"), "PD"),
    ("discharge", "LA", ("VSS", "LA"), "PD"),
    ("discharge", "LB", ("VSS", "LB"), "PD"),
    ("discharge", "OUT1", ("VSS", "OUT1"), "PD"),
    ("bridge", None, ("OUT1", "OUT"), "PD"),
    ("output_discharge", None, ("VSS", "OUT"), "PD"),
)
DRAIN_PORTS = ("MIR", "LA", "LB", "OUT1", "OUT")

THICK_NFET = "sky130_fd_pr__nfet_g5v0d10v5"
THICK_PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_RANGE = (2.0, 30.0)

ROW_GAP = 0.8
SOURCE_RUN = 1.0
RING_CLEARANCE = 0.8
STRAP = 0.4
STRAP_GAP = 0.5
VIA = 0.32
WIRE = 0.32
PORT_LENGTH = 0.6
PORT_GAP = 0.1

NWELL_OVER_TAP = 0.5
NWELL_TO_RING = 1.0
CAP_TO_NWELL = 1.0
GATE_VIA_RISE = 0.1
GATE_VIA_ROOM = 0.5

# cap_mim_m3_1's bottom plate reaches 0.2 um beyond capm on three sides and 1.66 um on the
# right, where the generator contacts it, and its top plate lies 0.195 um inside capm
MIM_BOTTOM_SURROUND = 0.2
MIM_END = 1.66
MIM_TOP_INSET = 0.195
# met3 unrelated to the plate must stay 1.34 um from capm
MIM_TO_METAL3 = 1.34
HOLD_EXIT = 1.2
HOLD_PAD = 1.0
VIA_INSET = 0.1
BRIDGE = 2.0
BRIDGE_REACH = 1.5


def one_finger(power, key):
    params = power[key]
    count = int(params["fingers"]) * int(params["units"])
    if count != 1:
        raise LayoutError(f"[power.{key}] has {count} fingers, but the cell draws one")
    return params


def column_devices(power):
    devices, y = [], 0.0
    for key, port, nets, gate in COLUMN:
        params = one_finger(power, key)
        if params["model"] != THICK_NFET:
            raise LayoutError(f"[power.{key}] is {params['model']}, not {THICK_NFET}")
        w, l = float(params["w"]), float(params["l"])
        name = params["label"] + (port or "")
        probe = Mos(params["model"], w, l, 1, top=True, bottom=False)
        y -= probe.outline()[3]
        devices.append(Mos(params["model"], w, l, 1, x=Mos.width(l, 1) / 2, y=y, top=True,
                           bottom=False, name=name, strip_nets=list(nets), gate_net=gate))
        y += probe.outline()[1] - ROW_GAP
    return devices


def draw_column(script, devices):
    """Sources to the ring on li1, drains out on met2, gates on a met1 strap right of the column."""
    strap_x = max(mos.diff()[2] for mos in devices) + STRAP_GAP + STRAP / 2
    outline = bounds(mos.outline() for mos in devices)
    inner = rect(-SOURCE_RUN, outline[1] - RING_CLEARANCE, strap_x + STRAP / 2 + STRAP_GAP,
                 outline[3] + RING_CLEARANCE)
    routes = {"stubs": {}, "gates": {"VDDH": [], "PD": []}}

    for mos in devices:
        script.mos(mos)
        left, right = mos.strips
        left_net, right_net = mos.strip_nets

        if left_net == "VSS":
            strip = mos.strip_li(0)
            script.paint("locali", rect(inner[0] - MV_TAP_WIDTH / 2, strip[1], strip[2], strip[3]))
        else:
            via1(script, left, mos.y)
            routes["hold" if left_net == "HOLD" else "bridge"] = (left, mos.y)

        band = mos.gate_met1(1)
        script.paint("locali", mos.gate_li(1))
        script.paint("metal1", band)
        script.paint("metal1", rect(band[0], band[1], strap_x + STRAP / 2, band[3]))
        routes["gates"][mos.gate_net].append(band)

        if right_net == "VDDH":
            metal = mos.strip_met1(1)
            script.paint("metal1", rect(metal[0], metal[3] - 0.1, metal[2], band[3]))
        elif right_net == "PD":
            script.paint("metal1", rect(right - VIA / 2, mos.y - VIA / 2, strap_x, mos.y + VIA / 2))
            via1(script, right, mos.y)
            routes["detector"] = (right, mos.y)
        else:
            via1(script, right, mos.y)
            routes["stubs"].setdefault(right_net, []).append((right, mos.y))

    # gate straps, VDDH over PD
    vddh = routes["gates"]["VDDH"]
    vddh_strap = rect(strap_x - STRAP / 2, min(b[1] for b in vddh), strap_x + STRAP / 2,
                      max(b[3] for b in vddh))
    pd_top = routes["detector"][1] + VIA / 2
    pd_via = inner[1] + VIA / 2 + 0.2
    pd_strap = rect(strap_x - STRAP / 2, pd_via - VIA / 2, strap_x + STRAP / 2, pd_top)
    for strap in (vddh_strap, pd_strap):
        script.paint("metal1", strap)
    vddh_via = (strap_x, (vddh[0][1] + vddh[0][3]) / 2)
    via1(script, *vddh_via)
    via1(script, strap_x, pd_via)

    # the bridge's OUT1 strip up to MQOUT1's stub
    x, y = routes["bridge"]
    out1 = routes["stubs"]["OUT1"][0]
    script.paint("metal2", rect(x - WIRE / 2, y, x + WIRE / 2, out1[1] + WIRE / 2))
    routes["stubs"]["OUT1"] = [(x, out1[1])]

    routes.update(inner=inner, vddh_via=vddh_via, pd_via=(strap_x, pd_via))
    return routes


def draw_detector(script, params, right, hold_y, pd_y):
    """MDP in its own n-well, which its ring ties to HOLD, left of the switch ring."""
    if params["model"] != THICK_PFET:
        raise LayoutError(f"[power.detector] is {params['model']}, not {THICK_PFET}")
    w, l = float(params["w"]), float(params["l"])
    probe = Mos(params["model"], w, l, 1, top=True, bottom=False)
    well_right = right - NWELL_TO_RING
    inner_right = well_right - NWELL_OVER_TAP - MV_TAP_WIDTH
    x = inner_right - RING_CLEARANCE - probe.half_width
    y = (hold_y + pd_y) / 2
    mos = Mos(params["model"], w, l, 1, x=x, y=y, top=True, bottom=False, name=params["label"],
              strip_nets=["HOLD", "PD"], gate_net="VDDH")
    script.mos(mos)

    band = mos.gate_met1(1)
    gate_via = (mos.gates[0], band[3] + GATE_VIA_RISE)
    outline = mos.outline()
    inner = rect(outline[0] - SOURCE_RUN, min(outline[1], pd_y - WIRE / 2) - RING_CLEARANCE,
                 inner_right, gate_via[1] + VIA / 2 + GATE_VIA_ROOM)
    outer = ring(script, inner, "mvntap", MV_TAP_WIDTH)
    nwell = grow(outer, NWELL_OVER_TAP)
    script.paint("nwell", nwell)

    # source to the ring, gate up to a via, drain down to the PD wire
    strip = mos.strip_li(0)
    script.paint("locali", rect(inner[0] - MV_TAP_WIDTH / 2, strip[1], strip[2], strip[3]))
    script.paint("locali", mos.gate_li(1))
    script.paint("metal1", band)
    via1(script, *gate_via)
    drain_y = mos.diff_bottom + VIA / 2 + 0.1
    via1(script, mos.strips[1], drain_y)
    script.paint("metal2", rect(mos.strips[1] - WIRE / 2, pd_y - WIRE / 2, mos.strips[1] + WIRE / 2,
                                drain_y))
    return {"mos": mos, "outer": outer, "nwell": nwell, "gate": gate_via,
            "drain": (mos.strips[1], pd_y)}


def draw_capacitor(script, params, right, bottom):
    if params["model"] != MIM:
        raise LayoutError(f"[power.hold_capacitor] is {params['model']}, not {MIM}")
    w, l = float(params["w"]), float(params["l"])
    if not all(MIM_RANGE[0] <= size <= MIM_RANGE[1] for size in (w, l)):
        raise LayoutError(f"the kit draws {MIM} from {MIM_RANGE[0]:g} to {MIM_RANGE[1]:g} um"
                          f" a side, not {w:g} x {l:g}")

    # the generator's origin is the middle of its bottom plate
    width, height = w + MIM_BOTTOM_SURROUND + MIM_END, l + 2 * MIM_BOTTOM_SURROUND
    x, y = right - width / 2, bottom + height / 2
    script.generate(MIM, params["label"], x, y, {"w": w, "l": l})
    outline = centred(x, y, width, height)
    script.extent.append(outline)
    capm = centred(x - (MIM_END - MIM_BOTTOM_SURROUND) / 2, y, w, l)
    plate = grow(capm, -MIM_TOP_INSET)

    # top plate out on met4 above the bottom plate, then down to met2
    pad_bottom = capm[3] + MIM_TO_METAL3
    hold = rect(plate[2] - HOLD_EXIT, pad_bottom, plate[2], pad_bottom + HOLD_PAD)
    script.paint("metal4", rect(hold[0], plate[3] - HOLD_EXIT, hold[2], hold[3]))
    for layer in ("metal3", "metal2"):
        script.paint(layer, hold)
    for layer in ("via3", "via2"):
        script.paint(layer, grow(hold, -VIA_INSET))
    return {"outline": outline, "hold": hold}


def draw(design, gds_path):
    power = design["power"]
    script = Script(CELL)

    # switch column in its p-tap ring on VSS
    column = column_devices(power)
    routes = draw_column(script, column)
    inner = routes["inner"]
    outer = ring(script, inner, "mvptap", MV_TAP_WIDTH)
    sides = ring_sides(inner, MV_TAP_WIDTH)

    # drains out to the right edge on met2
    port_x = outer[2] + PORT_GAP
    ports = {}
    for net in DRAIN_PORTS:
        stubs = routes["stubs"][net]
        for x, y in stubs:
            script.paint("metal2", rect(x - WIRE / 2, y - WIRE / 2, port_x + PORT_LENGTH,
                                        y + WIRE / 2))
        ys = [y for _, y in stubs]
        ports[net] = rect(port_x, min(ys) - WIRE / 2, port_x + PORT_LENGTH, max(ys) + WIRE / 2)
        script.paint("metal2", ports[net])

    # detector left of the ring
    hold_y = routes["hold"][1]
    pd_y = routes["detector"][1]
    detector = draw_detector(script, one_finger(power, "detector"), outer[0], hold_y, pd_y)
    mdp_outer = detector["outer"]
    script.paint("metal2", rect(detector["drain"][0] - WIRE / 2, pd_y - WIRE / 2,
                                routes["detector"][0] + WIRE / 2, pd_y + WIRE / 2))
    hold_land = mdp_outer[2] - MV_TAP_WIDTH / 2
    script.paint("metal2", rect(hold_land - WIRE / 2, hold_y - WIRE / 2,
                                routes["hold"][0] + WIRE / 2, hold_y + WIRE / 2))
    via1(script, hold_land, hold_y)

    # hold capacitor left of the detector, its top plate to the detector's ring
    cap_right = detector["nwell"][0] - CAP_TO_NWELL
    cap = draw_capacitor(script, power["hold_capacitor"], cap_right, outer[1])
    hold = cap["hold"]
    ring_left = mdp_outer[0] + MV_TAP_WIDTH / 2
    land_y = mdp_outer[3] - MV_TAP_WIDTH / 2
    script.paint("metal2", rect(hold[0], hold[1], ring_left + WIRE / 2, hold[1] + WIRE))
    script.paint("metal2", rect(ring_left - WIRE / 2, land_y, ring_left + WIRE / 2, hold[1] + WIRE))
    via1(script, ring_left, land_y)

    # bottom plate to the ring on met3, met2 and a via1 row on its left side
    bridge_y = (outer[1] + MV_TAP_WIDTH + 0.3, outer[1] + MV_TAP_WIDTH + 0.3 + BRIDGE)
    metal3 = rect(cap_right - 0.5, bridge_y[0], cap_right + BRIDGE_REACH, bridge_y[1])
    script.paint("metal3", metal3)
    via2_area = rect(metal3[2] - 1.0, bridge_y[0], metal3[2], bridge_y[1])
    script.paint("via2", grow(via2_area, -VIA_INSET))
    left_side = sides["left"]
    script.paint("metal2", rect(via2_area[0], bridge_y[0], left_side[2], bridge_y[1]))
    tap_x = (left_side[0] + left_side[2]) / 2
    script.paint("via1", rect(tap_x - 0.13, bridge_y[0] + VIA_INSET, tap_x + 0.13,
                              bridge_y[1] - VIA_INSET))

    # VDDH from the strap up to the top edge, with a branch to MDP's gate
    top = bounds(script.extent)[3]
    vx, vy = routes["vddh_via"]
    gx, gy = detector["gate"]
    branch_y = max(outer[3], mdp_outer[3]) + 0.4
    script.paint("metal2", rect(gx - WIRE / 2, gy, gx + WIRE / 2, branch_y + WIRE))
    script.paint("metal2", rect(gx - WIRE / 2, branch_y, vx + WIRE / 2, branch_y + WIRE))
    ports["VDDH"] = rect(vx - WIRE / 2, vy, vx + WIRE / 2, top)
    script.paint("metal2", ports["VDDH"])

    # PD down to the bottom edge
    px, py = routes["pd_via"]
    ports["PD"] = rect(px - WIRE / 2, outer[1], px + WIRE / 2, py)
    script.paint("metal2", ports["PD"])
    ports["VSS"] = grow(sides["bottom"], -METAL_INSET)

    for net in ("MIR", "LA", "LB", "OUT1", "OUT", "PD", "VDDH"):
        script.port(net, "metal2", ports[net])
    script.port("VSS", "metal1", ports["VSS"])

    script.origin_at_lower_left()

    def listed(devices):
        return [{"name": mos.name, "box": [round(value, 3) for value in script.place(mos.outline())]}
                for mos in devices]

    rings = [
        {"name": "switches", "type": "ptap", "net": "VSS", "devices": listed(column)},
        {"name": "detector", "type": "ntap", "net": "HOLD", "devices": listed([detector["mos"]])},
    ]
    return script.text(gds_path), rings
