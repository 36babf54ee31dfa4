import argparse
import sys

from .design import DesignError


def command_render(args):
    from .render import render_cells

    for path in render_cells(args.sizes, args.out, args.cell):
        print(f"wrote {path}")
    return 0


def command_size(args):
    from .sizing import size_design

    target, result = size_design(args.design, args.out)
    for name, entry in result["corners"].items():
        figures = entry.get("block", {})
        if figures:
            print(f"{name:8} " + "  ".join(f"{key} {value:.4g}" for key, value in figures.items()))
        print(f"{name:8} Vds - Vdsat at {entry['vcm']:g} V: "
              + "  ".join(f"{label} {value:.3f}" for label, value in entry["headroom"].items()))
        for vcm, edge in entry.get("cm_range", {}).items():
            print(f"{name:8} Vds - Vdsat at {vcm} V: "
                  + "  ".join(f"{label} {value:.3f}" for label, value in edge["headroom"].items()))
    for note in result["notes"]:
        print(f"note: {note}")
    print(f"wrote {target}")
    return 0


def command_layout(args):
    from .layout import write_layout

    for path in write_layout(args.sizes, args.out, args.cell):
        print(f"wrote {path}")
    return 0


def command_guardring(args):
    from .guardring import main as guardring_main

    return guardring_main(args)


def command_devices(args):
    from . import devices
    from .design import sweep_corners

    corners = sweep_corners(args.design)
    if args.action == "list":
        print(" ".join(devices.run_names(corners)))
    elif args.action == "run":
        if not args.name:
            raise DesignError("devices run needs a run name, such as nfet_01v8-tt-1")
        for name in args.name:
            print(f"wrote {devices.sweep(name, args.out, corners)}")
    else:
        for path in devices.merge(args.out, corners):
            print(f"wrote {path}")
    return 0


def command_agree(args):
    from pathlib import Path

    from .agreement import compare, loop_check, points, table

    out = Path(args.out or Path(args.sizes).parent)
    rows, headroom = compare(args.sizes, out / "runs")
    sizes, runs = points(args.sizes)
    loop = ["", ".. csv-table::", '   :header: "corner", "DC gain (dB)", "UGF (MHz)", "PM (deg)"', ""]
    for corner, _ in runs:
        if "block" not in sizes["corners"][corner.name]:
            continue
        predicted = sizes["corners"][corner.name]["block"]
        simulated = loop_check(args.sizes, corner, out / "runs" / f"loop-{corner.name}")
        loop.append(f'   "{corner.name}", ' + ", ".join(
            f'"{predicted[key]:.4g} / {simulated[key]:.4g}"' for key in ("dc_gain_db", "ugf_mhz", "pm_deg")))
    target = out / "agreement.rst"
    note = (f".. written by `python3 -m kurstack agree {args.sizes}`: predicted / ngspice, "
            f"each device's figures summed over its fingers\n\n")
    target.write_text(note + table(rows, headroom) + "\n".join(loop) + "\n")
    for point, device, key, predicted, simulated, error, within in rows:
        if not within:
            print(f"miss: {point} {device} {key} predicted {predicted:.4g} simulated {simulated:.4g}")
    print(f"wrote {target}")
    return 0


def command_benches(args):
    from .benches import render_benches

    for path in render_benches(args.sizes, args.out):
        print(f"wrote {path}")
    return 0


def command_noise(args):
    from .noise import main as noise_main

    return noise_main(args)


def command_stress(args):
    from .stress import main as stress_main

    return stress_main(args)


def command_trim(args):
    from .trim import main as trim_main

    return trim_main(args)


def command_plot(args):
    from .plots import draw

    print(f"wrote {draw(args.kind, args.data, args.out, args.title or args.kind)}")
    return 0


def parser():
    top = argparse.ArgumentParser(prog="kurstack")
    commands = top.add_subparsers(dest="command", required=True)

    size = commands.add_parser("size", help="size a design from its targets and the gm/ID tables")
    size.add_argument("design")
    size.add_argument("--out", help="folder of sizing.json (default build/NAME)")
    size.set_defaults(run=command_size)

    agree = commands.add_parser("agree", help="compare a sizing with ngspice's operating point")
    agree.add_argument("sizes")
    agree.add_argument("--out", help="folder of agreement.rst and the runs (default the sizing's)")
    agree.set_defaults(run=command_agree)

    render = commands.add_parser("render", help="render the cell schematics from a sizing result")
    render.add_argument("sizes")
    render.add_argument("--out", help="folder of the netlists (default the sizing's)")
    render.add_argument("--cell", action="append", help="one cell; repeat for more")
    render.set_defaults(run=command_render)

    benches = commands.add_parser("benches", help="render the benches of a sizing result")
    benches.add_argument("sizes")
    benches.add_argument("--out", default="build/benches")
    benches.set_defaults(run=command_benches)

    noise = commands.add_parser("noise", help="input-referred noise and cut contributions of a noise bench run")
    noise.add_argument("raw", help="ASCII raw file of the noise bench")
    noise.add_argument("--deck", help="the deck that wrote it; a cut transistor is then bounded through it")
    noise.add_argument("--netlist", nargs="+", default=[], help="netlists of the cells that the deck reaches")
    noise.set_defaults(run=command_noise)

    stress = commands.add_parser("stress", help="hold every kit device of a bench run against the limit table")
    stress.add_argument("netlist", nargs="+", help="netlists of the cells; a cell's first definition wins")
    stress.add_argument("--deck", required=True, help="bench deck that writes each state as state_NAME.raw")
    models = stress.add_mutually_exclusive_group(required=True)
    models.add_argument("--header", help="file of the model, .temp and .param lines")
    models.add_argument("--corner", help="corner of signoff/opamp33.limits.toml")
    stress.add_argument("--dir", help="run folder (default build/runs/stress/DECK-CORNER)")
    stress.add_argument("--limits", help="limit table (default kurstack/data/limits.toml)")
    stress.set_defaults(run=command_stress)

    trim = commands.add_parser("trim", help="Monte Carlo spread of the untrimmed offset, with the trim range and step")
    trim.add_argument("sizes")
    trim.add_argument("--out", help="folder of trim.json and the worker runs (default the sizing's)")
    trim.add_argument("--samples", type=int, default=200, help="mismatch samples, seeds 1 to N (default 200)")
    trim.add_argument("--drift-samples", type=int, default=30,
                      help="mismatch samples of each extreme corner's process for the drift (default 30)")
    trim.add_argument("--workers", type=int, help="ngspice processes (default JOBS if set, else the core count)")
    trim.add_argument("--plots", default="build/plots", help="folder of trim-histogram.png")
    trim.set_defaults(run=command_trim)

    plot = commands.add_parser("plot", help="draw a bench's data as PNG")
    plot.add_argument("kind", choices=("loop", "slew", "swing"))
    plot.add_argument("data")
    plot.add_argument("--out", required=True)
    plot.add_argument("--title")
    plot.set_defaults(run=command_plot)

    layout = commands.add_parser("layout", help="write Magic Tcl for each cell and run it")
    layout.add_argument("sizes")
    layout.add_argument("--out", default="build")
    layout.add_argument("--cell", action="append", help="one cell; repeat for more")
    layout.set_defaults(run=command_layout)

    devices = commands.add_parser("devices", help="sweep the four transistors and write gm/ID tables")
    devices.add_argument("action", choices=("list", "run", "merge"))
    devices.add_argument("name", nargs="*", help="runs, as DEVICE-CORNER-LENGTH")
    devices.add_argument("--design", action="append", default=[],
                         help="design file whose corners and check points are swept; repeat for more")
    devices.add_argument("--out", default="build/gm_id")
    devices.set_defaults(run=command_devices)

    guardring = commands.add_parser("guardring", help="check the guard rings of a GDS")
    guardring.add_argument("gds")
    guardring.add_argument("record")
    guardring.set_defaults(run=command_guardring)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.run(args)
    except DesignError as error:
        print(f"kurstack: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
