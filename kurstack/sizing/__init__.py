import importlib
import json
import math
from pathlib import Path

from ..design import DesignError, checks, load_corners, load_design
from .tables import Tables

TOPOLOGIES = {"opamp33": "kurstack.sizing.opamp33", "opamp18": "kurstack.sizing.opamp18"}


def clean(value):
    """Floats rounded for the record; a figure that is not finite stops the sizing."""
    if isinstance(value, dict):
        return {key: clean(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [clean(item) for item in value]
    if isinstance(value, float) or hasattr(value, "dtype"):
        value = float(value)
        if not math.isfinite(value):
            raise DesignError("a predicted figure is not finite")
        return float(f"{value:.6g}")
    return value


def size_design(design_path, out_dir):
    design = load_design(design_path)
    if design["topology"] not in TOPOLOGIES:
        raise DesignError(f"{design_path}: unknown topology {design['topology']}")
    topology = importlib.import_module(TOPOLOGIES[design["topology"]])
    corners = load_corners(design["corners"])
    names = [corner.name for corner in corners]
    for key in ("design_corner", "noise_corner"):
        if design.get(key, names[0]) not in names:
            raise DesignError(f"{design_path}: {key} {design[key]} is not a corner of {design['corners']}")
    check_points = [(corner, entry["vcm"]) for corner, entry in zip(checks(design), design.get("check", []))]
    tables = Tables(design["tables"])

    groups, notes = topology.size(design, tables, corners)
    predictions = topology.predict(groups, tables, corners, check_points, design)
    result = {
        "name": design["name"],
        "topology": design["topology"],
        "design": str(design_path),
        "cells": topology.cells(groups, design),
        "notes": notes,
        "corners": predictions,
    }
    if "trim_sizes" in design:
        result["trim"] = design["trim_sizes"]
    result = clean(result)

    # written only once every step has passed
    target = Path(out_dir or Path("build") / design["name"]) / "sizing.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(result, indent=1) + "\n")
    return target, result
