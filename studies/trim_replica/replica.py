import argparse
import csv
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kurstack import ngspice
from kurstack.benches import context, deck
from kurstack.design import DesignError, load_sizes
from kurstack.render import cell_names
from kurstack.trim import MISMATCH, SECONDS_BASE, SECONDS_SAMPLE, TRIM_TEMP, TRIM_VDD, TRIM_VDDL, design_corner, split

ROOT = Path(__file__).resolve().parents[2]
SIZES = ROOT / "build" / "opamp33" / "sizing.json"
OUT = ROOT / "build" / "studies" / "trim_replica"
FORMS = ("replica", "fixed")
CORNERS = ("ss_hot", "ff_cold")
SAMPLES = 30
BITS = 5
LIMIT_MV = 0.5
REPEAT_MV = 1e-3
MATCH = 0.005
FINGERS = 4
PLACEMENTS = 4

# the replica, its cascodes and mirror, and their power-down switches, which the fixed form drops
REPLICA = re.compile(r"^X(MTG|RT|MG|MRA|MRB|MRT|MCA|MCB|MPA|MPB|MPX|MPO|MQGB|MQPA|MQX)(_\d+)?\s")
REPLICA_NODES = {"GB", "GA", "RA", "RB", "TR", "PA", "X"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^(search|found|upper|corner|repeat|code|held)_(\d+)(?:_(\d))?\s*=\s*({NUMBER})\s*$")
UNIT = re.compile(rf"^unit_na\s*=\s*({NUMBER})\s*$", re.M)


def fixed_share(trim_text, bias_text, fingers, diode_units=None):
    """The rendered DAC with the unit diode fed by copies of the bias diode's finger on VBPM in
    place of the replica's difference current, the diode's unit count setting the ratio."""
    lines = trim_text.splitlines()
    units = [line for line in lines if line.startswith("XMUD_")]
    dropped = {REPLICA.match(line).group(1) for line in lines if REPLICA.match(line)}
    if len(dropped) != 15 or not units:
        raise DesignError(f"opamp33_trim holds {len(dropped)} of the replica's 15 device groups and "
                          f"{len(units)} unit diode devices")
    kept = [lines[0]] + [line for line in lines[1:]
                         if not line.startswith(("*", "XMUD_")) and not REPLICA.match(line)]
    left = REPLICA_NODES & {node for line in kept[1:] for node in line.split()[1:5]}
    if left:
        raise DesignError(f"replica nodes {', '.join(sorted(left))} are still in use")
    finger = re.search(r"^XMPD_00 VBPM VBPM VDDH VDDH (.+)$", bias_text, re.M)
    if not finger:
        raise DesignError("the bias cell has no diode finger XMPD_00 on VBPM")
    copies = [f"XMCOPY_{index} D VBPM VDDH VDDH {finger.group(1)}" for index in range(fingers)]
    diode = [re.sub(r"^XMUD_\S+", f"XMUD_{index}", units[0]) for index in range(diode_units or len(units))]
    header = next(index for index, line in enumerate(kept) if line.lower().startswith(".subckt"))
    return "\n".join([*kept[:header + 1], "* unit diode fed as a fixed share of IBIAS", *copies, *diode,
                      *kept[header + 1:]]) + "\n"


def cells(form, fingers=1, diode_units=None):
    """The folder of rendered cells for a form, the fixed form's DAC written into its own copy."""
    sizes = load_sizes(SIZES)
    build = SIZES.parent
    if form == "replica":
        return build
    folder = OUT / f"cells-{form}"
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cell_names(sizes["topology"], sizes["name"]):
        shutil.copy(build / f"{cell}.spice", folder)
    text = fixed_share((build / "opamp33_trim.spice").read_text(), (build / "opamp33_bias.spice").read_text(),
                       fingers, diode_units)
    (folder / "opamp33_trim.spice").write_text(text)
    return folder


def bench(title, control):
    values = context(SIZES)
    lines = [f"* {title}", f"vddh VDDH 0 {TRIM_VDD}", f"vddl VDDL 0 {TRIM_VDDL}", "vss VSS 0 0",
             *(f"vtrim{bit} TRIM{bit} 0 0" for bit in range(BITS)), f"vinp INP 0 {TRIM_VDD / 2}",
             f"ibias VDDH IBIAS {values['ibias_ua']}u",
             f"xdut INP OUT OUT IBIAS VDDH VDDL VSS {' '.join(f'TRIM{bit}' for bit in range(BITS))} {values['cell']}",
             f"cload OUT VSS {values['cl_pf']}p", ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(title, control, corner, cells_dir, folder, points, mismatch):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "bench.spice"
    path.write_text(bench(title, control))
    sizes = load_sizes(SIZES)
    text = deck(path, corner, cells_dir, sizes["topology"], MISMATCH if mismatch else (), sizes["name"])
    return ngspice.run(text, folder, timeout=SECONDS_BASE + SECONDS_SAMPLE * points)


def unit_current(corner, cells_dir, folder):
    control = [*(f"alter vtrim{bit} dc = {TRIM_VDDL if bit == 4 else 0}" for bit in range(BITS)), "op",
               "let unit_na = @m.xdut.xtrim.xmu0_0_00.msky130_fd_pr__nfet_01v8[id] * 1e9", "print unit_na"]
    found = UNIT.findall(simulate("opamp33 unit current at code 16", control, corner, cells_dir, folder, 1, False))
    if len(found) != 1:
        raise DesignError(f"{folder}: {len(found)} unit currents printed where one was asked for")
    return float(found[0])


def place_ratio(typical, target_na):
    """Copy fingers and diode units for the design's unit current at the typical corner: the
    fewest fingers whose nearest unit count comes within MATCH, the count then set again from
    each run until the current agrees."""
    one = unit_current(typical, cells("fixed"), OUT / "ratio-0")
    finger_na = one * len(re.findall(r"^XMUD_", (SIZES.parent / "opamp33_trim.spice").read_text(), re.M))
    fingers = next((count for count in range(1, FINGERS + 1)
                    if abs(count * finger_na / round(count * finger_na / target_na) / target_na - 1) <= MATCH), None)
    if fingers is None:
        raise DesignError(f"no ratio of up to {FINGERS} fingers of {finger_na:.1f} nA comes within {MATCH:.1%} "
                          f"of {target_na:.2f} nA")
    units = round(fingers * finger_na / target_na)
    for attempt in range(1, PLACEMENTS + 1):
        current = unit_current(typical, cells("fixed", fingers, units), OUT / f"ratio-{attempt}")
        if abs(current / target_na - 1) <= MATCH:
            return fingers, units, current
        units = round(units * current / target_na)
    raise DesignError(f"{fingers} fingers into {units} units give {current:.2f} nA against {target_na:.2f} nA "
                      f"after {PLACEMENTS} runs")


def point(vdd, vddl, temp):
    return [f"alter vddh dc = {vdd}", f"alter vinp dc = {vdd / 2}", f"alter vddl dc = {vddl}", f"option temp = {temp}"]


def code_sources(variable, level):
    """The TRIM sources set to the code held in a control variable, each set bit at level."""
    lines = [f"let rest = ${variable}"]
    for bit in reversed(range(BITS)):
        lines += [f"if rest >= {2 ** bit}", f"alter vtrim{bit} dc = {level}", f"let rest = rest - {2 ** bit}", "else",
                  f"alter vtrim{bit} dc = 0", "end"]
    return lines


def offset(name):
    return ["op", f"let {name} = (v(out) - v(inp)) * 1e3", f"print {name}"]


def sample(seed, corner):
    """One sample drawn once: the search at the trim point, its upper neighbour, the held code at
    the corner and the held code back at the trim point."""
    vddl = dict(corner.params)["vddl"]
    lines = [f"setseed {seed}", "reset", *point(TRIM_VDD, TRIM_VDDL, TRIM_TEMP), "set code = 0",
             *code_sources("code", TRIM_VDDL)]
    for bit in reversed(range(BITS)):
        name = f"search_{seed}_{bit}"
        lines += [f"alter vtrim{bit} dc = {TRIM_VDDL}", *offset(name), f"if {name} > 0", f"alter vtrim{bit} dc = 0",
                  "else", f"let next = $code + {2 ** bit}", 'set code = "$&next"', "end"]
    lines += [*offset(f"found_{seed}"), f"echo code_{seed} = $code", f'set found = "$&found_{seed}"',
              "set held = $code", f"if $code < {2 ** BITS - 1}", "let upper = $code + 1", 'set upper = "$&upper"',
              *code_sources("upper", TRIM_VDDL), *offset(f"upper_{seed}"), f"if abs(upper_{seed}) < abs($found)",
              "set held = $upper", "end", "end", f"echo held_{seed} = $held"]
    lines += [*point(corner.vdd, vddl, corner.temp), *code_sources("held", vddl), *offset(f"corner_{seed}")]
    lines += [*point(TRIM_VDD, TRIM_VDDL, TRIM_TEMP), *code_sources("held", TRIM_VDDL), *offset(f"repeat_{seed}")]
    return lines


def parse(text, seeds, where):
    """Each seed's printed figures, checked against the search's own rule: every name once, the
    code rebuilt from the trial offsets, the better neighbour, and the sample unchanged on return."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if not match:
            if re.match(r"^\s*(search|found|upper|corner|repeat|code|held)_", line):
                raise DesignError(f"{where}: unparsed line {line.strip()!r}")
            continue
        kind, seed, bit, value = match.groups()
        key = (kind, int(seed), None if bit is None else int(bit))
        if key[1] not in seeds or key in found:
            raise DesignError(f"{where}: {line.strip()!r} was not asked for or came twice")
        found[key] = float(value)
    rows = []
    for seed in seeds:
        try:
            trials = [found[("search", seed, bit)] for bit in range(BITS)]
            code = sum(2 ** bit for bit in range(BITS) if trials[bit] <= 0)
            lower = found[("found", seed, None)]
            upper = found[("upper", seed, None)] if code < 2 ** BITS - 1 else None
            held, corner, repeat = (found[(kind, seed, None)] for kind in ("held", "corner", "repeat"))
            printed = found[("code", seed, None)]
        except KeyError as missing:
            raise DesignError(f"{where}: seed {seed} lacks {missing.args[0][0]}") from None
        better = code + 1 if upper is not None and abs(upper) < abs(lower) else code
        if printed != code or held != better:
            raise DesignError(f"{where}: seed {seed} searched code {printed:g} and held {held:g} against "
                              f"{code} and {better}")
        residual = upper if better > code else lower
        if abs(repeat - residual) > REPEAT_MV:
            raise DesignError(f"{where}: seed {seed} came back at {repeat:.4f} mV against {residual:.4f} mV")
        rows.append({"seed": seed, "code": better, "residual_mv": residual, "held_mv": corner,
                     "drift_mv": corner - residual})
    return rows


def held_code(form, corner, cells_dir, seeds):
    control = [line for seed in seeds for line in sample(seed, corner)]
    folder = OUT / f"{form}-{corner.name}-{seeds[0]}"
    text = simulate(f"opamp33 held trim code, {form} unit current, {corner.name} mismatch seeds {seeds[0]} to "
                    f"{seeds[-1]}", control, corner, cells_dir, folder, 9 * len(seeds), True)
    return [{"form": form, "corner": corner.name} | row for row in parse(text, seeds, folder)]


def summary(rows):
    residual = np.abs([row["residual_mv"] for row in rows])
    held = np.abs([row["held_mv"] for row in rows])
    return (len(rows), residual.max(), held.max(), int(np.sum(held > LIMIT_MV)),
            float(np.mean([row["drift_mv"] for row in rows])))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    if not 1 <= args.jobs <= 3:
        raise DesignError(f"--jobs {args.jobs}: the study runs one to three ngspice processes at once")
    typical, corners, _ = design_corner(load_sizes(SIZES))
    OUT.mkdir(parents=True, exist_ok=True)

    # the fixed form's ratio set for the design's unit current at tt
    target = unit_current(typical, cells("replica"), OUT / "unit-replica")
    fingers, units, current = place_ratio(typical, target)
    print(f"unit current at {typical.name}: replica {target:.2f} nA, fixed share {current:.2f} nA "
          f"from {fingers} bias fingers into {units} diode units")
    folders = {"replica": cells("replica"), "fixed": cells("fixed", fingers, units)}

    jobs = [(form, corners[name], seeds) for form in FORMS for name in CORNERS for seeds in split(SAMPLES, 3)]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: held_code(job[0], job[1], folders[job[0]], job[2]), jobs))
    rows = [row for result in results for row in result]

    target_csv = OUT / "held_code.csv"
    with target_csv.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    print(f"{'form':8} {'corner':8} {'samples':>7} {'worst residual':>15} {'worst held':>11} "
          f"{'over ' + str(LIMIT_MV):>9} {'mean drift':>11}")
    for form in FORMS:
        for name in CORNERS:
            count, residual, held, over, drift = summary([row for row in rows
                                                         if row["form"] == form and row["corner"] == name])
            print(f"{form:8} {name:8} {count:7d} {residual:12.3f} mV {held:8.3f} mV {over:9d} {drift:+8.3f} mV")
    print(f"wrote {target_csv}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
