from pathlib import Path

import numpy as np

from . import ngspice
from .design import KIT, Corner, DesignError, device, header
from .devices import read_wrdata

PROCESSES = ("tt", "ff", "ss", "fs", "sf")
TEMPERATURE = 27.0

# nominal supply; the saturation current is taken at |Vgs| = |Vds| = this value with Vsb = 0
SUPPLY = {"nfet_01v8": 1.8, "pfet_01v8": 1.8, "nfet_g5v0d10v5": 5.0, "pfet_g5v0d10v5": 5.0}

# thresholds are extrapolated from the tangent at peak gm at |Vds| = 0.1 V and Vsb = 0, less Vds/2.
# The e-test tables do not state their bias, and this method matches them closer than a constant current.
LINEAR_VDS = 0.1
STEP = 0.001


def threshold(vgs, current):
    gm = np.gradient(current, vgs)
    peak = int(np.argmax(gm))
    if gm[peak] <= 0:
        raise DesignError("no rising drain current in the threshold sweep")
    return vgs[peak] - current[peak] / gm[peak] - LINEAR_VDS / 2


def deck(dev, sizes, corner, kit):
    supply = corner.vdd
    sign = -1 if dev.polarity == "p" else 1
    lines = [
        f"* e-test figures of {dev.name}, process {corner.process}",
        header(corner, kit).rstrip(),
        f"vd d 0 {sign * LINEAR_VDS:g}",
        "vg g 0 0",
        "vb b 0 0",
    ]
    for index, (width, length) in enumerate(sizes):
        lines += [f"vs{index} d d{index} 0", f"xm{index} d{index} g 0 b {dev.model} w={width:g} l={length:g} nf=1"]
    currents = " ".join(f"i(vs{index})" for index in range(len(sizes)))
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vg 0 {sign * supply:g} {sign * STEP:g}",
        f"wrdata linear.txt {currents}",
        "destroy all",
        f"alter vd dc = {sign * supply:g}",
        f"alter vg dc = {sign * supply:g}",
        "op",
    ]
    for index in range(len(sizes)):
        lines += [f"let ids{index} = vs{index}#branch", f"print ids{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def extract(model, rows, process, out_dir, kit=KIT):
    """Model figures of e-test rows {parameter: (W, L) in um}: VT* rows give the signed threshold
    in V, IDS* rows the saturation current magnitude in A."""
    dev = device(model)
    if process not in PROCESSES:
        raise DesignError(f"unknown process corner {process}")
    for parameter in rows:
        if not parameter.startswith(("VT", "IDS")):
            raise DesignError(f"not a threshold or saturation current row: {parameter}")
    if dev.name not in SUPPLY:
        raise DesignError(f"no nominal supply for {dev.name}")
    supply = SUPPLY[dev.name]
    corner = Corner(process, process, supply, TEMPERATURE)
    run_dir = Path(out_dir) / f"{dev.name}-{process}"
    sweep_path = run_dir / "linear.txt"
    sweep_path.unlink(missing_ok=True)
    text = ngspice.run(deck(dev, list(rows.values()), corner, kit), run_dir)

    if not sweep_path.is_file():
        raise DesignError(f"{sweep_path}: threshold sweep not written")
    sweep = read_wrdata(sweep_path, int(round(supply / STEP)) + 1)
    printed = ngspice.printed(text)
    sign = -1 if dev.polarity == "p" else 1
    figures = {}
    for index, parameter in enumerate(rows):
        if parameter.startswith("VT"):
            column = f"i(vs{index})"
            if column not in sweep:
                raise DesignError(f"{sweep_path}: no current of {parameter}")
            figures[parameter] = sign * float(threshold(np.abs(sweep["v-sweep"]), np.abs(sweep[column])))
        elif f"ids{index}" in printed:
            figures[parameter] = abs(printed[f"ids{index}"])
        else:
            raise DesignError(f"{run_dir}: saturation current of {parameter} not printed")
    return figures
