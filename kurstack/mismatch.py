import re
from pathlib import Path

import numpy as np

from .design import DesignError, kit_root

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# The kit's nfet_01v8 scales its whole delvto by this factor, mismatch included, while pfet_01v8
# adds its mismatch outside its own factor.
GEOMETRY = {
    "sky130_fd_pr__nfet_01v8": lambda w, l: (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965)
    * (0.001 * 56 / (w * l) + 0.999),
    "sky130_fd_pr__pfet_01v8": lambda w, l: 1.0,
}


def mismatch_constants(path=None, models=tuple(GEOMETRY)):
    """Each model's threshold matching constant in V um, from the kit's models_global.spice."""
    path = Path(path) if path else kit_root() / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    if not path.is_file():
        raise DesignError(f"kit mismatch file not found: {path}")
    text = path.read_text()
    constants = {}
    for model in models:
        found = re.search(rf"^\+?\s*sw_mm_vth0_{model}\s*=\s*({NUMBER})\b", text, re.M)
        if not found:
            raise DesignError(f"{path}: no sw_mm_vth0_{model}")
        constants[model] = float(found.group(1))
    return constants


def device_sigma(entry, constants, where):
    """Threshold sigma in mV of a group of fingers, each finger drawn on its own."""
    if entry["model"] not in GEOMETRY or entry["model"] not in constants:
        raise DesignError(f"{where}: no mismatch figure of {entry['model']}")
    if "units" not in entry:
        raise DesignError(f"{where}: no units")
    w, l = entry["w"], entry["l"]
    count = entry["fingers"] * entry["units"]
    return 1e3 * constants[entry["model"]] * GEOMETRY[entry["model"]](w, l) / np.sqrt(count * w * l)


def offset_sigma(pair, mirror, gm_pair, gm_mirror, constants):
    """Offset sigma in mV from the threshold mismatch of the pair and the mirror."""
    pair_sigma = device_sigma(pair, constants, "input.pair")
    mirror_sigma = device_sigma(mirror, constants, "load.mirror")
    ratio = gm_mirror / gm_pair
    return float(np.sqrt(2 * pair_sigma ** 2 + 2 * ratio ** 2 * mirror_sigma ** 2))


def group_gm(sizes, corner, group):
    try:
        return sizes["corners"][corner]["devices"][group]["gm"]
    except (KeyError, TypeError) as error:
        raise DesignError(f"sizing has no gm of {group} at {corner}") from error


def hand_sigma(sizes, corner, constants):
    """Offset sigma in mV of a sizing result at a corner."""
    try:
        pair, mirror = sizes["cells"]["input"]["pair"], sizes["cells"]["load"]["mirror"]
    except KeyError as error:
        raise DesignError(f"sizing has no {error.args[0]} for the hand sigma") from error
    return offset_sigma(pair, mirror, group_gm(sizes, corner, "pair"), group_gm(sizes, corner, "mirror"), constants)
