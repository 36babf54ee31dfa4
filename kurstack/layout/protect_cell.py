from . import LayoutError
from .comp_cell import PolyResistor
from .magic import (PTAP_TO_NWELL, TAP_WIDTH, Mos, Script, grow, isolation, mcon, ring, shift, snap,
                    tap_strip, via1)

CELL = "opamp33_protect"

SIDE_GAP = 1.0
VIA_INSET = 0.55
VIA_PITCH = 0.7
DIFF_TO_RING = 0.6
RING_MARGIN = 0.3
BUS = 0.4
BUS_DROP = 0.6
TRUNK_RISE = 1.0
TRUNK_DROP = 0.7
WIRE = 0.4
STUB = 0.29

RESISTOR_GAP = 1.0
RESISTOR_TO_ROUTE = 1.0
ROUTE_TO_WELL = 1.0
RESISTOR_TO_TAP = 1.0


def clamp_row(protect):
    """MWN, MCP, MCN and MWP left to right, diffusion tops level at y = 0."""
    clamp, select = protect["clamp"], protect["well_select"]
    for part in (clamp, select):
        if int(part["units"]) != 1:
            raise LayoutError(f"{part['label']}: the clamp row draws one unit a device, "
                              f"not {part['units']}")
    fingers = int(clamp["fingers"])
    if fingers % 2:
        raise LayoutError(f"{clamp['label']}: fingers = {fingers}, but the drains tie into the "
                          "gate contacts only between fingers, so the count must be even")
    if int(select["fingers"]) != 1:
        raise LayoutError(f"{select['label']}: the well selectors are drawn with one finger")

    def alternate(outer, inner):
        return [outer if k % 2 == 0 else inner for k in range(fingers + 1)]

    rows = (
        ("MWN", select, ["CW", "GN"], "GP"),
        ("MCP", clamp, alternate("GN", "GP"), "GP"),
        ("MCN", clamp, alternate("GP", "GN"), "GN"),
        ("MWP", select, ["GP", "CW"], "GN"),
    )
    devices, x = {}, 0.0
    for name, part, nets, gate in rows:
        w, l, nf = float(part["w"]), float(part["l"]), len(nets) - 1
        width = Mos.width(l, nf)
        devices[name] = Mos(part["model"], w, l, nf, x=x + width / 2, y=-w / 2, top=True,
                            bottom=False, name=name, strip_nets=nets, gate_net=gate)
        x += width + (2 * VIA_INSET + VIA_PITCH if name == "MCP" else SIDE_GAP)
    return devices


def draw_clamps(script, devices):
    mwn, mcp, mcn, mwp = (devices[name] for name in ("MWN", "MCP", "MCN", "MWP"))
    for mos in devices.values():
        script.mos(mos)

    # levels above and below the row
    bottom = min(mos.diff_bottom for mos in devices.values())
    bus_y = bottom - BUS_DROP
    band = mcp.gate_met1(1)
    band_y = (band[1] + band[3]) / 2
    top_trunk = TRUNK_RISE
    bottom_trunk = bus_y - TRUNK_DROP
    down_x = snap(mcp.diff()[2] + VIA_INSET)
    up_x = snap(down_x + VIA_PITCH)

    # gates joined, and each clamp's drains tied up to its gate
    for mos in devices.values():
        script.paint("locali", mos.gate_li(1))
        script.paint("metal1", mos.gate_met1(1))
        pads = mos.gate_li(1)
        for k in mos.strips_on(mos.gate_net):
            strip = mos.strip_li(k)
            script.paint("locali", (strip[0], strip[3] - 0.1, strip[2], pads[3]))
    gp_band = (mwn.gate_met1(1)[0], band[1], mcp.gate_met1(1)[2], band[3])
    gn_band = (up_x - 0.16, band[1], mwp.gate_met1(1)[2], band[3])
    script.paint("metal1", gp_band)
    script.paint("metal1", gn_band)

    # remaining strips down to their bus, well strips out to the ring
    spans = {}
    wells = []
    for mos in devices.values():
        for k, net in enumerate(mos.strip_nets):
            x = mos.strips[k]
            if net == "CW":
                wells.append((mos, x))
            elif net != mos.gate_net:
                script.paint("locali", (x - STUB / 2, bus_y, x + STUB / 2, mos.diff_bottom))
                mcon(script, x, bus_y)
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))
    gn_bus = (spans["GN"][0] - 0.2, bus_y - BUS / 2, spans["GN"][1] + 0.2, bus_y + BUS / 2)
    gp_bus = (down_x - 0.2, bus_y - BUS / 2, spans["GP"][1] + 0.2, bus_y + BUS / 2)
    script.paint("metal1", gn_bus)
    script.paint("metal1", gp_bus)

    # risers to the trunks, and the two crossings between the clamps on met2
    riser_x = mcp.x
    script.paint("metal1", (riser_x - 0.16, band[1], riser_x + 0.16, top_trunk))
    via1(script, riser_x, top_trunk)
    script.paint("metal1", (riser_x - 0.16, bottom_trunk, riser_x + 0.16, gn_bus[3]))
    via1(script, riser_x, bottom_trunk)
    script.paint("metal2", (down_x - WIRE / 2, bus_y, down_x + WIRE / 2, top_trunk))
    via1(script, down_x, bus_y)
    script.paint("metal2", (up_x - WIRE / 2, bottom_trunk, up_x + WIRE / 2, band_y))
    via1(script, up_x, band_y)

    # p-tap ring on CW round the row
    outlines = [mos.outline() for mos in devices.values()]
    left = min(box[0] for box in outlines) - DIFF_TO_RING
    right = max(box[2] for box in outlines) + DIFF_TO_RING
    inner = (left, bottom_trunk - 0.16 - RING_MARGIN, right, top_trunk + 0.16 + RING_MARGIN)
    outer = ring(script, inner, "ptap")
    for mos, x in wells:
        edge = inner[0] - 0.2 if x < mos.x else inner[2] + 0.2
        middle = (mos.diff_bottom + mos.diff_top) / 2
        script.paint("locali", (min(x, edge), middle - STUB / 2, max(x, edge), middle + STUB / 2))
    return {"outer": outer, "top_trunk": top_trunk, "bottom_trunk": bottom_trunk}


def draw(design, gds_path):
    protect = design["protect"]
    script = Script(CELL)

    devices = clamp_row(protect)
    clamps = draw_clamps(script, devices)

    # isolation: deep n-well, n-well ring with its n-tap on VDDH
    region = grow(clamps["outer"], PTAP_TO_NWELL)
    nwell, outer = isolation(script, region)
    script.port("VDDH", "metal1", (outer[0] + 0.04, outer[1] + 0.04,
                                   outer[2] - 0.04, outer[1] + TAP_WIDTH - 0.04))

    # RP and RN on the substrate left of the wells, level with the clamp row
    resistor = protect["resistor"]
    shape = PolyResistor(resistor["model"], resistor["w"], resistor["l"])
    route_x = nwell[0] - ROUTE_TO_WELL - WIRE / 2
    rn_x = snap(route_x - WIRE / 2 - RESISTOR_TO_ROUTE - shape.outline()[2])
    rp_x = snap(rn_x - shape.w - RESISTOR_GAP)
    y = snap((nwell[1] + nwell[3]) / 2)
    script.device(shape.generator, "RP", rp_x, y, shape)
    script.device(shape.generator, "RN", rn_x, y, shape)

    # GP from the top of RP and GN from the bottom of RN, on met2 to the right edge
    top_trunk, bottom_trunk = clamps["top_trunk"], clamps["bottom_trunk"]
    for x, side, trunk in ((rp_x, 1, top_trunk), (rn_x, -1, bottom_trunk)):
        head = y + shape.head(side)[1]
        via1(script, x, head)
        script.paint("metal2", (x - 0.16, head - WIRE / 2, route_x + WIRE / 2, head + WIRE / 2))
        script.paint("metal2", (route_x - WIRE / 2, min(head, trunk), route_x + WIRE / 2,
                                max(head, trunk)))
        script.paint("metal2", (route_x - WIRE / 2, trunk - WIRE / 2, nwell[2], trunk + WIRE / 2))
    for name, trunk in (("GP", top_trunk), ("GN", bottom_trunk)):
        script.port(name, "metal2", (nwell[2] - TAP_WIDTH, trunk - WIRE / 2, nwell[2],
                                     trunk + WIRE / 2))

    # inputs on the far heads
    for name, x, side in (("INP", rp_x, -1), ("INN", rn_x, 1)):
        _, head = shape.head(side)
        script.port(name, "metal1", (x - 0.5, y + head - 0.5, x + 0.5, y + head + 0.5))

    # substrate tap left of RP
    poly = shift(shape.poly(), rp_x, y)
    tap_x = rp_x + shape.outline()[0] - RESISTOR_TO_TAP
    substrate = (tap_x - TAP_WIDTH, poly[1], tap_x, poly[3])
    tap_strip(script, substrate, "ptap")
    script.port("VSS", "metal1", grow(substrate, -0.04))

    script.origin_at_lower_left()

    def listed():
        return [{"name": mos.name, "box": [round(value, 3) for value in script.place(mos.outline())]}
                for mos in devices.values()]

    rings = [
        {"name": "clamps", "type": "ptap", "net": "CW", "deep_nwell": "inside",
         "devices": listed()},
        {"name": "isolation", "type": "ntap", "net": "VDDH", "deep_nwell": "round",
         "devices": listed()},
    ]
    return script.text(gds_path), rings
