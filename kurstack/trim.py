import json
import math
import os
import re
import shlex
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import ngspice
from .benches import context, deck, operating_guesses
from .design import DesignError, load_corners, load_sizes, read_toml
from .mismatch import GEOMETRY, device_sigma, group_gm, hand_sigma, mismatch_constants
from .plots import save
from .render import render_cells, write_template
from .sizing import dac

TEMPLATES = {"montecarlo": "trim/montecarlo.spice.j2", "drift": "trim/drift.spice.j2", "steps": "trim/steps.spice.j2"}
BITS = dac.BITS
STEPS = dac.STEPS
PORTS = ("INP", "INN", "OUT", "IBIAS", "VDDH", "VDDL", "VSS", *(f"TRIM{bit}" for bit in range(BITS)))

# the trim point: every part is trimmed once at 27 C and 3.3 V
TRIM_TEMP = 27.0
TRIM_VDD = 3.3
TRIM_VDDL = 1.8
MID_CODES = (15, 16)
SPREAD_CODES = (0, 15, 16, 31)
DRIFT_CORNERS = ("ss_hot", "ff_cold")

# The kit's tt section sets MC_MM_SWITCH=0. deck() writes this card after the section's cards,
# where it wins, to switch on every mismatch term.
MISMATCH = (("MC_MM_SWITCH", 1),)

# ngspice needs about a second an operating point, so the guard grows with the share
SECONDS_BASE = 120
SECONDS_SAMPLE = 10

# the DAC's own mismatch at the mid-code carry and the spread of its gain enter the budget at three
# sigma; the resistor is placed again until the nominal step lies this close above the one asked for
CARRY_SIGMAS = 3
GAIN_SIGMAS = 3
STEP_TOLERANCE = 0.02
PLACEMENTS = 4
LIMIT_MV = 0.5

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
OFFSET = re.compile(rf"^offset_(\d+)_(?:(\w+)_)?(\d+)\s*=\s*({NUMBER})\s*$")
UNIT_GM_ID = re.compile(rf"^unit_gm_id\s*=\s*({NUMBER})\s*$", re.M)

__all__ = ["GEOMETRY", "device_sigma", "hand_sigma", "mismatch_constants"]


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


def parse(text, seeds, where, codes=MID_CODES, points=(None,)):
    """The offset of every seed, point and code, each printed exactly once, as
    {(seed, point, code): mV}."""
    found = {}
    for line in text.splitlines():
        if not line.lstrip().startswith("offset_"):
            continue
        match = OFFSET.match(line.strip())
        if not match:
            raise DesignError(f"{where}: unparsed offset line {line.strip()!r}")
        key = (int(match.group(1)), match.group(2), int(match.group(3)))
        if key[0] not in seeds or key[1] not in points or key[2] not in codes:
            raise DesignError(f"{where}: offset {line.split('=')[0].strip()} was not asked for")
        if key in found:
            raise DesignError(f"{where}: offset {line.split('=')[0].strip()} printed twice")
        found[key] = float(match.group(4))
    missing = [key for key in ((seed, point, code) for seed in seeds for point in points for code in codes)
               if key not in found]
    if missing:
        seed, point, code = missing[0]
        raise DesignError(f"{where}: no offset for seed {seed}{f' at {point}' if point else ''} at code {code} "
                          f"({len(missing)} missing)")
    return found


def statistics(offsets_mv, gm1_us, sigmas=4.5):
    offsets = np.asarray(offsets_mv, dtype=float)
    if len(offsets) < 2 or not np.all(np.isfinite(offsets)):
        raise DesignError(f"the spread needs two or more finite offsets, not {len(offsets)}")
    mean = float(offsets.mean())
    sigma = float(offsets.std(ddof=1))
    span = dac.span(mean, sigma, sigmas)
    step = dac.step(span)
    correction = step / 2
    return {"mean_mv": mean, "sigma_mv": sigma, "range_mv": span, "step_mv": step,
            "unit_correction_mv": correction, "unit_current_na": correction * gm1_us, "gm1_us": gm1_us}


def largest(values):
    """The entry of greatest magnitude of a {name: value} table, as (name, value)."""
    if not values:
        raise DesignError("nothing to pick from")
    if any(not math.isfinite(value) for value in values.values()):
        raise DesignError("a value to pick from is not a number")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


def drift_fit(pairs):
    """The untrimmed drift as a share of the offset plus a constant, from (offset at the trim
    point, offset at the corner) pairs, and the correction's drift from (step at the trim point,
    step at the corner) pairs."""
    offsets, steps = np.asarray(pairs["offsets"], float), np.asarray(pairs["steps"], float)
    if len(offsets) < 3 or len(steps) != len(offsets):
        raise DesignError(f"the drift needs three or more samples, not {len(offsets)}")
    if offsets.shape != (len(offsets), 2) or steps.shape != offsets.shape:
        raise DesignError("each drift sample needs its offset and its step at the trim point and at the corner")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(steps))):
        raise DesignError("a drift sample is not a number")
    if np.ptp(offsets[:, 0]) == 0:
        raise DesignError("the drift samples share one offset, so no share of it can be fitted")
    if np.any(steps[:, 0] <= 0) or np.any(steps[:, 1] <= 0):
        raise DesignError("a code step does not rise from code 15 to code 16")
    share, constant = np.polyfit(offsets[:, 0], offsets[:, 1] - offsets[:, 0], 1)
    correction = float(np.mean(steps[:, 1] / steps[:, 0]) - 1)
    return {"share": float(share), "constant_mv": float(constant), "correction": correction,
            "tracking_error": correction - float(share)}


def budget(design, drifts, ratios, carry_mv, trim_corner, gain_sigma=0.0, limit=LIMIT_MV):
    """The budget of the largest covered offset at each corner: half the corner's step for the
    sample whose DAC gain is GAIN_SIGMAS above the mean, the untrimmed drift's constant, the
    tracking error times the offset and the carry's mismatch. Every corner but the trim point's
    needs its drift. The range that 31 unit corrections cover is given at the mean gain and at
    GAIN_SIGMAS below it."""
    if not ratios:
        raise DesignError("the budget needs one or more corners")
    if not all(math.isfinite(value) for value in (carry_mv, gain_sigma, design["step_mv"], design["range_mv"])):
        raise DesignError("a budget figure is not a number")
    high, low = 1 + GAIN_SIGMAS * gain_sigma, 1 - GAIN_SIGMAS * gain_sigma
    rows = {}
    for corner, ratio in ratios.items():
        if corner == trim_corner:
            drift = {"constant_mv": 0.0, "tracking_error": 0.0}
        elif corner in drifts:
            drift = drifts[corner]
        else:
            raise DesignError(f"no drift of {corner} for its budget")
        terms = {"half_step_mv": design["step_mv"] * ratio * high / 2, "drift_mv": abs(drift["constant_mv"]),
                 "tracking_mv": abs(drift["tracking_error"]) * design["range_mv"], "carry_mv": carry_mv * ratio}
        covered = STEPS * design["step_mv"] / 2 * ratio
        rows[corner] = terms | {"total_mv": sum(terms.values()), "covered_mv": covered,
                                "covered_low_gain_mv": covered * low}
        rows[corner]["met"] = rows[corner]["total_mv"] <= limit
        rows[corner]["range_met"] = covered >= design["range_mv"]
    return rows


def carry_hand(unit, constants, gm_id, unit_correction_mv):
    """Sigma in mV of the residual that the mid-code carry adds: bit 4's sixteen units against
    the fifteen of the lower bits, each with its current's mismatch."""
    entry = dict(unit, units=1, fingers=1)
    sigma_vt = device_sigma(entry, constants, "trim.unit") * 1e-3
    return gm_id * sigma_vt * math.sqrt(STEPS) * unit_correction_mv


def design_corner(sizes):
    design = read_toml(sizes["design"], "design file")
    corners = {corner.name: corner for corner in load_corners(design["corners"])}
    return corners[design["design_corner"]], corners, design


def prepared(sizes_path, folder, resistor_l=None):
    """A copy of the sizing with the replica resistor at a length, and its netlists, in folder."""
    sizes = load_sizes(sizes_path)
    if "trim" not in sizes["cells"]:
        raise DesignError(f"{sizes_path}: the design has no trim DAC")
    if resistor_l is not None:
        sizes["cells"]["trim"]["resistor"]["l"] = round(float(resistor_l), 2)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "sizing.json"
    copy.write_text(json.dumps(sizes, indent=1) + "\n")
    render_cells(copy, folder, provisional=True)
    ports = top_ports(folder / f"{sizes['name']}.spice", sizes["name"])
    if ports != PORTS:
        raise DesignError(f"{folder}: ports {' '.join(ports)} are not {' '.join(PORTS)}")
    return copy


def with_guesses(values, sizes_path, folder):
    """The deck values with starting guesses from the steps deck's circuit at the design corner."""
    folder.mkdir(parents=True, exist_ok=True)
    circuit = write_template(TEMPLATES["steps"], values | {"seeds": [0], "codes": MID_CODES}, folder / "steps.spice",
                             "trim steps deck")
    return values | {"guesses": operating_guesses(sizes_path, circuit, folder / "run")}


def run(template, values, corner, sizes_path, run_dir, seeds, points=(None,), codes=MID_CODES, mismatch=True):
    sizes = load_sizes(sizes_path)
    run_dir.mkdir(parents=True, exist_ok=True)
    bench = write_template(TEMPLATES[template], values | {"seeds": seeds, "codes": codes}, run_dir / f"{template}.spice",
                           f"trim {template} deck")
    text = ngspice.run(deck(bench, corner, Path(sizes_path).parent, sizes["topology"], MISMATCH if mismatch else (),
                            sizes["name"]),
                       run_dir, timeout=SECONDS_BASE + SECONDS_SAMPLE * len(seeds) * len(points) * len(codes))
    return parse(text, seeds, run_dir, codes, points), text


def monte_carlo(sizes_path, out_dir, samples, drift_samples, workers):
    """Offsets at codes 15 and 16 of seeds 1 to samples at the design corner, and of seeds 1 to
    drift_samples of each extreme corner's process at the trim point and at the corner."""
    sizes = load_sizes(sizes_path)
    typical, corners, _ = design_corner(sizes)
    values = with_guesses(context(sizes_path), sizes_path, Path(out_dir) / "trim" / "guesses")
    jobs = [("montecarlo", typical, seeds, (None,), {}, SPREAD_CODES) for seeds in split(samples, workers) if seeds]
    for name in DRIFT_CORNERS:
        corner = corners[name]
        points = [{"name": "trim", "vdd": TRIM_VDD, "vddl": TRIM_VDDL, "temp": TRIM_TEMP},
                  {"name": "corner", "vdd": corner.vdd, "vddl": dict(corner.params).get("vddl", TRIM_VDDL),
                   "temp": corner.temp}]
        shares = split(drift_samples, max(1, min(workers, drift_samples // 5)))
        jobs += [("drift", corner, seeds, ("trim", "corner"), {"points": points, "corner": name}, MID_CODES)
                 for seeds in shares if seeds]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = [pool.submit(run, template, values | extra, corner, sizes_path,
                            Path(out_dir) / "trim" / f"{template}-{extra.get('corner', corner.name)}-{seeds[0]}",
                            seeds, points, codes)
                for template, corner, seeds, points, extra, codes in jobs]
        results = [job.result()[0] for job in runs]
    spread, drifts = {}, {name: {} for name in DRIFT_CORNERS}
    for (template, corner, _, _, extra, _), found in zip(jobs, results):
        target = spread if template == "montecarlo" else drifts[extra["corner"]]
        for key, value in found.items():
            if key in target:
                raise DesignError(f"offset {key} came back from two workers")
            target[key] = value
    return typical, corners, spread, drifts


def nominal_steps(sizes_path, folder, corner, codes=(0, 15, 16, 31)):
    values = context(sizes_path)
    found, text = run("steps", values, corner, sizes_path, folder, [0], codes=codes, mismatch=False)
    gm_id = UNIT_GM_ID.search(text)
    if not gm_id:
        raise DesignError(f"{folder}: no unit_gm_id printed")
    offsets = {code: found[(0, None, code)] for code in codes}
    return offsets, float(gm_id.group(1))


def place_resistor(sizes_path, out_dir, corner, step_mv, first_l, width):
    """The replica resistor's length for a code step at the design corner: scaled by the ratio of
    the step asked for to the nominal step simulated, until the simulated step lies at or up to
    STEP_TOLERANCE above it, so that the range is never short."""
    length, tries = first_l, []
    for attempt in range(1, PLACEMENTS + 1):
        folder = Path(out_dir) / "trim" / f"placement-{attempt}"
        copy = prepared(sizes_path, folder, length)
        offsets, gm_id = nominal_steps(copy, folder / "run", corner)
        simulated = (offsets[31] - offsets[0]) / STEPS
        tries.append({"resistor_l": length, "step_mv": simulated, "offsets_mv": offsets, "unit_gm_id": gm_id})
        if 0 <= simulated / step_mv - 1 <= STEP_TOLERANCE:
            return length, tries
        resistance = dac.typical_resistance(width, length) * step_mv * (1 + STEP_TOLERANCE / 2) / simulated
        length = dac.resistor_length(resistance, width)
    raise DesignError(f"the replica resistor gives a step of {tries[-1]['step_mv']:.4f} mV against "
                      f"{step_mv:.4f} mV after {PLACEMENTS} placements")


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
    if args.samples < 2 or args.drift_samples < 3 or workers < 1:
        raise DesignError(f"the spread needs two or more samples, the drift three or more and one or more workers, "
                          f"not {args.samples}, {args.drift_samples} and {workers}")
    sizes = load_sizes(sizes_path)
    first = prepared(sizes_path, out_dir / "trim" / "provisional")
    typical, corners, spread, drift_rows = monte_carlo(first, out_dir, args.samples, args.drift_samples, workers)
    design_file = read_toml(sizes["design"], "design file")
    trim = design_file["trim"]

    # range, step and unit current from the spread at the design corner
    seeds = list(range(1, args.samples + 1))
    offsets = [(spread[(seed, None, 15)] + spread[(seed, None, 16)]) / 2 for seed in seeds]
    steps = [spread[(seed, None, 16)] - spread[(seed, None, 15)] for seed in seeds]
    mean_steps = [(spread[(seed, None, 31)] - spread[(seed, None, 0)]) / STEPS for seed in seeds]
    gm1_us = group_gm(sizes, typical.name, "pair") * 1e6
    figures = statistics(offsets, gm1_us, trim["range_sigmas"])
    figures["hand_sigma_mv"] = hand_sigma(sizes, typical.name, mismatch_constants())
    figures["sigma_ratio"] = figures["sigma_mv"] / figures["hand_sigma_mv"]

    # the range holds at the corner of least resistance, so the typical step is larger
    width = trim["resistor_w"]
    ratios = dac.resistance_ratios(width, sizes["cells"]["trim"]["resistor"]["l"], corners.values())
    step_mv = figures["step_mv"] / min(ratios.values())
    length, placements = place_resistor(sizes_path, out_dir, typical, step_mv, sizes["cells"]["trim"]["resistor"]["l"],
                                        width)
    final = placements[-1]
    scale = final["step_mv"] / float(np.mean(mean_steps))

    # drift of each extreme corner, and the carry's mismatch measured and by hand
    drifts = {}
    for name, found in drift_rows.items():
        rows = {"offsets": [], "steps": []}
        for seed in range(1, args.drift_samples + 1):
            pair = [(found[(seed, point, 15)] + found[(seed, point, 16)]) / 2 for point in ("trim", "corner")]
            rows["offsets"].append(pair)
            rows["steps"].append([found[(seed, point, 16)] - found[(seed, point, 15)] for point in ("trim", "corner")])
        drifts[name] = drift_fit(rows) | {"samples": args.drift_samples}
    # The mid-code carry's error is the step from 15 to 16 less the sample's mean step. The spread
    # of the mean step is the DAC's gain, which the replica's own mismatch sets; a sample keeps
    # half of its own step, so the gain widens the half step and narrows the range.
    carry = float(np.std(np.subtract(steps, mean_steps), ddof=1)) / 2 * scale
    gain_sigma = float(np.std(mean_steps, ddof=1) / np.mean(mean_steps))
    carry_by_hand = carry_hand(sizes["cells"]["trim"]["unit"], mismatch_constants(), final["unit_gm_id"],
                               final["step_mv"] / 2)
    design = {"resistor_l": length, "range_mv": figures["range_mv"], "step_mv": final["step_mv"],
              "unit_correction_mv": final["step_mv"] / 2, "unit_current_na": final["step_mv"] / 2 * gm1_us,
              "step_asked_mv": step_mv, "resistance_ratios": ratios, "carry_sigma_mv": carry, "gain_sigma": gain_sigma,
              "carry_sigma_hand_mv": carry_by_hand}
    budgets = budget(design, drifts, ratios, CARRY_SIGMAS * carry, typical.name, gain_sigma)
    worst = largest({name: row["total_mv"] for name, row in budgets.items()})

    command = ["python3", "-m", "kurstack", "trim", str(sizes_path), "--out", str(out_dir), "--samples",
               str(args.samples), "--drift-samples", str(args.drift_samples), "--workers", str(workers), "--plots",
               str(plots_dir)]
    result = {"cell": sizes["name"], "corner": typical.name, "samples": args.samples, "seeds": seeds,
              "offsets_mv": offsets, "steps_mv": steps, "mean_steps_mv": mean_steps, **figures, "design": design, "placements": placements,
              "drift": drifts, "budget": budgets, "largest_budget": {"corner": worst[0], "total_mv": worst[1]},
              "command": shlex.join(command)}
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / "trim.json"
    target.write_text(json.dumps(result, indent=2) + "\n")
    plot = histogram(offsets, figures, plots_dir / "trim-histogram.png",
                     f"{sizes['name']} untrimmed offset, {args.samples} samples at {typical.name}")

    print(f"samples = {args.samples}")
    for key in ("mean_mv", "sigma_mv", "hand_sigma_mv", "sigma_ratio", "range_mv", "gm1_us"):
        print(f"{key} = {figures[key]:.4g}")
    for key in ("step_mv", "step_asked_mv", "unit_correction_mv", "unit_current_na", "resistor_l", "carry_sigma_mv",
                "carry_sigma_hand_mv", "gain_sigma"):
        print(f"{key} = {design[key]:.4g}")
    for name, row in drifts.items():
        print(f"{name}: untrimmed drift {row['share'] * 100:+.2f} % of the offset {row['constant_mv'] * 1e3:+.1f} uV, "
              f"correction {row['correction'] * 100:+.2f} %, tracking error {row['tracking_error'] * 100:+.2f} %")
    for name, row in budgets.items():
        print(f"budget {name}: half step {row['half_step_mv']:.3f} + drift {row['drift_mv']:.3f} + tracking "
              f"{row['tracking_mv']:.3f} + carry {row['carry_mv']:.3f} = {row['total_mv']:.3f} mV "
              f"({'met' if row['met'] else 'missed'} against {LIMIT_MV} mV); 31 units cover {row['covered_mv']:.2f} mV "
              f"({row['covered_low_gain_mv']:.2f} mV at {GAIN_SIGMAS} sigma low gain) of the {design['range_mv']:.2f} mV "
              f"range")
    print(f"largest budget: {worst[1]:.3f} mV at {worst[0]}")
    print(f"wrote {target}")
    print(f"wrote {plot}")
    return 0
