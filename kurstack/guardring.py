import json
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "nwell": (64, 20),
    "dnwell": (64, 18),
}
IMPLANTS = {"ptap": "psdm", "ntap": "nsdm"}

# how a ring stands to a deep n-well: a p-tap ring inside one taps an isolated p-well, and an
# n-tap ring round one closes it through its n-well
DEEP_NWELL = {"inside": "ptap", "round": "ntap"}
LOOP_LAYERS = ("tap", "li1", "met1")
CONTACTS = {"licon": ("tap", "li1"), "mcon": ("li1", "met1")}


class CheckError(Exception):
    pass


def load_layout(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read GDS {path}: {error}") from None
    return layout


def load_record(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no ring record at {path}")
    try:
        record = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckError(f"cannot read ring record {path}: {error}") from None

    where = f"ring record {path}"
    if not isinstance(record, dict) or not isinstance(record.get("cell"), str) or not record["cell"]:
        raise CheckError(f"{where} names no cell")
    rings = record.get("rings")
    if not isinstance(rings, list) or not rings:
        raise CheckError(f"{where} lists no rings")

    names = set()
    for index, ring in enumerate(rings, 1):
        if not isinstance(ring, dict) or not isinstance(ring.get("name"), str) or not ring["name"]:
            raise CheckError(f"{where}: ring {index} has no name")
        name = ring["name"]
        if name in names:
            raise CheckError(f"{where}: ring {name} is listed twice")
        names.add(name)
        if ring.get("type") not in IMPLANTS:
            raise CheckError(f"{where}: ring {name} has type {ring.get('type')!r}, not ptap or ntap")
        if "deep_nwell" in ring:
            relation = ring["deep_nwell"]
            if DEEP_NWELL.get(relation) != ring["type"]:
                allowed = ", ".join(f"{key} for {kind}" for key, kind in DEEP_NWELL.items())
                raise CheckError(f"{where}: ring {name} has deep_nwell {relation!r}, not {allowed}")
        devices = ring.get("devices")
        if not isinstance(devices, list) or not devices:
            raise CheckError(f"{where}: ring {name} lists no devices")
        for device in devices:
            check_device_entry(device, name, where)
    return record


def check_device_entry(device, ring_name, where):
    if not isinstance(device, dict) or not isinstance(device.get("name"), str) or not device["name"]:
        raise CheckError(f"{where}: ring {ring_name} has a device without a name")
    box = device.get("box")
    numbers = (
        isinstance(box, list)
        and len(box) == 4
        and all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in box)
    )
    if not numbers or box[0] >= box[2] or box[1] >= box[3]:
        raise CheckError(
            f"{where}: ring {ring_name} device {device['name']} has a malformed box {box!r}"
            " (expected [x0, y0, x1, y1] in um with x0 < x1 and y0 < y1)"
        )


def read_layers(layout, cell):
    layers = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        # corner-touching shapes stay apart, because a point contact does not close a loop
        layers[name] = region.merged(True, 0)
    layers["gate"] = layers["poly"] & layers["diff"]
    return layers


def hull(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


# A device counts as enclosed when its box lies inside the outer contour of a polygon with a
# hole, so tap stripes between device rows or routing merged into the loop do not break it. Of
# the loops that enclose every device, the innermost one is the ring's, because an outer ring of
# the same cell would otherwise stand in for a broken inner one.
def find_loop(region, boxes, keep=lambda polygon: True):
    best, best_area, left_out = None, None, [name for name, _ in boxes]
    for polygon in region.each():
        if polygon.holes() == 0 or not keep(polygon):
            continue
        outer = hull(polygon)
        outside = [name for name, box in boxes if not (db.Region(box) - outer).is_empty()]
        area = outer.area()
        if len(outside) < len(left_out) or (not outside and not left_out and area < best_area):
            best, best_area, left_out = polygon, area, outside
    return best, left_out


def side_bands(tap_loop, boxes):
    frame = tap_loop.bbox()
    inner = db.Box()
    for _, box in boxes:
        inner += box
    for hole in range(tap_loop.holes()):
        opening = db.Polygon(list(tap_loop.each_point_hole(hole)))
        if any(opening.touches(box) for _, box in boxes):
            inner += opening.bbox()
    return {
        "left": db.Box(frame.left, inner.bottom, inner.left, inner.top),
        "bottom": db.Box(inner.left, frame.bottom, inner.right, inner.bottom),
        "right": db.Box(inner.right, inner.bottom, frame.right, inner.top),
        "top": db.Box(inner.left, inner.top, inner.right, frame.top),
    }


def check_ring(layers, ring, dbu):
    boxes = [(device["name"], db.DBox(*device["box"]).to_itype(dbu)) for device in ring["devices"]]

    for name, box in boxes:
        if layers["gate"].inside(db.Region(box)).is_empty():
            return f"device {name} holds no gate (poly over diff) inside its box"

    implant = layers[IMPLANTS[ring["type"]]]
    loops = {}
    for layer in LOOP_LAYERS:
        if layer == "tap":
            keep = lambda polygon: not (db.Region(polygon) & implant).is_empty()
        else:
            keep = lambda polygon: not (db.Region(polygon) & db.Region(loops["tap"])).is_empty()
        polygon, left_out = find_loop(layers[layer], boxes, keep)
        if polygon is None and layer == "tap" and find_loop(layers[layer], boxes)[0] is not None:
            return f"tap is not a closed loop under {IMPLANTS[ring['type']]} round its devices"
        if polygon is None:
            return f"{layer} is not a closed loop round its devices"
        if left_out:
            return f"{layer} is not a closed loop round device {left_out[0]}"
        loops[layer] = polygon

    bands = side_bands(loops["tap"], boxes)
    loops = {layer: db.Region(polygon) for layer, polygon in loops.items()}
    for contact, (lower, upper) in CONTACTS.items():
        landed = layers[contact] & loops[lower] & loops[upper]
        for side, band in bands.items():
            if (landed & db.Region(band)).is_empty():
                return f"no {contact} on the {side} side of the loop"

    if not (loops["tap"] - implant).is_empty():
        return f"{IMPLANTS[ring['type']]} does not cover the tap loop of this {ring['type']} ring"
    relation = ring.get("deep_nwell")
    if relation == "inside":
        return inside_deep_nwell(layers, loops["tap"])
    if relation == "round":
        return round_deep_nwell(layers, loops["tap"], boxes)
    return None


def inside_deep_nwell(layers, tap_loop):
    """A p-tap ring of an isolated p-well: its loop and all it holds lie on one deep n-well."""
    wells = [db.Region(polygon) for polygon in layers["dnwell"].each()
             if not (db.Region(polygon) & tap_loop).is_empty()]
    if not wells:
        return "tap loop lies on no deep n-well, so it taps the substrate"
    if len(wells) > 1 or not (hull_of(tap_loop) - wells[0]).is_empty():
        return "tap loop is not inside one deep n-well"
    if not (tap_loop & layers["nwell"]).is_empty():
        return "tap loop of the isolated p-well lies on n-well"
    return None


def round_deep_nwell(layers, tap_loop, boxes):
    """An n-tap ring that closes a deep n-well: its loop lies on n-well that meets the well."""
    if not (tap_loop - layers["nwell"]).is_empty():
        return "n-tap loop does not lie on n-well"
    devices = db.Region()
    for _, box in boxes:
        devices.insert(box)
    wells = layers["dnwell"].interacting(devices)
    if wells.is_empty():
        return "no deep n-well under the ring's devices"
    if layers["nwell"].interacting(tap_loop).interacting(wells).is_empty():
        return "n-well under the n-tap loop does not meet the deep n-well of its devices"
    return None


def hull_of(region):
    hulls = db.Region()
    for polygon in region.each():
        hulls += hull(polygon)
    return hulls.merged()


def main(args):
    try:
        layout = load_layout(args.gds)
        record = load_record(args.record)
        cell = layout.cell(record["cell"])
        if cell is None:
            raise CheckError(f"GDS {args.gds} has no cell {record['cell']}")
    except CheckError as error:
        print(f"guardring: {error}", file=sys.stderr)
        return 2

    layers = read_layers(layout, cell)
    rings = record["rings"]
    failed = 0
    for ring in rings:
        reason = check_ring(layers, ring, layout.dbu)
        if reason:
            failed += 1
            print(f"guardring: FAIL {record['cell']} ring {ring['name']}: {reason}")

    if failed:
        print(f"guardring: {failed} of {len(rings)} rings failed")
        return 1
    print(f"guardring: all {len(rings)} rings closed")
    return 0
