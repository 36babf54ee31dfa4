import argparse
import dataclasses
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kurstack import design
from kurstack.design import load_corners, load_sizes, read_toml

# corner, VDDH, temperature; the two extra points hold the opposite-rail and one-input-low states
# at the cold slow and the hot typical end
POINTS = (("ss_hot", 3.0, -40.0), ("tt", 3.3, 125.0))
CORNERS = ("tt", "ss_hot", "ff_cold")
FIGURE = re.compile(r"^(violations|margin_mv) = (\S+)$", re.M)


def check(netlists, deck, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(design.header(corner) + f".param vdd={corner.vdd}\n"
                      + "".join(f".param {name}={value}\n" for name, value in corner.params))
    result = subprocess.run([sys.executable, "-m", "kurstack", "stress", *map(str, netlists), "--deck", str(deck),
                             "--header", str(header), "--dir", str(folder / "run")],
                            capture_output=True, text=True)
    if result.returncode:
        raise SystemExit(f"{folder}: {result.stderr.strip()}")
    (folder / "stress.txt").write_text(result.stdout)
    smallest = next(line for line in result.stdout.splitlines() if line.startswith("smallest margin"))
    return dict(FIGURE.findall(result.stdout)), smallest


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizes", default="build/opamp33/sizing.json")
    parser.add_argument("--deck", default="build/benches/stress.spice")
    parser.add_argument("--out", default="build/studies/stress")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    sizes = load_sizes(args.sizes)
    corners = {corner.name: corner for corner in load_corners(read_toml(sizes["design"], "design file")["corners"])}
    cells = sorted(Path(args.sizes).parent.glob("opamp33*.spice"))
    out = Path(args.out)

    # M3's gate on VDDH in a copy of the input cell
    variant = out / "m3_to_rail"
    variant.mkdir(parents=True, exist_ok=True)
    for path in cells:
        text = path.read_text()
        if path.name == "opamp33_input.spice":
            text, count = re.subn(r"^(XM3_\d+ MIR) VBC2 ", r"\1 VDDH ", text, flags=re.M)
            if not count:
                raise SystemExit("no M3 finger found in the input cell")
        (variant / path.name).write_text(text)
    extracted = [Path("build/extracted/opamp33_input.spice"), Path("build/extracted/opamp33_load.spice")]
    for path in extracted:
        if not path.is_file():
            raise SystemExit(f"{path} is missing: run `signoff extract signoff/opamp33.toml opamp33_input opamp33_load`")

    jobs = []
    for name, vdd, temp in POINTS:
        corner = dataclasses.replace(corners[name], vdd=vdd, temp=temp)
        jobs.append((f"{name} at {temp:g} C, {vdd:g} V", cells, corner, out / f"{name}-{temp:g}"))
    for name in CORNERS:
        jobs.append((f"M3 on VDDH, {name}", sorted(variant.glob("*.spice")), corners[name], out / f"m3-{name}"))
        # the extracted cells come first, so their definitions win
        jobs.append((f"extracted input and load, {name}", extracted + cells, corners[name], out / f"extracted-{name}"))

    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: check(job[1], args.deck, job[2], job[3]), jobs))
    print(f"{'run':44} {'violations':>10} {'margin (mV)':>12}  smallest margin")
    for (label, *_), (figures, smallest) in zip(jobs, results):
        print(f"{label:44} {figures['violations']:>10} {figures['margin_mv']:>12}  {smallest.split(': ', 1)[1]}")


if __name__ == "__main__":
    main()
