import importlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import operating
from .design import DesignError, checks, load_corners, load_sizes, read_toml
from .render import cell_names
from .sizing import TOPOLOGIES

# tolerances of the sizing against ngspice's operating point
TOLERANCE = {"id": 0.05, "gm": 0.10, "gds": 0.30, "vgs": 0.025}

LOOP_FIGURES = ("dc_gain_db", "ugf_mhz", "pm_deg")

# unity-gain follower of each topology: ports of the top cell and the supply's name
FOLLOWER = {"opamp33": ("INP OUT OUT IBIAS VDDH VDDL VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4", "VDDH"),
            "opamp18": ("INP OUT OUT IBIAS VDD VSS", "VDD")}


def misses(predicted, simulated):
    """Figures outside their tolerance: relative for id, gm and gds, absolute (V) for vgs."""
    found = []
    for key, tolerance in TOLERANCE.items():
        p, s = abs(predicted[key]), abs(simulated[key])
        error = p - s if key == "vgs" else (p / s - 1 if s else float("inf"))
        if not abs(error) <= tolerance:
            found.append((key, p, s, error))
    return found


def points(sizes_path):
    """Corner and common mode of every operating-point run: the corners at vdd/2 and the design's
    check points at their own."""
    sizes = load_sizes(sizes_path)
    design = read_toml(sizes["design"], "design file")
    found = [(corner, corner.vdd / 2) for corner in load_corners(design["corners"])]
    found += [(corner, entry["vcm"]) for corner, entry in zip(checks(design), design.get("check", []))]
    return sizes, found


def simulate(sizes_path, corner, vcm, run_dir):
    sizes = load_sizes(sizes_path)
    topology = sizes["topology"]
    ports, supply = FOLLOWER[topology]
    folder = Path(sizes_path).parent
    netlists = [folder / f"{cell}.spice" for cell in cell_names(topology, sizes["name"], sizes_path)]
    missing = [str(path) for path in netlists if not path.is_file()]
    if missing:
        raise DesignError(f"rendered netlists missing: {', '.join(missing)} (run `make render`)")
    budget = read_toml(sizes["design"], "design file")["budget"]
    sources = [f"vsupply {supply} 0 {corner.vdd}", "vss VSS 0 0", f"vinp INP 0 {vcm}",
               f"ibias {supply} IBIAS {budget['ibias_ua']}u"]
    if "VDDL" in ports.split():
        # the DAC at the mid code, on the corner's VDDL
        vddl = dict(corner.params).get("vddl", 1.8)
        sources += [f"vddl VDDL 0 {vddl}"] + [f"vtrim{bit} TRIM{bit} 0 {vddl if bit == 4 else 0}" for bit in range(5)]
    return operating.operating_point(corner, netlists, sizes["name"], ports, sources, run_dir,
                                     {"supply_current": "-i(vsupply)"})


def compare(sizes_path, run_root, workers=None):
    """Every group's predicted figures against ngspice at every corner and check point, one
    ngspice process a point. Returns rows (point, label, figure, predicted, simulated, error,
    within) and the headroom rows (point, label, predicted, simulated)."""
    sizes, runs = points(sizes_path)
    topology = sizes["topology"]
    cells = cell_names(topology, sizes["name"], sizes_path)
    module = importlib.import_module(TOPOLOGIES[topology])
    off = getattr(module, "OFF", ())

    def run(point):
        corner, vcm = point
        return corner.name, simulate(sizes_path, corner, vcm, Path(run_root) / f"{sizes['name']}-{corner.name}")

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(pool.map(run, runs))

    rows, headroom = [], []
    for name, (result, nodes) in results.items():
        block = sizes["corners"][name].get("block")
        if block:
            simulated = nodes["supply_current"]
            error = block["idd_ua"] * 1e-6 / simulated - 1
            rows.append((name, "supply", "id", block["idd_ua"] * 1e-6, simulated, error,
                         abs(error) <= TOLERANCE["id"]))
        predicted = sizes["corners"][name]["devices"]
        for group, (cell, _, label) in module.LAYOUT.items():
            if group in off:
                continue
            subckt = f"{topology}_{cell}" if f"{topology}_{cell}" in cells else sizes["name"]
            for device in label.split("/"):
                simulated = operating.group_figures(result, subckt, device)
                outside = {key for key, *_ in misses(predicted[group], simulated)}
                for key in TOLERANCE:
                    p, s = abs(predicted[group][key]), simulated[key]
                    error = p - s if key == "vgs" else p / s - 1
                    rows.append((name, device, key, p, s, error, key not in outside))
                headroom.append((name, device, predicted[group]["headroom"], simulated["vds"] - simulated["vdsat"]))
    return rows, headroom


def loop_check(sizes_path, corner, run_dir):
    """DC gain, unity-gain frequency and phase margin of the loop bench at one corner."""
    from .benches import render_benches, run

    sizes = load_sizes(sizes_path)
    [bench] = render_benches(sizes_path, run_dir, ["loop"])
    values = run(bench, corner, Path(sizes_path).parent, sizes["topology"], Path(run_dir) / "run",
                 top=sizes["name"])
    missing = [key for key in LOOP_FIGURES if key not in values]
    if missing:
        raise DesignError(f"{run_dir}: the loop bench printed no {', '.join(missing)}")
    return {key: values[key] for key in LOOP_FIGURES}


def table(rows, headroom):
    """The comparison as a reStructuredText table, one row a device and point."""
    lines = [".. csv-table::",
             '   :header: "point", "device", "id (uA)", "gm (uS)", "gds (uS)", "vgs (V)", "vds - vdsat (V)"', ""]
    merged = {}
    for point, device, key, p, s, error, within in rows:
        scale = 1 if key == "vgs" else 1e6
        mark = "" if within else " (miss)"
        merged.setdefault((point, device), {})[key] = f"{p * scale:.4g} / {s * scale:.4g}{mark}"
    for point, device, p, s in headroom:
        merged[(point, device)]["headroom"] = f"{p:.3f} / {s:.3f}"
    for (point, device), cells in merged.items():
        values = [point, device] + [cells.get(key, "") for key in ("id", "gm", "gds", "vgs", "headroom")]
        lines.append("   " + ", ".join(f'"{value}"' for value in values))
    return "\n".join(lines) + "\n"
