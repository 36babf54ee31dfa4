import json
import os
import re
import shlex
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import ngspice
from .benches import context, deck
from .design import DesignError, kit_root, load_corners, load_sizes, read_toml
from .plots import save
from .render import write_template

TEMPLATE = "trim/montecarlo.spice.j2"
BITS = 5
PLAIN_PORTS = ("INP", "INN", "OUT", "IBIAS", "VDDH", "VSS")
TRIM_PORTS = ("INP", "INN", "OUT", "IBIAS", "VDDH", "VDDL", "VSS", *(f"TRIM{bit}" for bit in range(BITS)))

# trim range past the mean, and the code's steps across twice that range
RANGE_SIGMAS = 4.5
STEPS = 2 ** BITS - 1

# The kit's tt section sets MC_MM_SWITCH=0. deck() writes this card after the .lib line, where it
# wins, to switch on every mismatch term.
MISMATCH = (("MC_MM_SWITCH", 1),)

# ngspice needs about a second an operating point, so the guard grows with the share
SECONDS_BASE = 120
SECONDS_SAMPLE = 10

# The kit's nfet_01v8 scales its whole delvto by this factor, mismatch included, while pfet_01v8
# adds its mismatch outside its own factor.
GEOMETRY = {
    "sky130_fd_pr__nfet_01v8": lambda w, l: (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965)
    * (0.001 * 56 / (w * l) + 0.999),
    "sky130_fd_pr__pfet_01v8": lambda w, l: 1.0,
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
OFFSET = re.compile(rf"^offset_(\d+)\s*=\s*({NUMBER})\s*$")


def split(samples, workers):
    """Seeds 1 to samples in contiguous shares, one a worker; shares past the seeds are empty."""
    if samples < 1 or workers < 1:
        raise DesignError(f"{samples} samples over {workers} workers")
    size, extra = divmod(samples, workers)
    shares, start = [], 1
    for index in range(workers):
        count = size + (index < extra)
        shares.append(list(range(start, start + count)))
        start += count
    return shares


def top_ports(netlist, cell):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise DesignError(f"top netlist not found: {netlist}")
    lines = netlist.read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return tuple(port.upper() for port in ports if "=" not in port)
    raise DesignError(f"{netlist}: no .subckt {cell}")


def has_trim_pins(ports, where):
    if ports == TRIM_PORTS:
        return True
    if ports == PLAIN_PORTS:
        return False
    raise DesignError(f"{where}: ports {' '.join(ports)} are neither {' '.join(PLAIN_PORTS)} "
                      f"nor {' '.join(TRIM_PORTS)}")


def parse(text, seeds, where):
    """The offset of every seed of a worker's share, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        if not line.lstrip().startswith("offset_"):
            continue
        match = OFFSET.match(line.strip())
        if not match:
            raise DesignError(f"{where}: unparsed offset line {line.strip()!r}")
        seed, value = int(match.group(1)), float(match.group(2))
        if seed not in seeds:
            raise DesignError(f"{where}: seed {seed} is not in this worker's share")
        if seed in found:
            raise DesignError(f"{where}: seed {seed} printed twice")
        found[seed] = value
    missing = [seed for seed in seeds if seed not in found]
    if missing:
        raise DesignError(f"{where}: no offset for seed {', '.join(map(str, missing))}")
    return found


def statistics(offsets_mv, gm1_us):
    offsets = np.asarray(offsets_mv, dtype=float)
    if len(offsets) < 2 or not np.all(np.isfinite(offsets)):
        raise DesignError(f"the spread needs two or more finite offsets, not {len(offsets)}")
    mean = float(offsets.mean())
    sigma = float(offsets.std(ddof=1))
    span = abs(mean) + RANGE_SIGMAS * sigma
    step = 2 * span / STEPS
    correction = step / 2
    return {"mean_mv": mean, "sigma_mv": sigma, "range_mv": span, "step_mv": step,
            "unit_correction_mv": correction, "unit_current_na": correction * gm1_us, "gm1_us": gm1_us}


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


def group_gm(sizes, corner, group):
    try:
        return sizes["corners"][corner]["devices"][group]["gm"]
    except (KeyError, TypeError) as error:
        raise DesignError(f"sizing has no gm of {group} at {corner}") from error


def hand_sigma(sizes, corner, constants):
    """Offset sigma in mV from the threshold mismatch of the pair and the mirror."""
    try:
        pair, mirror = sizes["cells"]["input"]["pair"], sizes["cells"]["load"]["mirror"]
    except KeyError as error:
        raise DesignError(f"sizing has no {error.args[0]} for the hand sigma") from error
    pair_sigma = device_sigma(pair, constants, "input.pair")
    mirror_sigma = device_sigma(mirror, constants, "load.mirror")
    ratio = group_gm(sizes, corner, "mirror") / group_gm(sizes, corner, "pair")
    return float(np.sqrt(2 * pair_sigma ** 2 + 2 * ratio ** 2 * mirror_sigma ** 2))


def design_corner(sizes):
    design = read_toml(sizes["design"], "design file")
    corners = {corner.name: corner for corner in load_corners(design["corners"])}
    return corners[design["design_corner"]]


def worker(values, seeds, corner, cells_dir, topology, top, run_dir):
    run_dir.mkdir(parents=True, exist_ok=True)
    bench = write_template(TEMPLATE, values | {"seeds": seeds}, run_dir / "montecarlo.spice", "trim bench")
    text = ngspice.run(deck(bench, corner, cells_dir, topology, MISMATCH, top), run_dir,
                       timeout=SECONDS_BASE + SECONDS_SAMPLE * len(seeds))
    return parse(text, seeds, run_dir)


def monte_carlo(sizes_path, out_dir, samples, workers, code=None):
    """The offset in mV of every seed 1 to samples, from workers ngspice processes."""
    sizes = load_sizes(sizes_path)
    values = context(sizes_path)
    corner = design_corner(sizes)
    cells_dir = Path(sizes_path).parent
    ports = top_ports(cells_dir / f"{sizes['name']}.spice", sizes["name"])
    values["trim_pins"] = has_trim_pins(ports, cells_dir / f"{sizes['name']}.spice")
    if code is not None:
        if not 0 <= code < 2 ** BITS:
            raise DesignError(f"trim code {code} is outside 0 to {2 ** BITS - 1}")
        values["code"] = code
    shares = [(index, seeds) for index, seeds in enumerate(split(samples, workers), 1) if seeds]
    with ThreadPoolExecutor(max_workers=len(shares)) as pool:
        runs = [pool.submit(worker, values, seeds, corner, cells_dir, sizes["topology"], sizes["name"],
                            Path(out_dir) / "trim" / f"worker-{index}") for index, seeds in shares]
        found = {}
        for run in runs:
            for seed, value in run.result().items():
                if seed in found:
                    raise DesignError(f"seed {seed} came back from two workers")
                found[seed] = value
    if sorted(found) != list(range(1, samples + 1)):
        raise DesignError(f"the workers returned {len(found)} of {samples} seeds")
    return corner, [found[seed] for seed in range(1, samples + 1)]


def histogram(offsets, figures, target, title):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(7, 4))
    axis.hist(offsets, bins=max(10, min(40, len(offsets) // 5)), color="tab:blue", alpha=0.8)
    axis.axvline(figures["mean_mv"], color="black", linewidth=1, label="mean")
    for side in (-1, 1):
        axis.axvline(side * figures["range_mv"], color="tab:red", linestyle="--", linewidth=1,
                     label="trim range" if side > 0 else None)
    axis.set_xlabel("untrimmed offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title(title)
    axis.grid(True, linewidth=0.3)
    axis.legend()
    return save(figure, target)


def default_workers():
    jobs = os.environ.get("JOBS")
    if not jobs:
        return os.cpu_count() or 1
    if not jobs.isdigit() or int(jobs) < 1:
        raise DesignError(f"JOBS={jobs} is not a positive count")
    return int(jobs)


def main(args):
    sizes_path = Path(args.sizes)
    out_dir = Path(args.out or sizes_path.parent)
    plots_dir = Path(args.plots)
    workers = args.workers if args.workers is not None else default_workers()
    if args.samples < 2 or workers < 1:
        raise DesignError(f"the spread needs two or more samples and one or more workers, not {args.samples} "
                          f"and {workers}")

    sizes = load_sizes(sizes_path)
    corner, offsets = monte_carlo(sizes_path, out_dir, args.samples, workers)
    gm1_us = group_gm(sizes, corner.name, "pair") * 1e6
    figures = statistics(offsets, gm1_us)
    figures["hand_sigma_mv"] = hand_sigma(sizes, corner.name, mismatch_constants())
    figures["sigma_ratio"] = figures["sigma_mv"] / figures["hand_sigma_mv"]

    command = ["python3", "-m", "kurstack", "trim", str(sizes_path), "--out", str(out_dir),
               "--samples", str(args.samples), "--workers", str(workers), "--plots", str(plots_dir)]
    result = {"cell": sizes["name"], "corner": corner.name, "samples": args.samples,
              "seeds": list(range(1, args.samples + 1)), "offsets_mv": offsets, **figures,
              "command": shlex.join(command)}
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / "trim.json"
    target.write_text(json.dumps(result, indent=2) + "\n")
    plot = histogram(offsets, figures, plots_dir / "trim-histogram.png",
                     f"{sizes['name']} untrimmed offset, {args.samples} samples at {corner.name}")

    print(f"samples = {args.samples}")
    for key in ("mean_mv", "sigma_mv", "hand_sigma_mv", "sigma_ratio", "range_mv", "step_mv",
                "unit_correction_mv", "unit_current_na", "gm1_us"):
        print(f"{key} = {figures[key]:.4g}")
    print(f"wrote {target}")
    print(f"wrote {plot}")
    return 0
