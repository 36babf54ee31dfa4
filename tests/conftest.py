import re
from pathlib import Path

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
