import argparse
import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kurstack import agreement, benches, operating
from kurstack.design import load_corners, load_sizes, read_toml

POINTS = (("ss_hot", 3.0), ("ff_cold", 3.6), ("tt", 3.6))
COMMON_MODES = (1.3, 1.45, 1.6, 1.75, 1.9)
SHIELDED = (("bias", "M0"), ("input", "M1"), ("input", "M2"), ("load", "M5"), ("load", "M6"))


def run(sizes_path, bench, corner, vcm, folder):
    loop = benches.run(bench, corner, Path(sizes_path).parent, "opamp33", folder / "loop", (("vcm", vcm),))
    result, _ = agreement.simulate(sizes_path, corner, vcm, folder / "op")
    headroom = {}
    for cell, label in SHIELDED:
        figures = operating.group_figures(result, f"opamp33_{cell}", label)
        headroom[label] = figures["vds"] - figures["vdsat"]
    return loop, headroom


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizes", default="build/opamp33/sizing.json")
    parser.add_argument("--bench", default="build/benches/loop.spice")
    parser.add_argument("--out", default="build/studies/cm_sweep")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    sizes = load_sizes(args.sizes)
    corners = {corner.name: corner for corner in load_corners(read_toml(sizes["design"], "design file")["corners"])}
    jobs = [(dataclasses.replace(corners[name], vdd=vdd), vcm) for name, vdd in POINTS for vcm in COMMON_MODES]
    out = Path(args.out)

    def one(job):
        corner, vcm = job
        return run(args.sizes, args.bench, corner, vcm, out / f"{corner.name}-{corner.vdd:g}-{vcm:g}")

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(one, jobs))

    lines = [".. csv-table::",
             '   :header: "corner", "VDDH (V)", "vcm (V)", "M0", "M1", "M2", "M5", "M6", "DC gain (dB)", "UGF (MHz)", "PM (deg)"',
             ""]
    for (corner, vcm), (loop, headroom) in zip(jobs, results):
        cells = [corner.name, f"{corner.vdd:g}", f"{vcm:g}"] + [f"{headroom[label]:.3f}" for _, label in SHIELDED]
        cells += [f"{loop['dc_gain_db']:.1f}", f"{loop['ugf_mhz']:.2f}", f"{loop['pm_deg']:.1f}"]
        lines.append("   " + ", ".join(f'"{cell}"' for cell in cells))
    table = "\n".join(lines) + "\n"
    out.mkdir(parents=True, exist_ok=True)
    (out / "table.rst").write_text(table)
    print(table)
    least = min(min(headroom.values()) for _, headroom in results)
    print(f"least Vds - Vdsat {least:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
