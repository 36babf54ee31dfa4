import json
import re
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent


def built(path):
    path = ROOT / path
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make size render` first")
    return path


@pytest.fixture(scope="session")
def sizes33():
    built("build/opamp33/opamp33.spice")
    return built("build/opamp33/sizing.json")


@pytest.fixture(scope="session")
def sizes18():
    built("build/opamp18/opamp18.spice")
    return built("build/opamp18/sizing.json")


def listed_misses(topology, kinds=None):
    """Rows brief:agreement-TOPOLOGY-POINT-DEVICE-KEY of signoff/pending, by (point, device, key);
    kinds keeps the devices named in it, and None keeps the rest."""
    special = ("loop", "hand", "grid")
    rows = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        match = re.match(rf"brief:agreement-{topology}-(\S+)-(\S+)-(\S+)\s", line)
        if match and ((match.group(2) in kinds) if kinds else (match.group(2) not in special)):
            rows[match.groups()] = line
    return rows


def check_misses(topology, misses, kinds, points=None):
    """Every miss must be listed in signoff/pending, and every listed row at the points compared
    must still miss."""
    known = {key: row for key, row in listed_misses(topology, kinds).items() if points is None or key[0] in points}
    for key, text in sorted(misses.items()):
        print(f"listed miss: {topology} {' '.join(key)}: {text}")
    unlisted = sorted(set(misses) - set(known))
    assert not unlisted, f"misses not in signoff/pending: {unlisted}"
    stale = sorted(set(known) - set(misses))
    assert not stale, f"rows in signoff/pending that now agree: {stale}"


def netlist_devices(text):
    """Nets, models, lengths and total width of every transistor label of a rendered cell."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"X(\w+?)_\d+ (.+) (sky130_fd_pr__\w+) W=(\S+) L=(\S+) nf=1$", line)
        if match:
            label, nets, model, w, l = match.groups()
            entry = found.setdefault(label, {"nets": set(), "model": set(), "l": set(), "width": 0.0})
            entry["nets"].add(nets)
            entry["model"].add(model)
            entry["l"].add(float(l))
            entry["width"] += float(w)
    return found


def drawn_cell(sizes, folder, cell):
    """A cell written by the layout generator and read back, with its ring record."""
    from kurstack.layout import write_layout

    write_layout(sizes, folder, [cell])
    layout = db.Layout()
    layout.read(str(folder / "gds" / f"{cell}.gds"))
    return layout, json.loads((folder / "gds" / f"{cell}.rings.json").read_text())


def layer_region(layout, cell, layer, datatype):
    return db.Region(layout.cell(cell).begin_shapes_rec(layout.layer(layer, datatype))).merged()
