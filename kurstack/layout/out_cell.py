from . import LayoutError
from .magic import MV_TAP_WIDTH, Mos, Script, bounds, grow, rect, ring, via1

CELL = "opamp33_out"

THICK = ("sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5")
MIN_WIDTH = 2.0
ROW_FINGERS = 20

ROW_GAP = 1.2
BAND_INSET = 0.1
BAND_GAP = 0.4
STRAP = 0.5
STRAP_GAP = 0.5
STRAP_TO_RING = 0.6
DIFF_TO_RING = 1.0
BLOCK_GAP = 1.0
NWELL_OVER_TAP = 0.5
VIA = 0.32
VIA_CUT = 0.26

OUT_WIDTH = 2.0
OUT_TO_RING = 0.3
SUPPLY_WIDTH = 2.0


def split(total, most):
    rows = -(-total // most)
    return [total // rows + (1 if k < total % rows else 0) for k in range(rows)]


def block(params, key, bottom, side):
    """Rows of one device from y = bottom up, gate contacts above (+1) or below (-1) each row."""
    model, w, l = params["model"], float(params["w"]), float(params["l"])
    if model not in THICK:
        raise LayoutError(f"[out.{key}] {model} is not a thick-oxide device")
    if w < MIN_WIDTH:
        raise LayoutError(f"[out.{key}] w = {w:g} um leaves no room for two met2 bands over the"
                          f" diffusion, which needs {MIN_WIDTH:g} um")
    fingers = int(params["fingers"]) * int(params["units"])

    probe = Mos(model, w, l, 1, top=side > 0, bottom=side < 0)
    y = bottom + probe.diff_bottom - probe.outline()[1] + w / 2
    devices = []
    for index, count in enumerate(split(fingers, ROW_FINGERS)):
        devices.append(Mos(model, w, l, count, x=Mos.width(l, count) / 2, y=y, top=side > 0,
                           bottom=side < 0, name=f"{params['label']}_{index}"))
        y += w + ROW_GAP
    return devices


def bands(mos, side):
    """OUT band on the half of the diffusion away from the gates, supply band on the other."""
    low = (mos.diff_bottom + BAND_INSET, mos.y - BAND_GAP / 2)
    high = (mos.y + BAND_GAP / 2, mos.diff_top - BAND_INSET)
    return (low, high) if side > 0 else (high, low)


def draw_block(script, devices, side, supply_x, out_x):
    """Drains on the OUT bands, sources on the supply bands, gates joined on a met1 strap."""
    strap_x = devices[0].diff()[0] - STRAP_GAP - STRAP / 2
    levels, out_span = [], []
    for mos in devices:
        script.mos(mos)

        # a via1 column on every strip, inside its own band
        out_band, supply_band = bands(mos, side)
        for k, x in enumerate(mos.strips):
            low, high = out_band if k % 2 else supply_band
            script.paint("metal1", rect(x - VIA / 2, low, x + VIA / 2, high))
            script.paint("via1", rect(x - VIA_CUT / 2, low + 0.03, x + VIA_CUT / 2, high - 0.03))
        drains, sources = mos.strips[1::2], mos.strips[0::2]
        script.paint("metal2", rect(out_x, out_band[0], drains[-1] + VIA / 2, out_band[1]))
        script.paint("metal2", rect(sources[0] - VIA / 2, supply_band[0], supply_x, supply_band[1]))
        out_span += out_band

        script.paint("locali", mos.gate_li(side))
        gate = mos.gate_met1(side)
        script.paint("metal1", gate)
        script.paint("metal1", rect(strap_x - STRAP / 2, gate[1], gate[0], gate[3]))
        levels.append((gate[1] + gate[3]) / 2)

    script.paint("metal1", rect(strap_x - STRAP / 2, min(levels) - VIA / 2,
                                strap_x + STRAP / 2, max(levels) + VIA / 2))
    end = max(levels) if side > 0 else min(levels)
    via1(script, strap_x, end)
    return (strap_x, end), (min(out_span), max(out_span))


def draw(design, gds_path):
    out = design["out"]
    script = Script(CELL)

    # sink rows on the substrate, driver rows above them in their own n-well
    sink = block(out["sink"], "sink", 0.0, -1)
    sink_outline = bounds(mos.outline() for mos in sink)
    sink_top = sink_outline[3] + DIFF_TO_RING + MV_TAP_WIDTH
    driver = block(out["driver"], "driver",
                   sink_top + BLOCK_GAP + NWELL_OVER_TAP + MV_TAP_WIDTH + DIFF_TO_RING, 1)
    driver_outline = bounds(mos.outline() for mos in driver)

    left = -STRAP_GAP - STRAP - STRAP_TO_RING
    right = max(mos.diff()[2] for mos in sink + driver) + DIFF_TO_RING
    sink_inner = rect(left, sink_outline[1] - DIFF_TO_RING, right, sink_outline[3] + DIFF_TO_RING)
    driver_inner = rect(left, driver_outline[1] - DIFF_TO_RING, right,
                        driver_outline[3] + DIFF_TO_RING)

    # rings, the driver's on VDDH in its n-well and the sink's on VSS
    sink_outer = ring(script, sink_inner, "mvptap", MV_TAP_WIDTH)
    driver_outer = ring(script, driver_inner, "mvntap", MV_TAP_WIDTH)
    nwell = grow(driver_outer, NWELL_OVER_TAP)
    script.paint("nwell", nwell)

    # supply spines over the right side of each ring, with a via1 row down the ring
    supply_x = right + MV_TAP_WIDTH / 2
    ports = {}
    for net, outer in (("VSS", sink_outer), ("VDDH", driver_outer)):
        ports[net] = rect(supply_x - SUPPLY_WIDTH / 2, outer[1], supply_x + SUPPLY_WIDTH / 2,
                          outer[3])
        script.paint("metal2", ports[net])
        script.paint("via1", rect(supply_x - VIA_CUT / 2, outer[1] + 0.1, supply_x + VIA_CUT / 2,
                                  outer[3] - 0.1))

    # both blocks, their drains on one OUT spine left of the rings
    out_x = sink_outer[0] - OUT_TO_RING - OUT_WIDTH
    vbnh, sink_span = draw_block(script, sink, -1, supply_x, out_x)
    out1, driver_span = draw_block(script, driver, 1, supply_x, out_x)
    ports["OUT"] = rect(out_x, sink_span[0], out_x + OUT_WIDTH, driver_span[1])
    script.paint("metal2", ports["OUT"])

    # gates out on met2 over the rings to the cell edge
    ports["VBNH"] = rect(vbnh[0] - VIA / 2, sink_outer[1], vbnh[0] + VIA / 2, vbnh[1])
    ports["OUT1"] = rect(out1[0] - VIA / 2, out1[1], out1[0] + VIA / 2, nwell[3])
    for net in ("VBNH", "OUT1"):
        script.paint("metal2", ports[net])

    for net in ("OUT1", "OUT", "VBNH", "VDDH", "VSS"):
        script.port(net, "metal2", ports[net])

    script.origin_at_lower_left()

    def listed(devices):
        return [{"name": mos.name, "box": [round(value, 3) for value in script.place(mos.outline())]}
                for mos in devices]

    rings = [
        {"name": "sink", "type": "ptap", "net": "VSS", "devices": listed(sink)},
        {"name": "driver", "type": "ntap", "net": "VDDH", "devices": listed(driver)},
    ]
    return script.text(gds_path), rings
