import math
import re
from pathlib import Path

from . import ngspice
from .design import DesignError, header, load_corners, load_sizes, read_toml
from .render import cell_names, write_template

BENCHES = ("loop", "swing", "supply", "trim", "cmrr", "psrr", "noise", "slew", "stress", "stress_op")

# every bench runs at the mid code unless it sets another; the stress bench runs each state at
# both ends and on both sides of the mid-code carry
MID_CODE = 16
STRESS_CODES = (0, 15, 16, 31)
BITS = 5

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
    ("ibias_absent_inp_high_inn_low", "IBIAS absent, inputs at opposite rails, INP at VDDH",
     {"inp": 1, "inn": 0, "ibias": 0}),
    ("ibias_absent_inp_low_inn_high", "IBIAS absent, inputs at opposite rails, INN at VDDH",
     {"inp": 0, "inn": 1, "ibias": 0}),
]

# input levels of the ramps: both inputs alike, or at opposite rails both ways
RAMP_INPUTS = [
    ("low", "both inputs at 0 V", {"inp": 0, "inn": 0}),
    ("half", "both inputs at VDDH/2", {"inp": 0.5, "inn": 0.5}),
    ("high", "both inputs at VDDH", {"inp": 1, "inn": 1}),
    ("inp_high_inn_low", "inputs at opposite rails, INP at VDDH", {"inp": 1, "inn": 0}),
    ("inp_low_inn_high", "inputs at opposite rails, INN at VDDH", {"inp": 0, "inn": 1}),
]

SOURCES = {"inp": "vinp_level", "inn": "vinn_level", "follower": "vfollower", "force": "vforce",
           "out": "vout_level", "ibias": "ibias"}
BASE = {"inp": 0.5, "inn": 0.5, "follower": 0, "force": 0, "out": 0, "ibias": 1}

# one supply up over 10 us, the other 20 us after it is up, then both down in reverse order; the
# transients start from the supplies at 0 V, where every node is at 0 V (uic)
RAMP = {"first": ((0, 0), (10, 1), (90, 1), (100, 0)), "second": ((0, 0), (30, 0), (40, 1), (60, 1), (70, 0))}
RAMP_TRAN = "tran 100n 110u uic"
START_TRAN = "tran 10n 8u"
SUPPLIES = {"vddh": "$&vddh_level", "vddl": "$&vddl_level"}

# nodesets of the trim bench: codes 15 and 16 differ in every bit, and a net that moves by more
# than this between them follows the code
CODE_NET_V = 0.1
GUESS_STEP = {"vdd": 0.3, "vcm": -0.35}
NODE_LINE = re.compile(r"^(\S+) = (\S+)$")


def points(pairs, full=None):
    """A pwl list in seconds from (us, level) pairs; a level of 1 is written as `full` if given."""
    return " ".join(f"{time * 1e-6:g} {full if full and value == 1 else value}" for time, value in pairs)


def stress_states(ibias_ua, codes=STRESS_CODES):
    """The level of every source in each state at each trim code, IBIAS present (1) or absent (0),
    and the pwl lists and analysis of the transient states."""
    return [dict(state, name=f"{state['name']}_code{code}", about=f"{state['about']}, trim code {code}",
                 dc=state["dc"] | {f"vcode{bit}": (code >> bit) & 1 for bit in range(BITS)})
            for code in codes for state in plain_states(ibias_ua)]


def plain_states(ibias_ua):
    def levels(given):
        dc = {SOURCES[key]: value for key, value in (BASE | given).items()}
        dc["ibias"] = f"{dc['ibias'] * ibias_ua:g}u"
        return dc

    states = [{"name": name, "about": about, "dc": levels(given), "pwl": {}, "analysis": "op"}
              for name, about, given in STRESS_STATES]
    held = {supply: f"0 {level} 1 {level}" for supply, level in SUPPLIES.items()}

    # the follower's output pulled to VDDH through 100 Ohm from 1 us to 3 us, then let go
    start = BASE | {"follower": 1, "out": 1}
    pwl = held | {SOURCES[key]: f"0 {value} 1 {value}" for key, value in start.items() if key != "ibias"}
    pwl["vforce"] = points(((0, 0), (1, 0), (2, 1), (3, 1), (3.01, 0)))
    states.append({"name": "follower_start", "about": "follower at VDDH/2 whose output starts at VDDH",
                   "dc": levels(start), "pwl": pwl | {"vfollow": "0 0 1 0"}, "analysis": START_TRAN})

    for first, second in (("vddh", "vddl"), ("vddl", "vddh")):
        for label, words, inputs in RAMP_INPUTS:
            given = BASE | inputs
            pwl = {SOURCES[key]: f"0 {value} 1 {value}" for key, value in given.items() if key != "ibias"}
            pwl |= {first: points(RAMP["first"], SUPPLIES[first]), second: points(RAMP["second"], SUPPLIES[second]),
                    "vfollow": "0 1 1 1"}
            states.append({"name": f"ramp_{first}_first_{label}",
                           "about": f"{first.upper()} up first and down last, {words}",
                           "dc": levels(given) | {"ibias": "0"}, "pwl": pwl, "analysis": RAMP_TRAN})
    return states


def context(sizes_path):
    sizes = load_sizes(sizes_path)
    design = read_toml(sizes["design"], "design file")
    corners = {corner.name: corner for corner in load_corners(design["corners"])}
    if design.get("design_corner") not in corners:
        raise DesignError(f"{sizes['design']}: the design corner is not a corner of {design['corners']}")
    typical = corners[design["design_corner"]]
    supply = design["supply"]
    return {"cell": sizes["name"], "vdd": supply.get("vddh", supply.get("vdd")), "vddl": dict(typical.params).get("vddl", 1.8),
            "ibias_ua": design["budget"]["ibias_ua"], "cl_pf": design["load"]["cl_pf"],
            "gain_db": design["targets"]["dc_gain_db"], "states": stress_states(design["budget"]["ibias_ua"]),
            "code": MID_CODE, "trim_pins": "trim" in sizes["cells"], "guesses": ()}


def render_benches(sizes_path, out_dir, names=BENCHES):
    values = context(sizes_path)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name in names:
        target = out_dir / f"{name}.spice"
        write_template(f"benches/{name}.spice.j2", values, target, f"bench {name}")
        if name == "trim" and values["trim_pins"]:
            guesses = operating_guesses(sizes_path, target, out_dir / "trim_guesses")
            write_template(f"benches/{name}.spice.j2", values | {"guesses": guesses}, target, f"bench {name}")
        written.append(target)
    return written


def node_voltages(path):
    """The nets of a `print all` listing, without device-internal nodes and branch currents."""
    if not path.is_file():
        raise DesignError(f"no node listing at {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = NODE_LINE.match(line.strip())
        if not match:
            if line.strip():
                raise DesignError(f"{path}: unreadable line {line.strip()!r}")
            continue
        name, value = match.groups()
        if "#" in name or name.startswith("m."):
            continue
        try:
            found[name] = float(value)
        except ValueError:
            raise DesignError(f"{path}: {name} has no number but {value!r}") from None
        if not math.isfinite(found[name]):
            raise DesignError(f"{path}: {name} is {value}")
    return found


def operating_guesses(sizes_path, bench_path, run_dir):
    """Starting guesses for the trim bench's nets, from its own circuit at the design corner and the
    mid code: each net's voltage carried along its slopes against VDDH and the input common mode,
    as an expression of the bench's levels. Nets that the bench drives and nets that move with the
    code are left out."""
    sizes = load_sizes(sizes_path)
    design = read_toml(sizes["design"], "design file")
    typical = {corner.name: corner for corner in load_corners(design["corners"])}[design["design_corner"]]
    bench_path, run_dir = Path(bench_path), Path(run_dir)
    circuit = bench_path.read_text().split("\n.control")[0]
    driven = {line.split()[1].lower() for line in circuit.splitlines() if re.match(r"^v\w*\s", line, re.I)}

    # the mid code, then every bit flipped, then VDDH and the common mode moved in turn
    other = MID_CODE ^ (2 ** BITS - 1)
    vddl = dict(typical.params).get("vddl", 1.8)
    listings = {name: run_dir.resolve() / f"{name}.txt" for name in ("mid", "other", *GUESS_STEP)}

    def code(value):
        return [f"alter vtrim{bit} dc = {vddl if (value >> bit) & 1 else 0}" for bit in range(BITS)]

    lines = [".control", *code(MID_CODE), "op", f"print all > {listings['mid']}"]
    lines += [*code(other), "op", f"print all > {listings['other']}", *code(MID_CODE)]
    lines += [f"alter vddh dc = {typical.vdd + GUESS_STEP['vdd']:g}", "op", f"print all > {listings['vdd']}",
              f"alter vddh dc = {typical.vdd:g}", f"alter vinp dc = {typical.vdd / 2 + GUESS_STEP['vcm']:g}", "op",
              f"print all > {listings['vcm']}", ".endc", ".end", ""]
    run_dir.mkdir(parents=True, exist_ok=True)
    guess_deck = run_dir / "guess.spice"
    guess_deck.write_text(circuit + "\n" + "\n".join(lines))
    for path in listings.values():
        path.unlink(missing_ok=True)
    ngspice.run(deck(guess_deck, typical, Path(sizes_path).parent, sizes["topology"], top=sizes["name"]),
                run_dir / "run")
    found = {name: node_voltages(path) for name, path in listings.items()}
    return starting_guesses(found, driven, typical.vdd, run_dir)


def starting_guesses(found, driven, vdd, where):
    """(net, expression) for each net of the listings that the bench does not drive and that stays
    within CODE_NET_V between the mid code and its complement, carried along its slopes."""
    if set(found) != {"mid", "other", *GUESS_STEP}:
        raise DesignError(f"{where}: listings {', '.join(sorted(found))} are not the mid code, its complement and the moved levels")
    if any(set(values) != set(found["mid"]) for values in found.values()):
        raise DesignError(f"{where}: the listings name different nets")
    kept = []
    for name, value in found["mid"].items():
        if name in driven or abs(found["other"][name] - value) > CODE_NET_V:
            continue
        slopes = {key: (found[key][name] - value) / step for key, step in GUESS_STEP.items()}
        kept.append((name, f"{{{value:.6g}{slopes['vdd']:+.4g}*(level_vdd-{vdd:g})"
                           f"{slopes['vcm']:+.4g}*(level_vcm-{vdd / 2:g})}}"))
    if not any(name.startswith("xdut.") for name, _ in kept):
        raise DesignError(f"{where}: no net of the design is left to guess")
    return kept


def deck(bench_path, corner, cells_dir, topology, params=(), top=None):
    """A bench as signoff runs it: the cells and models first, then the deck, then the corner's
    parameters, which win over the deck's own defaults. top is the design's name where it is not
    the topology's."""
    bench_path = Path(bench_path)
    if not bench_path.is_file():
        raise DesignError(f"bench not found: {bench_path}")
    lines = bench_path.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise DesignError(f"{bench_path}: a deck begins with its title line")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    cells = [Path(cells_dir) / f"{cell}.spice" for cell in cell_names(topology, top, bench_path)]
    for path in cells:
        if not path.is_file():
            raise DesignError(f"cell netlist not found: {path}")
    settings = [("vdd", corner.vdd), *corner.params, *params]
    return "\n".join([lines[0], header(corner).rstrip(), *(f".include {path.resolve()}" for path in cells),
                      *body, *(f".param {name}={value}" for name, value in settings), ".end", ""])


def run(bench_path, corner, cells_dir, topology, run_dir, params=(), top=None):
    """Every figure that a bench prints at one corner, from one ngspice run in its own folder."""
    text = ngspice.run(deck(bench_path, corner, cells_dir, topology, params, top), run_dir)
    return ngspice.printed(text)
