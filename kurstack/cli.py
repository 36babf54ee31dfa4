import argparse
import sys

from .design import DesignError


def command_render(args):
    from .render import render_cells

    for path in render_cells(args.design, args.out):
        print(f"wrote {path}")
    return 0


def command_layout(args):
    from .layout import write_layout

    for path in write_layout(args.design, args.out, args.cell):
        print(f"wrote {path}")
    return 0


def command_guardring(args):
    from .guardring import main as guardring_main

    return guardring_main(args)


def parser():
    top = argparse.ArgumentParser(prog="kurstack")
    commands = top.add_subparsers(dest="command", required=True)

    render = commands.add_parser("render", help="render the cell schematics from a design file")
    render.add_argument("design")
    render.add_argument("--out", default="build/opamp33")
    render.set_defaults(run=command_render)

    layout = commands.add_parser("layout", help="write Magic Tcl for each cell and run it")
    layout.add_argument("design")
    layout.add_argument("--out", default="build")
    layout.add_argument("--cell", action="append", help="one cell; repeat for more")
    layout.set_defaults(run=command_layout)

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
