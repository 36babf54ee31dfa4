from pathlib import Path

from . import ngspice
from .design import DesignError, load_sizes, read_toml
from .render import CELLS, write_template

BENCHES = ("loop", "swing", "supply", "cmrr", "psrr", "noise", "slew")


def context(sizes_path):
    sizes = load_sizes(sizes_path)
    design = read_toml(sizes["design"], "design file")
    corners = {corner.name: corner for corner in ngspice.load_corners(design["corners"])}
    if design.get("design_corner") not in corners:
        raise DesignError(f"{sizes['design']}: the design corner is not a corner of {design['corners']}")
    typical = corners[design["design_corner"]]
    supply = design["supply"]
    return {"cell": sizes["name"], "vdd": supply.get("vddh", supply.get("vdd")), "vddl": dict(typical.params).get("vddl", 1.8),
            "ibias_ua": design["budget"]["ibias_ua"], "cl_pf": design["load"]["cl_pf"],
            "gain_db": design["targets"]["dc_gain_db"]}


def render_benches(sizes_path, out_dir, names=BENCHES):
    values = context(sizes_path)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    return [write_template(f"benches/{name}.spice.j2", values, out_dir / f"{name}.spice", f"bench {name}")
            for name in names]


def deck(bench_path, corner, cells_dir, topology, params=()):
    """A bench as signoff runs it: the cells and models first, then the deck, then the corner's
    parameters, which win over the deck's own defaults."""
    bench_path = Path(bench_path)
    if not bench_path.is_file():
        raise DesignError(f"bench not found: {bench_path}")
    lines = bench_path.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise DesignError(f"{bench_path}: a deck begins with its title line")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    cells = [Path(cells_dir) / f"{cell}.spice" for cell in CELLS[topology]]
    for path in cells:
        if not path.is_file():
            raise DesignError(f"cell netlist not found: {path}")
    settings = [("vdd", corner.vdd), *corner.params, *params]
    return "\n".join([lines[0], ngspice.header(corner).rstrip(), *(f".include {path.resolve()}" for path in cells),
                      *body, *(f".param {name}={value}" for name, value in settings), ".end", ""])


def run(bench_path, corner, cells_dir, topology, run_dir, params=()):
    """Every figure that a bench prints at one corner, from one ngspice run in its own folder."""
    text = ngspice.run(deck(bench_path, corner, cells_dir, topology, params), run_dir)
    return ngspice.printed(text)
