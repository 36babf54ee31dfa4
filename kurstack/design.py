import json
import os
import re
import tomllib
from dataclasses import dataclass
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


KIT = "sky130A"


def kit_root(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DesignError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise DesignError(f"no process kit {kit} under {root}")
    return path


def model_library(kit=KIT):
    path = kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise DesignError(f"no model library at {path}")
    return path


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: str
    vgs_max: float
    vgs_step: float
    vds_step: float
    vsb_max: float
    vsb_step: float
    lengths: tuple
    width: float = 5.0
    noise_vgs: tuple = ()
    noise_vds: float = 0.5

    @property
    def instance(self):
        return f"@m.xm.m{self.model}"


DEVICES = {
    device.name: device for device in (
        Device("nfet_01v8", "sky130_fd_pr__nfet_01v8", "n", 1.8, 0.025, 0.05, 1.0, 0.2,
               (0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0), noise_vgs=(0.5, 0.65, 0.8)),
        Device("pfet_01v8", "sky130_fd_pr__pfet_01v8", "p", 1.8, 0.025, 0.05, 1.0, 0.2,
               (0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0), noise_vgs=(0.8, 0.95, 1.1)),
        Device("nfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5", "n", 3.6, 0.025, 0.1, 1.5, 0.25,
               (0.5, 1.0, 2.0, 4.0, 8.0), noise_vgs=(0.8, 0.95, 1.1), noise_vds=1.0),
        Device("pfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "p", 3.6, 0.025, 0.1, 1.5, 0.25,
               (0.5, 1.0, 2.0, 4.0, 8.0), noise_vgs=(0.9, 1.05, 1.2), noise_vds=1.0),
        # narrow fingers of long thin devices, whose current per um is 10 to 15 % below the wide table's
        Device("nfet_01v8_narrow", "sky130_fd_pr__nfet_01v8", "n", 1.8, 0.025, 0.05, 1.0, 0.2,
               (4.0, 8.0), width=1.0, noise_vgs=(0.5, 0.65, 0.8)),
        Device("pfet_01v8_narrow", "sky130_fd_pr__pfet_01v8", "p", 1.8, 0.025, 0.05, 1.0, 0.2,
               (4.0, 8.0), width=1.0, noise_vgs=(0.8, 0.95, 1.1)),
        # the keep-alive reference's long fingers of the thick pfet's least width
        Device("pfet_g5v0d10v5_narrow", "sky130_fd_pr__pfet_g5v0d10v5", "p", 3.6, 0.025, 0.1, 1.5, 0.25,
               (20.0,), width=0.42, noise_vgs=(0.9, 1.05, 1.2), noise_vds=1.0),
    )
}

BY_MODEL = {device.model: device for device in DEVICES.values() if not device.name.endswith("_narrow")}


def device(name, narrow=False):
    if narrow:
        wide = device(name)
        return DEVICES.get(f"{wide.name}_narrow", wide)
    if name in DEVICES:
        return DEVICES[name]
    if name in BY_MODEL:
        return BY_MODEL[name]
    raise DesignError(f"unknown device model: {name}")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: tuple = ()
    res: str = "typ"
    cap: str = "typ"

    @property
    def kelvin(self):
        return self.temp + 273.15


def load_corners(path):
    table = read_toml(path, "corner file")
    corners = []
    for entry in table.get("corner", []):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise DesignError(f"{path}: a corner lacks {', '.join(missing)}")
        corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                              tuple(entry.get("params", {}).items()), entry.get("res", "typ"), entry.get("cap", "typ")))
    if not corners:
        raise DesignError(f"{path}: no [[corner]] entry")
    return corners


def sweep_corners(design_paths):
    """The specification's corners of each design and its check points, each name once."""
    if not design_paths:
        raise DesignError("no design file names the corners to sweep")
    found = {}
    for path in design_paths:
        design = read_toml(path, "design file")
        if "corners" not in design:
            raise DesignError(f"{path}: no corners file")
        for corner in load_corners(design["corners"]) + checks(design):
            # a sweep depends on the process and temperature only
            known = found.get(corner.name)
            if known and (known.process, known.temp) != (corner.process, corner.temp):
                raise DesignError(f"{path}: corner {corner.name} differs from another design's")
            found.setdefault(corner.name, corner)
    return list(found.values())


def checks(design):
    points = []
    for entry in design.get("check", []):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise DesignError(f"a check point lacks {', '.join(missing)}")
        points.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
    return points


def header(corner, kit=KIT):
    """Model and temperature cards of a corner: a copy of the kit's process section, with the
    corner's own resistor and capacitor corner in place of the section's typical passives. ngspice
    reads these cards in about a seventh of the time that a .lib card of the whole library takes."""
    library = model_library(kit)
    found = re.search(rf"^\.lib {corner.process}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not found:
        raise DesignError(f"no section {corner.process} in {library}")
    lines = []
    for line in found.group(1).splitlines():
        if (corner.res, corner.cap) != ("typ", "typ"):
            line = line.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
            line = line.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
        if line.startswith(".include "):
            line = f".include {library.parent / line.split()[1]}"
        if line.startswith("."):
            lines.append(line)
    return "\n".join(lines) + f"\n.temp {corner.temp:g}\n"


def load_design(path):
    """A design file of targets and device choices, checked before any sizing runs."""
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
                ("power", "hold_capacitor"): ("model", "w", "l"), ("trim", "resistor"): ("model", "w", "l"),
                ("trim", "steer_capacitor"): ("model", "w", "l")}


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
