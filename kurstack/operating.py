import re
from pathlib import Path

from . import ngspice
from .design import DesignError, header

INSTANCE = re.compile(r"^(X\S+)\s+(.*?)\s+(sky130_fd_pr__\w+)\s", re.I)
SUBCIRCUIT = re.compile(r"^\s*x(\S+)\s+(.*)$", re.I)
PARAMETERS = ("id", "gm", "gds", "vgs", "vds", "vdsat", "vth")


def transistors(netlists, top):
    """Every transistor under a top cell, as (ngspice path, cell, instance name, model)."""
    cells = {}
    for path in netlists:
        text = Path(path).read_text()
        for match in re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I):
            cells[match.group(1)] = match.group(2).splitlines()
    if top not in cells:
        raise DesignError(f"no subcircuit {top} in the netlists")

    found = []

    def walk(cell, prefix):
        for line in cells[cell]:
            device = INSTANCE.match(line)
            if device:
                model = device.group(3)
                if "fet" in model:
                    found.append((f"m.{prefix}.{device.group(1).lower()}.m{model}", cell, device.group(1), model))
                continue
            call = SUBCIRCUIT.match(line)
            if call:
                words = call.group(2).split()
                if words and words[-1] in cells:
                    walk(words[-1], f"{prefix}.x{call.group(1).lower()}")
    walk(top, "xdut")
    return found


def bench(corner, netlists, top, ports, sources):
    lines = [f"* operating point of {top}, corner {corner.name}", header(corner).rstrip()]
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    lines += sources
    lines += [f"xdut {ports} {top}", ".control", "op"]
    return lines


def operating_point(corner, netlists, top, ports, sources, run_dir, probes=None):
    """ngspice's .op of a top cell in a bench, every transistor's figures by instance, and the
    node voltages with any probes ({name: expression}) among them."""
    devices = transistors(netlists, top)
    lines = bench(corner, netlists, top, ports, sources)
    for name, expression in (probes or {}).items():
        lines += [f"let {name} = {expression}", f"echo {name} = $&{name}"]
    for index, (path, _, _, _) in enumerate(devices):
        for parameter in PARAMETERS:
            lines.append(f"echo d{index}_{parameter} = $&@{path}[{parameter}]")
    lines += ["echo nodes", "print all", ".endc", ".end", ""]
    text = ngspice.run("\n".join(lines), run_dir)
    values = ngspice.printed(text)
    result = {}
    for index, (path, cell, name, model) in enumerate(devices):
        try:
            result[(cell, name)] = {parameter: values[f"d{index}_{parameter}"] for parameter in PARAMETERS}
        except KeyError as error:
            raise DesignError(f"{path}: {error} not printed by ngspice") from error
    nodes = {name.lower(): value for name, value in values.items() if not re.match(r"d\d+_", name)}
    return result, nodes


def group_figures(result, cell, label):
    """Sum of id, gm and gds and mean of vgs over one device's fingers (label such as M0 or M1)."""
    rows = [figures for (found_cell, name), figures in result.items()
            if found_cell == cell and re.fullmatch(rf"X{re.escape(label)}_\d+", name)]
    if not rows:
        raise DesignError(f"no instance of {label} in {cell}")
    return {
        "id": sum(abs(row["id"]) for row in rows),
        "gm": sum(abs(row["gm"]) for row in rows),
        "gds": sum(abs(row["gds"]) for row in rows),
        "vgs": sum(abs(row["vgs"]) for row in rows) / len(rows),
        "vds": sum(abs(row["vds"]) for row in rows) / len(rows),
        "vdsat": sum(abs(row["vdsat"]) for row in rows) / len(rows),
    }
