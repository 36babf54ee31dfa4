import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .design import DesignError, read_toml


class SimulationError(DesignError):
    pass


KIT = "sky130A"

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set numdgt=10
"""

# lines that void a run; a failed .meas is judged by the caller
ERRORS = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|could not find a valid modelname|Unable to open input file|"
    r"^Undefined parameter|singular matrix|[Nn]o convergence|unknown subckt",
    re.M,
)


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


def kit_root(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise SimulationError(f"no process kit {kit} under {root}")
    return path


def model_library(kit=KIT):
    path = kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SimulationError(f"no model library at {path}")
    return path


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
    """Model and temperature cards of a corner. The kit's process sections carry typical passives,
    so a corner's own resistor and capacitor corner is written into a copy of the section's cards."""
    library = model_library(kit)
    if corner.res == "typ" and corner.cap == "typ":
        return f".lib {library} {corner.process}\n.temp {corner.temp:g}\n"
    found = re.search(rf"^\.lib {corner.process}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not found:
        raise SimulationError(f"no section {corner.process} in {library}")
    lines = []
    for line in found.group(1).splitlines():
        line = line.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        line = line.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
        if line.startswith(".include "):
            line = f".include {library.parent / line.split()[1]}"
        if line.startswith("."):
            lines.append(line)
    return "\n".join(lines) + f"\n.temp {corner.temp:g}\n"


def run(deck, run_dir, timeout=600):
    """Run one deck in batch mode, alone in its folder, on one thread. Returns the log text."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    deck_path = run_dir / "deck.sp"
    deck_path.write_text(deck)
    log = run_dir / "ngspice.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(run_dir))
    try:
        with log.open("w") as stream:
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir, env=environment,
                                    stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=timeout)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice ran past {timeout} s in {run_dir}") from error
    text = log.read_text(errors="replace")
    found = ERRORS.search(text)
    if result.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {result.returncode}"
        raise SimulationError(f"ngspice failed in {run_dir}: {reason}")
    return text


VALUE = re.compile(r"^\s*([A-Za-z_][\w.\[\]@:]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def printed(text):
    """Every "name = number" line of a log."""
    return {name: float(value) for name, value in VALUE.findall(text)}
