import json
import tomllib
from pathlib import Path


class DesignError(Exception):
    pass


DEVICE_KEYS = ("model", "w", "l", "fingers")
SECTIONS = ("supply", "budget", "load", "targets", "device")
TARGETS = ("dc_gain_db", "ugf_mhz", "ugf_design_mhz", "phase_margin_deg", "swing_vpp", "noise_1khz_nv",
           "noise_1mhz_nv", "headroom_v")


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{what} not found: {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from error


def load_design(path):
    """A design file of targets and device choices, checked before any sizing runs."""
    from .devices import device
    from .ngspice import kit_root

    design = read_toml(path, "design file")
    for key in ("name", "topology", "kit", "corners", "tables", "design_corner") + SECTIONS:
        if key not in design:
            raise DesignError(f"{path}: no {key}")
    kit_root(design["kit"])
    missing = [key for key in TARGETS if key not in design["targets"]]
    if missing:
        raise DesignError(f"{path}: [targets] lacks {', '.join(missing)}")
    for section in ("budget", "load", "targets"):
        for key, value in design[section].items():
            if isinstance(value, (int, float)) and value <= 0 and key != "wiring_ff":
                raise DesignError(f"{path}: [{section}] {key} = {value} is not positive")
    for name, entry in design["device"].items():
        if "model" not in entry:
            raise DesignError(f"{path}: [device.{name}] has no model")
        device(entry["model"])
    return design


# passives and resistor chains, which the templates draw from these keys alone
PASSIVE_KEYS = {("comp", "capacitor"): ("model", "w", "l"), ("comp", "resistor"): ("model", "w", "l"),
                ("protect", "resistor"): ("model", "w", "l"),
                ("input", "bleed"): ("model", "w", "l"), ("bias", "keep_resistor"): ("model", "w", "l", "count"),
                ("power", "hold_capacitor"): ("model", "w", "l")}


def load_sizes(path):
    """The cells of a sizing result, each group with its model, finger width, length and counts."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"sizing result not found: {path} (run `kurstack size`)")
    try:
        sizes = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DesignError(f"{path}: {error}") from error
    cells = sizes.get("cells")
    if not isinstance(cells, dict) or not cells:
        raise DesignError(f"{path}: no cells")
    for cell, groups in cells.items():
        for name, entry in groups.items():
            keys = PASSIVE_KEYS.get((cell, name), DEVICE_KEYS)
            missing = [key for key in keys if key not in entry]
            if missing:
                raise DesignError(f"{path}: {cell}.{name} lacks {', '.join(missing)}")
            if any(entry[key] <= 0 for key in keys if key != "model") or entry.get("fingers", 1) < 1:
                raise DesignError(f"{path}: {cell}.{name} has a size that is not positive")
    return sizes
