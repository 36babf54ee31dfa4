from pathlib import Path

from . import ngspice
from .design import DesignError, load_sizes, read_toml
from .render import CELLS, write_template

BENCHES = ("loop", "swing", "supply", "cmrr", "psrr", "noise", "slew", "stress")

# levels as fractions of VDDH; follower 1 ties INN to OUT, force 1 holds OUT at its level through 100 Ohm
STRESS_STATES = [
    ("normal", "follower at VDDH/2", {"follower": 1}),
    ("inp_low", "INP at 0 V, INN at VDDH/2", {"inp": 0}),
    ("inp_high", "INP at VDDH, INN at VDDH/2", {"inp": 1}),
    ("inn_low", "INN at 0 V, INP at VDDH/2", {"inn": 0}),
    ("inn_high", "INN at VDDH, INP at VDDH/2", {"inn": 1}),
    ("inp_high_inn_low", "inputs at opposite rails, INP at VDDH", {"inp": 1, "inn": 0}),
    ("inp_low_inn_high", "inputs at opposite rails, INN at VDDH", {"inp": 0, "inn": 1}),
    ("out_low", "follower at VDDH/2 with OUT driven to VSS", {"follower": 1, "force": 1, "out": 0}),
    ("out_high", "follower at VDDH/2 with OUT driven to VDDH", {"follower": 1, "force": 1, "out": 1}),
    ("ibias_absent_low", "IBIAS absent, both inputs at 0 V", {"inp": 0, "inn": 0, "ibias": 0}),
    ("ibias_absent_high", "IBIAS absent, both inputs at VDDH", {"inp": 1, "inn": 1, "ibias": 0}),
]

SOURCES = {"inp": "vinp_level", "inn": "vinn_level", "follower": "vfollower", "force": "vforce",
           "out": "vout_level", "ibias": "ibias"}
BASE = {"inp": 0.5, "inn": 0.5, "follower": 0, "force": 0, "out": 0, "ibias": 1}


def stress_states(ibias_ua):
    """The level of every source in each state; IBIAS is present (1) or absent (0)."""
    states = []
    for name, about, levels in STRESS_STATES:
        dc = {SOURCES[key]: value for key, value in (BASE | levels).items()}
        dc["ibias"] = f"{dc['ibias'] * ibias_ua:g}u"
        states.append({"name": name, "about": about, "dc": dc})
    return states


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
            "gain_db": design["targets"]["dc_gain_db"], "states": stress_states(design["budget"]["ibias_ua"])}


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
