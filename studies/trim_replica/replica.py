import argparse
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kurstack import ngspice
from kurstack.design import model_library

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "opamp33"
OUT = ROOT / "build" / "studies" / "trim_replica"
CELLS = ("opamp33_protect", "opamp33_input", "opamp33_load", "opamp33_out", "opamp33_comp", "opamp33_power")

# (process, temperature, VDDH): each extreme corner's process at the trim point and at the corner
POINTS = {"tt": ("tt", 27, 3.3), "ss_27": ("ss", 27, 3.3), "ss_hot": ("ss", 125, 3.0),
          "ff_27": ("ff", 27, 3.3), "ff_cold": ("ff", -40, 3.6)}
PAIRS = (("ss_hot", "ss_27"), ("ff_cold", "ff_27"))
SAMPLES = 30


def candidate(resistor_l, diode_units):
    """The candidate opamp33_trim: the replica of one pair finger with I_G * R across its gates,
    its difference current mirrored into the unit diode, and the binary sinks with their switches
    and inverters."""
    lines = [
        ".subckt opamp33_trim LA LB VBPM VBC1 VDDH VDDL VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4",
        "XMTG GB VBPM VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1",
        f"XRT GB GA VSS sky130_fd_pr__res_xhigh_po W=0.35 L={resistor_l}",
        "XMG GA GA VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=8 nf=1",
        "XMRA RA GA TR TR sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1",
        "XMRB RB GB TR TR sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1",
        "XMRT TR IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=3.75 L=2 nf=1",
    ]
    for finger in range(2):
        lines.append(f"XMCA_{finger} PA VBC1 RA RA sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 nf=1")
        lines.append(f"XMCB_{finger} X VBC1 RB RB sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 nf=1")
    lines += [
        "XMPA PA PA VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1",
        "XMPB X PA VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1",
        "XMPX X X VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1",
        "XMPO D X VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1",
    ]
    lines += [f"XMUD_{unit} D D VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1" for unit in range(diode_units)]
    for bit in range(5):
        for unit in range(2 ** bit):
            lines.append(f"XMU{bit}_{unit} S{bit} D VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1")
            lines.append(f"XMSA{bit}_{unit} LA TRIMB{bit} S{bit} VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1")
            lines.append(f"XMSB{bit}_{unit} LB TRIM{bit} S{bit} VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1")
        lines.append(f"XMIP{bit} TRIMB{bit} TRIM{bit} VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1")
        lines.append(f"XMIN{bit} TRIMB{bit} TRIM{bit} VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1")
    # the unit sinks' gate line and the replica's tail take IBIAS from the bias cell
    lines[0] = lines[0].replace("LA LB ", "LA LB IBIAS ")
    return "\n".join(lines + [".ends opamp33_trim", ""])


def cells(folder, resistor_l, diode_units):
    """The rendered cells, with the bias cell's VBPM and VBC1 brought out, the candidate and a top."""
    folder.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        shutil.copy(BUILD / f"{cell}.spice", folder)
    bias = (BUILD / "opamp33_bias.spice").read_text()
    line = ".subckt opamp33_bias IBIAS TAIL VBC2 VBP VBNH PD VDDH VSS"
    if line not in bias:
        raise SystemExit("the bias cell's port list has changed; update the study")
    (folder / "opamp33_bias.spice").write_text(bias.replace(line, line.replace(" VDDH", " VBPM VBC1 VDDH")))
    (folder / "opamp33_trim.spice").write_text(candidate(resistor_l, diode_units))
    top = (BUILD / "opamp33.spice").read_text()
    top = top.replace("VBNH PD VDDH VSS opamp33_bias", "VBNH PD VBPM VBC1 VDDH VSS opamp33_bias")
    top = re.sub(r"^\.subckt opamp33 .*$", ".subckt opamp33 INP INN OUT IBIAS VDDH VDDL VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4",
                 top, flags=re.M)
    top = top.replace(".ends", "xtrim LA LB IBIAS VBPM VBC1 VDDH VDDL VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 opamp33_trim\n.ends")
    (folder / "top.spice").write_text(top)
    return [folder / f"{cell}.spice" for cell in (*CELLS, "opamp33_bias", "opamp33_trim")] + [folder / "top.spice"]


def deck(includes, process, control, mismatch=False):
    lines = ["* opamp33 follower with the candidate trim DAC", f".lib {model_library()} {process}"]
    if mismatch:
        lines.append(".param MC_MM_SWITCH=1")
    lines += [f".include {path}" for path in includes]
    lines += [".param vdd=3.3 vddl=1.8", ".param vcm={vdd/2}", ".param b0=0 b1=0 b2=0 b3=0 b4=1",
              "vddh VDDH 0 {vdd}", "vddl VDDL 0 {vddl}", "vss VSS 0 0", "ibias VDDH IBIAS 5u", "vinp INP 0 {vcm}"]
    lines += [f"vt{bit} TRIM{bit} 0 {{b{bit}*vddl}}" for bit in range(5)]
    lines += ["xdut INP OUT OUT IBIAS VDDH VDDL VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 opamp33", "cload OUT VSS 2p",
              ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def code(value):
    # alterparam takes one parameter a call
    return [f"alterparam b{bit}={(value >> bit) & 1}" for bit in range(5)]


def steps(includes, name, folder):
    process, temp, vdd = POINTS[name]
    control = []
    for value in (0, 31):
        control += [f"alterparam vdd={vdd}", *code(value), "reset", f"option temp={temp}", "op",
                    f"print (v(out)-v(inp))*1e3"]
    text = ngspice.run(deck(includes, process, control), folder / f"step-{name}")
    values = [float(match) for match in re.findall(r"^\(v\(out\)-v\(inp\)\)\*1e3 = (\S+)", text, re.M)]
    if len(values) != 2:
        raise SystemExit(f"{name}: {len(values)} offsets printed where 2 were asked for")
    return (values[1] - values[0]) / 31


def drift(includes, pair, seeds, folder):
    corner, reference = pair
    control = []
    for seed in seeds:
        for name in (reference, corner):
            _, temp, vdd = POINTS[name]
            control += [f"setseed {seed}", f"alterparam vdd={vdd}", "reset", f"option temp={temp}", "op",
                        f"let offset_{name}_{seed} = (v(out)-v(inp))*1e3", f"print offset_{name}_{seed}"]
    text = ngspice.run(deck(includes, POINTS[corner][0], control, mismatch=True),
                       folder / f"drift-{corner}-{seeds[0]}", timeout=600)
    found = {key: float(value) for key, value in re.findall(r"^offset_(\w+) = (\S+)", text, re.M)}
    return [(found[f"{reference}_{seed}"], found[f"{corner}_{seed}"]) for seed in seeds]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--resistor-l", type=float, default=1.4)
    parser.add_argument("--diode-units", type=int, default=16)
    args = parser.parse_args()
    includes = cells(OUT / "cells", args.resistor_l, args.diode_units)

    shares = [list(range(start, SAMPLES + 1, 3)) for start in (1, 2, 3)]
    with ThreadPoolExecutor(args.jobs) as pool:
        step = {name: pool.submit(steps, includes, name, OUT) for name in POINTS}
        spread = {pair: [pool.submit(drift, includes, pair, share, OUT) for share in shares] for pair in PAIRS}
        step = {name: job.result() for name, job in step.items()}
        spread = {pair: [row for job in jobs for row in job.result()] for pair, jobs in spread.items()}

    print(f"resistor {args.resistor_l:g} um, unit diode of {args.diode_units} units")
    for name, value in step.items():
        print(f"{name:8} offset change a code {value * 1e3:.1f} uV")
    for corner, reference in PAIRS:
        rows = np.array(spread[(corner, reference)])
        slope, intercept = np.polyfit(rows[:, 0], rows[:, 1] - rows[:, 0], 1)
        correction = step[corner] / step[reference] - 1
        print(f"{corner:8} untrimmed offset at {reference}: mean {rows[:, 0].mean():.3f} mV, "
              f"sigma {rows[:, 0].std(ddof=1):.3f} mV in {len(rows)} samples")
        print(f"{corner:8} untrimmed drift {slope * 100:+.1f} % of the offset {intercept * 1e3:+.0f} uV, "
              f"correction {correction * 100:+.1f} %, tracking error {(correction - slope) * 100:+.1f} %")


if __name__ == "__main__":
    main()
