import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ngspice
from .design import DesignError, header, load_corners, read_toml
from .rawfile import read_raw

PACKAGE = Path(__file__).resolve().parent
LIMITS = PACKAGE / "data" / "limits.toml"
CORNERS = PACKAGE.parent / "signoff" / "opamp33.limits.toml"

# ngspice's default vntol. Node voltages converge only to within it, so a value this close to its
# limit cannot be told from the limit and counts as at the limit.
VNTOL = 1e-6
LISTED = 50

KINDS = {"thin": "mos", "thick": "mos", "mim": "capacitor", "poly": "resistor", "diode": "diode"}
NUMBERS = {"mos": ("gate_v", "ds_v", "reverse_v", "forward_n_v", "forward_p_v"), "capacitor": ("abs_v",),
           "resistor": ("abs_v",), "diode": ("reverse_v",)}
TERMINALS = {"mos": ("d", "g", "s", "b"), "diode": ("a", "c"), "capacitor": ("c0", "c1"),
             "resistor": ("r0", "r1", "body")}
LETTERS = {"m": "mos", "d": "diode", "c": "capacitor", "r": "resistor"}
GROUND = {"0", "gnd"}
NETLIST_CARDS = {".param", ".model", ".option", ".options", ".func", ".temp", ".csparam"}

STATE = re.compile(r"^\s*write\s+state_(\w+)\.raw\b", re.I)
COMMENT = re.compile(r";|(?<!\S)\$(?=\s|$)")
VALUE = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*|\{.*\}|'.*'")
VOLTAGE = re.compile(r"v\((.+)\)")


# limit table

@dataclass(frozen=True)
class Rule:
    pair: str
    high: str
    low: str
    limit: float
    absolute: bool = False
    forward: bool = False


@dataclass(frozen=True)
class Model:
    name: str
    kind: str
    rules: tuple
    family: str
    polarity: str | None = None

    @property
    def group(self):
        """The class, and for a MOS also the polarity, under which its forward bias is reported."""
        return f"{self.family} {self.polarity}" if self.polarity else self.family


def mos_rules(entry, polarity):
    reverse = ("s", "b") if polarity == "n" else ("b", "s")
    rules = [Rule("vgs", "g", "s", entry["gate_v"], absolute=True),
             Rule("vgd", "g", "d", entry["gate_v"], absolute=True),
             Rule("vds", "d", "s", entry["ds_v"], absolute=True),
             Rule("vbs_reverse", *reverse, entry["reverse_v"])]
    for junction in ("s", "d"):
        high, low = ("b", junction) if polarity == "n" else (junction, "b")
        rules.append(Rule(f"vb{junction}_forward", high, low, entry[f"forward_{polarity}_v"], forward=True))
    return tuple(rules)


def volts(path, family, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
        raise DesignError(f"{path}: [{family}] {key} must be a number of volts, not {value!r}")
    return float(value)


def load_limits(path=LIMITS):
    """Every kit model of the limit table, with its class and the rules of its terminal pairs."""
    table = read_toml(path, "limit table")
    unknown = sorted(set(table) - set(KINDS))
    if unknown:
        raise DesignError(f"{path}: unknown class {', '.join(unknown)}")
    models = {}
    for family, kind in KINDS.items():
        entry = table.get(family)
        if not isinstance(entry, dict):
            raise DesignError(f"{path}: no class [{family}]")
        required = ("models", "source", *NUMBERS[kind]) + (("polarity",) if kind == "mos" else ())
        missing = [key for key in required if key not in entry]
        if missing:
            raise DesignError(f"{path}: [{family}] lacks {', '.join(missing)}")
        extra = sorted(set(entry) - set(required) - {"note"} - ({"forward_v"} if kind == "diode" else set()))
        if extra:
            raise DesignError(f"{path}: [{family}] has unknown keys {', '.join(extra)}")
        if not isinstance(entry["source"], str) or not entry["source"].strip():
            raise DesignError(f"{path}: [{family}] cites no source")
        names = entry["models"]
        if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
            raise DesignError(f"{path}: [{family}] models must be a list of model names")
        values = {key: volts(path, family, key, entry[key]) for key in NUMBERS[kind]}
        forward = entry.get("forward_v", {})
        if kind == "mos" and (not isinstance(entry["polarity"], dict) or set(entry["polarity"]) != set(names)):
            raise DesignError(f"{path}: [{family}] polarity must name each model once")
        if kind == "diode" and (not isinstance(forward, dict) or not set(forward) <= set(names)):
            raise DesignError(f"{path}: [{family}] forward_v must name models of the class")

        for listed in names:
            name = listed.lower()
            if name in models:
                raise DesignError(f"{path}: {name} is in two classes")
            polarity = None
            if kind == "mos":
                polarity = entry["polarity"][listed]
                if polarity not in ("n", "p"):
                    raise DesignError(f"{path}: [{family}] polarity of {name} must be n or p")
                rules = mos_rules(values, polarity)
            elif kind == "diode":
                rules = (Rule("vd_reverse", "c", "a", values["reverse_v"]),)
                if listed in forward:
                    limit = volts(path, family, f"forward_v.{listed}", forward[listed])
                    rules += (Rule("vd_forward", "a", "c", limit, forward=True),)
            else:
                label = "vr" if kind == "resistor" else "vc"
                first, second = TERMINALS[kind][:2]
                rules = (Rule(label, first, second, values["abs_v"], absolute=True),)
            models[name] = Model(name, kind, rules, family, polarity)
    return models


def forward_groups(limits):
    """The groups of models with a forward limit, in the order of the limit table."""
    groups = []
    for model in limits.values():
        if any(rule.forward for rule in model.rules) and model.group not in groups:
            groups.append(model.group)
    return groups


# netlists and deck

@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    model: str | None
    where: str
    bench: bool


@dataclass
class Cell:
    name: str
    ports: tuple
    where: str
    elements: list = field(default_factory=list)


@dataclass
class Design:
    cells: dict = field(default_factory=dict)
    definitions: list = field(default_factory=list)
    top: list = field(default_factory=list)
    models: set = field(default_factory=set)
    globals: set = field(default_factory=set)


@dataclass
class Deck:
    title: str
    body: list
    states: list


@dataclass
class Device:
    name: str
    model: str
    nets: dict
    where: str


def statements(path, numbered):
    """(line number, text) of each statement, with comments dropped and + lines joined."""
    found = []
    for number, line in numbered:
        if line.lstrip().startswith("*"):
            continue
        text = COMMENT.split(line, maxsplit=1)[0].strip()
        if not text:
            continue
        if text.startswith("+"):
            if not found:
                raise DesignError(f"{path}:{number}: a continuation line with no statement before it")
            found[-1][1] += " " + text[1:]
        else:
            found.append([number, text])
    return found


def words(text):
    text = re.sub(r"\{[^{}]*\}|'[^']*'", lambda found: re.sub(r"\s+", "", found.group(0)), text)
    return re.sub(r"\s*=\s*", "=", text).lower().split()


def unparsed(where, text, reason):
    return DesignError(f"{where}: cannot parse {text!r} ({reason})")


def element(text, where, bench):
    name, *rest = words(text)
    letter = name[0]
    if bench and letter not in "xmdrc":
        return Element(name, (), None, where, bench)
    positional, parameters = [], False
    for word in rest:
        if word == "params:":
            continue
        if "=" in word:
            if word.startswith("=") or word.endswith("="):
                raise unparsed(where, text, f"parameter {word}")
            parameters = True
        elif parameters:
            raise unparsed(where, text, f"{word} after the parameters")
        else:
            positional.append(word)
    if letter not in "xmdrc":
        return Element(name, tuple(positional), None, where, bench)

    if letter in "xm":
        nodes, model, values = positional[:-1], positional[-1:], []
    elif letter == "d":
        nodes, model, values = positional[:2], positional[2:3], positional[3:]
    else:
        nodes, tail = positional[:2], positional[2:]
        model = [word for word in tail if not VALUE.fullmatch(word)]
        values = [word for word in tail if VALUE.fullmatch(word)]
        if len(tail) > 2 or len(model) > 1:
            raise unparsed(where, text, "more than a value and a model after the nodes")
    if len(nodes) < (1 if letter == "x" else 2) or (letter in "xmd" and not model):
        raise unparsed(where, text, "too few nodes")
    if (model and VALUE.fullmatch(model[0])) or not all(VALUE.fullmatch(word) for word in values):
        raise unparsed(where, text, "a value where a model name belongs")
    return Element(name, tuple(nodes), model[0] if model else None, where, bench)


def include_path(text, where):
    parts = text.split(None, 1)
    if len(parts) < 2:
        raise unparsed(where, text, "no file")
    return parts[1].strip().strip("'\"")


def read_statements(design, path, found, bench, reading):
    cell = None
    for index, (number, text) in enumerate(found):
        where = f"{path}:{number}"
        if not text.startswith("."):
            parsed = element(text, where, bench)
            if cell is not None:
                cell.elements.append(parsed)
            elif bench:
                design.top.append(parsed)
            else:
                raise DesignError(f"{where}: {parsed.name} stands outside a .subckt, "
                                  "and a netlist may hold cell definitions only")
            continue

        card, *rest = words(text)
        if card == ".subckt":
            if cell is not None:
                raise DesignError(f"{where}: a .subckt inside .subckt {cell.name} is not read")
            if not rest:
                raise unparsed(where, text, "no cell name")
            ports = []
            for word in rest[1:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            cell = Cell(rest[0], tuple(ports), where)
        elif card == ".ends":
            if cell is None or (rest and rest[0] != cell.name):
                raise unparsed(where, text, "no .subckt of that name is open")
            design.definitions.append(cell)
            design.cells.setdefault(cell.name, cell)
            cell = None
        elif card in (".include", ".inc"):
            if bench:
                raise DesignError(f"{where}: the deck includes a file, which the checker would not read, "
                                  "so the cells belong in the NETLISTs and the models in the header")
            if cell is not None:
                raise DesignError(f"{where}: an .include inside .subckt {cell.name} is not read")
            read_netlist(design, Path(path).parent / include_path(text, where), reading)
        elif card == ".lib":
            raise DesignError(f"{where}: a .lib card is not read, so the models belong in the header")
        elif card == ".global":
            design.globals.update(rest)
        elif card == ".model":
            if rest:
                design.models.add(rest[0])
        elif card == ".end":
            if not bench and index + 1 < len(found):
                raise DesignError(f"{where}: statements follow .end and would not be read")
            break
        elif not bench and card not in NETLIST_CARDS:
            raise unparsed(where, text, f"the card {card} is not read in a netlist")
    if cell is not None:
        raise DesignError(f"{cell.where}: .subckt {cell.name} has no .ends")


def read_netlist(design, path, reading=()):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"netlist not found: {path}")
    if path.resolve() in reading:
        raise DesignError(f"{path} includes itself")
    lines = path.read_text(errors="replace").splitlines()
    found = statements(path, enumerate(lines, 1))
    read_statements(design, path, found, False, (*reading, path.resolve()))


def read_deck(design, path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"deck not found: {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].strip():
        raise DesignError(f"{path}: a deck begins with its title line")
    body, netlist, states, control = [], [], [], None
    for number, line in enumerate(lines[1:], 2):
        card = line.strip().lower().split()[:1]
        if control is None and card == [".end"]:
            break
        body.append(line)
        if card == [".control"]:
            control = number
        elif card == [".endc"]:
            control = None
        elif control is not None:
            found = STATE.match(line)
            if found and found.group(1) in states:
                raise DesignError(f"{path}:{number}: state {found.group(1)} is written twice")
            if found:
                states.append(found.group(1))
        else:
            netlist.append((number, line))
    if control is not None:
        raise DesignError(f"{path}:{control}: .control has no .endc")
    if not states:
        raise DesignError(f"{path}: the control section writes no state_NAME.raw")
    read_statements(design, path, statements(path, netlist), True, ())
    return Deck(lines[0], body, states)


def read(netlists, deck_path):
    """The deck and the netlists in ngspice's order, in which a cell's first definition wins."""
    design = Design()
    deck = read_deck(design, deck_path)
    for path in netlists:
        read_netlist(design, path)
    return deck, design


def classify(item, design, limits):
    """'device', 'instance', 'r' or 'c' (passed over), or 'bench'."""
    letter, model = item.name[0], item.model
    if model in limits:
        kind = limits[model].kind
        if letter != "x" and LETTERS.get(letter) != kind:
            raise DesignError(f"{item.where}: {item.name} (element type {letter.upper()}) "
                              f"uses the {kind} model {model}")
        count = len(TERMINALS[kind]) if letter == "x" else 4 if kind == "mos" else 2
        if len(item.nodes) != count:
            raise DesignError(f"{item.where}: {item.name} has {len(item.nodes)} nodes, where {model} has {count}")
        return "device"
    if letter == "x":
        cell = design.cells.get(model)
        if cell is None:
            raise DesignError(f"{item.where}: {item.name} calls {model}, which is neither a cell of the "
                              "netlists nor a kit model of the limit table")
        if len(item.nodes) != len(cell.ports):
            raise DesignError(f"{item.where}: {item.name} has {len(item.nodes)} nodes, where {model} has "
                              f"{len(cell.ports)} ports")
        return "instance"
    if item.bench and (letter not in "xmdrc" or model is None or model in design.models):
        return "bench"
    if letter in "rc" and model is None:
        return letter
    if model is None:
        raise DesignError(f"{item.where}: {item.name} (element type {letter.upper()}) has no kit model")
    raise DesignError(f"{item.where}: {item.name} uses {model}, which is not a kit model of the limit table")


def flatten(design, limits):
    """Every kit device that the deck reaches, named and connected as ngspice flattens it, and the
    count of model-less R and C elements of the netlists passed over on the way."""
    for cell in design.definitions:
        for item in cell.elements:
            classify(item, design, limits)
    devices, passed = [], Counter()

    def net(node, prefix, ports):
        if node in GROUND:
            return "0"
        if not prefix or node in design.globals:
            return node
        return ports.get(node, f"{prefix}.{node}")

    def walk(items, prefix, ports, stack):
        for item in items:
            role = classify(item, design, limits)
            name = f"{prefix}.{item.name}" if prefix else item.name
            nets = [net(node, prefix, ports) for node in item.nodes]
            if role == "device":
                terminals = TERMINALS[limits[item.model].kind]
                devices.append(Device(name, item.model, dict(zip(terminals, nets)), item.where))
            elif role == "instance":
                cell = design.cells[item.model]
                if cell.name in stack:
                    raise DesignError(f"{item.where}: {cell.name} calls itself")
                walk(cell.elements, name, dict(zip(cell.ports, nets)), (*stack, cell.name))
            elif role in ("r", "c"):
                passed[role] += 1

    walk(design.top, "", {}, ())
    return devices, passed


def reach(netlists, deck_path, limits):
    _, design = read(netlists, deck_path)
    return flatten(design, limits)


# judgement

@dataclass(frozen=True)
class Finding:
    state: str
    device: str
    pair: str
    value: float
    limit: float
    at: str
    time: float | None

    @property
    def margin(self):
        gap = self.limit - self.value
        return 0.0 if abs(gap) <= VNTOL else gap

    def __str__(self):
        return f"{self.state} {self.device} {self.pair} {self.value:.4f} V at {self.at}, limit {self.limit:g} V"


def node_table(vectors, state):
    """Node voltages by lower-case net name, each over the points of the state. A single value
    stands for every point."""
    table = {}
    for name, values in vectors.items():
        found = VOLTAGE.fullmatch(name.lower())
        table[found.group(1) if found else name.lower()] = np.atleast_1d(np.asarray(values, dtype=float))
    lengths = {len(values) for values in table.values()} - {1}
    if len(lengths) > 1:
        raise DesignError(f"state {state}: vectors of different lengths")
    length = lengths.pop() if lengths else 1 if table else 0
    if not length:
        raise DesignError(f"state {state}: no points")
    return {name: np.broadcast_to(values, (length,)) for name, values in table.items()}, length


def pair_values(device, limits, table, state="op"):
    """Each rule of a device with its values over the points, on the judged sign."""
    def voltage(terminal):
        net = device.nets[terminal]
        if net == "0":
            return 0.0
        values = table.get(net)
        if values is None:
            raise DesignError(f"state {state}: no voltage of node {net} ({device.name} {terminal})")
        if not np.all(np.isfinite(values)):
            raise DesignError(f"state {state}: node {net} is not a number at every point")
        return values

    found = []
    for rule in limits[device.model].rules:
        values = np.atleast_1d(voltage(rule.high) - voltage(rule.low))
        found.append((rule, np.abs(values) if rule.absolute else values))
    return found


def worst_points(devices, limits, vectors, state="op"):
    """(device, rule, finding) of each rule of each device, at the rule's worst point of one state."""
    table, length = node_table(vectors, state)
    times = table.get("time")
    found = []
    for device in devices:
        for rule, values in pair_values(device, limits, table, state):
            values = np.broadcast_to(values, (length,))
            point = int(np.argmax(values))
            if times is not None:
                at, time = f"{times[point]:.4g} s", float(times[point])
            else:
                at, time = "op" if length == 1 else f"point {point}", None
            finding = Finding(state, device.name, rule.pair, float(values[point]), rule.limit, at, time)
            found.append((device, rule, finding))
    return found


def screen(points):
    """The violations among the worst points, and the pair nearest its limit among those whose
    terminals sit on two different nets (None if there is none). Forward limits are pass or fail
    and stay out of the margin, because a body tied to its source sits exactly on the thick
    class's forward limit of 0 V."""
    violations, nearest = [], None
    for device, rule, finding in points:
        if finding.value > rule.limit + VNTOL:
            violations.append(finding)
        if rule.forward or device.nets[rule.high] == device.nets[rule.low]:
            continue
        if nearest is None or finding.margin < nearest.margin:
            nearest = finding
    return violations, nearest


def judge(devices, limits, vectors, state="op"):
    """The violations of one state, each pair at its worst point, and the nearest pair."""
    return screen(worst_points(devices, limits, vectors, state))


def largest_forward(points, limits, largest):
    """Raise each group's entry in largest to the highest forward value among the points."""
    for device, rule, finding in points:
        if not rule.forward:
            continue
        group = limits[device.model].group
        if largest.get(group) is None or finding.value > largest[group].value:
            largest[group] = finding


@dataclass
class Report:
    violations: list
    nearest: Finding
    devices: int
    states: int
    passed_over: Counter
    forward: dict = field(default_factory=dict)

    def forward_lines(self):
        """A line and a figure for each group's largest forward bias, or a line for an empty group."""
        shown, figures = [], []
        for group, finding in self.forward.items():
            if finding is None:
                shown.append(f"largest forward bias, {group}: no device in the netlist")
                continue
            shown.append(f"largest forward bias, {group}: {finding.value:.4f} V at {finding.state} "
                         f"{finding.device} {finding.pair} {finding.at}, limit {finding.limit:g} V")
            figures.append(f"forward_{group.replace(' ', '_')}_mv = {finding.value * 1e3:.3f}")
        return shown + figures

    def lines(self):
        shown = [f"violation {finding}" for finding in self.violations[:LISTED]]
        if len(self.violations) > LISTED:
            shown.append(f"{len(self.violations) - LISTED} more violations are not listed")
        # breakdown: the gate, drain-source and reverse limits, without the forward ones
        breakdown = sum("forward" not in finding.pair for finding in self.violations)
        steady = sum(finding.time is None for finding in self.violations)
        return shown + [f"smallest margin: {self.nearest}",
                        f"violations = {len(self.violations)}",
                        f"breakdown_violations = {breakdown}",
                        f"operating_point_violations = {steady}",
                        f"margin_mv = {self.nearest.margin * 1e3:.3f}",
                        *self.forward_lines(),
                        f"devices = {self.devices}",
                        f"states = {self.states}",
                        f"passed_over_r = {self.passed_over['r']}",
                        f"passed_over_c = {self.passed_over['c']}"]


def assess(devices, limits, states, passed=None):
    """A report over several states, given as {state: vectors}, worst violation first."""
    violations, nearest = [], None
    largest = dict.fromkeys(forward_groups(limits))
    for state, vectors in states.items():
        points = worst_points(devices, limits, vectors, state)
        found, candidate = screen(points)
        largest_forward(points, limits, largest)
        violations += found
        if candidate is not None and (nearest is None or candidate.margin < nearest.margin):
            nearest = candidate
    if nearest is None:
        raise DesignError("no terminal pair of any device sits on two different nets, so there is no margin")
    violations.sort(key=lambda finding: finding.margin)
    return Report(violations, nearest, len(devices), len(states), passed or Counter(), largest)


# run

def run_deck(deck, header, netlists):
    return "\n".join([deck.title, *deck.body, f".include {Path(header).resolve()}",
                      *(f".include {Path(path).resolve()}" for path in netlists), ".end", ""])


def corner_header(corner):
    settings = [("vdd", corner.vdd), *corner.params]
    return header(corner) + "".join(f".param {name}={value}\n" for name, value in settings)


def read_states(run_dir, states):
    return {state: read_raw(Path(run_dir) / f"state_{state}.raw") for state in states}


# guard of one run, by its count of states
SECONDS_STATE = 60


def check(netlists, deck_path, header, run_dir, limits_path=LIMITS):
    """Run the deck on the netlists and hold every kit device in every state against the table."""
    limits = load_limits(limits_path)
    deck, design = read(netlists, deck_path)
    devices, passed = flatten(design, limits)
    if not Path(header).is_file():
        raise DesignError(f"header not found: {header}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    # a raw file left by an earlier run would stand in for a state that this run failed to write
    for stale in run_dir.glob("state_*.raw"):
        stale.unlink()
    ngspice.run(run_deck(deck, header, netlists), run_dir, timeout=SECONDS_STATE * len(deck.states))
    return assess(devices, limits, read_states(run_dir, deck.states), passed)


def main(args):
    tag = args.corner or Path(args.header).stem
    run_dir = Path(args.dir) if args.dir else Path("build/runs/stress") / f"{Path(args.deck).stem}-{tag}"
    if args.corner:
        corners = {corner.name: corner for corner in load_corners(CORNERS)}
        if args.corner not in corners:
            raise DesignError(f"no corner {args.corner} in {CORNERS}")
        run_dir.mkdir(parents=True, exist_ok=True)
        header = run_dir / "header.spice"
        header.write_text(corner_header(corners[args.corner]))
    else:
        header = Path(args.header)
    report = check(args.netlist, args.deck, header, run_dir, args.limits or LIMITS)
    print("\n".join(report.lines()))
    return 0
