import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from ..design import DesignError
from .tables import BOLTZMANN


@dataclass
class Group:
    """Devices of one size: `units` copies of `fingers` fingers of width w, each an nf=1 instance."""
    name: str
    cell: str
    label: str
    model: str
    w: float
    l: float
    fingers: int = 1
    units: int = 1
    dummy_fingers: int = 0
    extra: dict = field(default_factory=dict)

    @property
    def width(self):
        return self.w * self.fingers * self.units

    def entry(self):
        entry = {"label": self.label, "model": self.model, "w": self.w, "l": self.l,
                 "fingers": self.fingers, "units": self.units}
        if self.dummy_fingers:
            entry["dummy_fingers"] = self.dummy_fingers
        entry.update(self.extra)
        return entry


def choice(design, name):
    try:
        return design["device"][name]
    except KeyError as error:
        raise DesignError(f"the design has no [device.{name}]") from error


def lengths(entry):
    values = entry["l"] if isinstance(entry["l"], list) else [entry["l"]]
    return [float(value) for value in values]


# high-resistance poly at its resistance corners (ohm/sq), from the kit's res_high and res_low parameters
SHEET = {"high": 370.0, "low": 277.0}

# poly over field oxide (F/um^2), the kit's cap_p2ps, which its resistor cards put half at each end
POLY_SUBSTRATE = 1.06e-16


def resistance(width, length, sheet, head):
    """res_high_po as the kit's card builds it: one head and the body with its length offset."""
    return head / (width + 0.1558) + sheet * (length + 0.247) / width


# res_xhigh_po as the kit's card builds it: sheet (ohm/sq) at each resistance corner and the
# narrow-width cut. The card's body resistor takes its value from an expression, and ngspice 45
# applies the model's temperature coefficients to no such resistor, so none is applied here.
XHIGH_SHEET = {"typ": 2000.0, "high": 2300.0, "low": 1700.0}


def xhigh_resistance(width, length, corner):
    effective = width - 0.056 - 0.0672 * max(0.69 - width, 0.0)
    return XHIGH_SHEET[corner.res] * (length - 0.0592) / effective + 2 * 188.2 / (effective + 1.41)


def rz_length(value, width, sheet, head):
    return max(round((value - head / (width + 0.1558)) / sheet * width - 0.247, 2), 0.5)


def passives(design, corner):
    """CC and RZ at a corner. The low corner lies as far below nominal as the high one lies above."""
    kit, sizes = design["passives"], design["comp_sizes"]
    density, edge = kit["mim_ff_um2"], kit["mim_edge_um"]
    if corner.cap == "high":
        density, edge = kit["mim_high_ff_um2"], kit["mim_high_edge_um"]
    elif corner.cap == "low":
        density, edge = 2 * density - kit["mim_high_ff_um2"], 2 * edge - kit["mim_high_edge_um"]
    cc = density * 1e-15 * (sizes["cc_w"] + edge) * (sizes["cc_l"] + edge)
    sheet = SHEET.get(corner.res, kit["poly_ohm_sq"])
    return cc, resistance(sizes["rz_w"], sizes["rz_l"], sheet, kit["poly_head_ohm_um"])


def comp_cell(design):
    comp, sizes = design["comp"], design["comp_sizes"]
    return {"capacitor": {"label": "CC", "model": comp["capacitor"], "w": sizes["cc_w"], "l": sizes["cc_l"]},
            "resistor": {"label": "RZ", "model": comp["resistor"], "w": sizes["rz_w"], "l": sizes["rz_l"]}}


class Circuit:
    """A topology's groups at one corner, each looked up in its table. A topology sets its Budget."""
    Budget = None

    def __init__(self, groups, tables, corner, design):
        self.groups = groups
        self.corner = corner
        self.design = design
        self.budget = self.Budget(design)
        self.tables = tables
        self.device = {name: Device(g, table_for(tables, g, corner.name)) for name, g in groups.items()}


# fingers narrower than this are looked up in the narrow tables
NARROW = 2.0


def table_for(tables, group, corner):
    return tables(group.model, corner, narrow=group.w < NARROW)


def quantize(width, w_max, units=1, even=False, multiple=1, finger=5.0, fingers_max=None):
    """Finger count for a total width split into units, every finger at the tables' own width.
    Fingers of another width are avoided because the kit's devices change their current and,
    for the thick nfet, their gds per um with finger width (a 4 um finger has 25 % more gds per
    um than a 5 um one)."""
    if not width > 0:
        raise DesignError(f"width {width} is not positive")
    if finger > w_max:
        raise DesignError(f"a finger of {finger} um is wider than the {w_max} um allowed")
    step = 2 if even else 1
    step = step * multiple // math.gcd(step, multiple)
    fingers = max(step, round(width / units / finger / step) * step)
    if fingers_max:
        fingers = min(fingers, fingers_max)
    return finger, fingers


def extreme(values, least=True):
    """The least (or greatest) entry of a {name: value} table, as (name, value)."""
    if not values:
        raise DesignError("nothing to pick from")
    if any(value != value for value in values.values()):
        raise DesignError("a value to pick from is not a number")
    pick = min if least else max
    name = pick(values, key=values.get)
    return name, values[name]


def root(function, low, high, what):
    try:
        return brentq(function, low, high, xtol=1e-6)
    except ValueError as error:
        raise DesignError(f"no solution for {what} between {low:.3f} V and {high:.3f} V") from error


class Device:
    """A group at one corner, looked up in its table."""

    def __init__(self, group, table, instances=1):
        self.group = group
        self.table = table
        self.instances = instances

    @property
    def width(self):
        return self.group.width

    def current(self, vgs, vds, vsb=0.0):
        return self.table.current(vgs, vds, vsb, self.group.l, self.width)

    def vgs(self, current, vds, vsb=0.0):
        return self.table.vgs(current, vds, vsb, self.group.l, self.width)

    def isub(self, vgs, vds, vsb=0.0):
        """Impact-ionization current, which leaves by the drain beside the channel current and
        grows steeply with Vds (some 5 % of the channel current in a thick device at 125 C)."""
        column = self.table.column("ISUB", self.group.l, vds, vsb)
        return float(np.interp(vgs, self.table.vgs_grid, column)) * self.width / self.table.width

    def delivered(self, vgs, vds, vsb=0.0):
        """Current at the drain terminal: the channel's and the impact-ionization current."""
        return self.current(vgs, vds, vsb) + self.isub(vgs, vds, vsb)

    def diode(self, current, vsb=0.0):
        top = self.table.vgs_grid[-1]
        return root(lambda v: self.current(v, v, vsb) - current, 0.05, min(top, self.table.vds_max),
                    f"the diode {self.group.label}")

    def point(self, vgs, vds, vsb=0.0):
        figures = self.table.point(vgs, vds, vsb, self.group.l, self.width)
        figures["headroom"] = vds - figures["vdsat"]
        return figures


def loop_response(gm1, go1, gm2, go2, c1, cl, cc, rz, mirror_pole, frequencies, feedforward=0.0,
                  cascode_pole=math.inf, input_pole=math.inf, bridge=0.0, load=None, sink=None):
    """Open-loop gain of a two-stage Miller amplifier with a nulling resistor, from the nodal
    equations of the two stage outputs and the node between RZ and CC, times the doublet of the
    mirror. The first stage's current carries the pair's drain-gate transcapacitance (feedforward,
    F), which gives a right-half-plane zero at gm1 / feedforward, and the pole of the node under
    its cascode and the pole of a series resistor at the input (rad/s). bridge is a capacitance
    from the first stage's output to OUT beside CC and RZ (the driver's Cgd), load a series
    resistor and capacitor from OUT to ground (ohm, F), and sink the output sink's gm and Cgd
    with the conductance and capacitance of its gate node (S, F, S, F). The sink's gate is a
    diode node, so its Cgd carries OUT's signal onto the gate and the sink returns it multiplied
    by its mirror ratio."""
    gains = []
    for frequency in frequencies:
        s = 2j * math.pi * frequency
        yc = 1 / (rz + 1 / (s * cc)) + s * bridge
        yl = 1 / (load[0] + 1 / (s * load[1])) if load else 0.0
        drive = (gm1 - s * feedforward) / (1 + s / cascode_pole) / (1 + s / input_pole)
        if sink:
            gm, cgd, conductance, capacitance = sink
            matrix = np.array([[go1 + s * c1 + yc, -yc, 0.0],
                               [gm2 - yc, go2 + s * cl + yl + yc + s * cgd, gm - s * cgd],
                               [0.0, -s * cgd, conductance + s * (capacitance + cgd)]])
            first, second, _ = np.linalg.solve(matrix, np.array([drive, 0.0, 0.0]))
        else:
            matrix = np.array([[go1 + s * c1 + yc, -yc], [gm2 - yc, go2 + s * cl + yl + yc]])
            first, second = np.linalg.solve(matrix, np.array([drive, 0.0]))
        doublet = (1 + s / (2 * mirror_pole)) / (1 + s / mirror_pole)
        gains.append(second * doublet)
    return np.array(gains)


def loop_figures(**parts):
    frequencies = np.logspace(0, 10, 2001)
    gain = loop_response(frequencies=frequencies, **parts)
    magnitude = np.abs(gain)
    dc = 20 * math.log10(magnitude[0])
    below = np.nonzero(magnitude < 1)[0]
    if not len(below) or below[0] == 0:
        raise DesignError("the loop gain never crosses unity")
    index = below[0]
    fraction = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    ugf = math.exp(math.log(frequencies[index - 1]) + fraction * math.log(frequencies[index] / frequencies[index - 1]))
    phase = np.unwrap(np.angle(gain))
    crossing = np.interp(math.log(ugf), np.log(frequencies), phase) - phase[0]
    return {"dc_gain_db": dc, "ugf_mhz": ugf / 1e6, "pm_deg": 180 + math.degrees(crossing)}


def white_and_flicker(table, length, gm_id, frequency):
    """Input-referred noise of a table device at its nearest noise bias: flicker density at a
    frequency per um^2 of gate (V^2/Hz um^2) and white factor gamma."""
    data = table.lookup["NOISE"][[i for i, grid in enumerate(table.lengths) if math.isclose(grid, length)][0]]
    vgs, current, gm, low, middle, high = min(data, key=lambda row: abs(row[2] / row[1] - gm_id))
    density = {1e3: low, 1e6: middle}[frequency]
    flicker = max(density - high, 0.0) / gm ** 2 * table.width * length
    gamma = high / (4 * BOLTZMANN * table.kelvin * gm)
    return flicker, gamma


def gate_noise(table, group, point, frequency):
    """Gate-referred density (V^2/Hz) of one device of a group at its operating point."""
    flicker, gamma = white_and_flicker(table, group.l, point["gm"] / point["id"], frequency)
    return flicker / (group.width * group.l) + 4 * BOLTZMANN * table.kelvin * gamma / point["gm"]


def input_noise(table_pair, pair, table_load, load, point_pair, point_load, frequency):
    """Input-referred density (V/rtHz) of a pair with a mirror load: both halves of each."""
    total = 0.0
    for table, group, point, weight in ((table_pair, pair, point_pair, 1.0),
                                        (table_load, load, point_load, (point_load["gm"] / point_pair["gm"]) ** 2)):
        total += 2 * weight * gate_noise(table, group, point, frequency)
    return math.sqrt(total)


def two_pole(gm1, gm2, cc, c1, cl, rz, input_pole=math.inf):
    """Hand figures of a Miller amplifier with a nulling resistor: the integrator gm1/CC rolled off
    by the second pole gm2 CC / (C1 CL + CC (C1 + CL)), the zero 1 / (CC (RZ - 1/gm2)), the
    pole 1 / (RZ C1) and a pole at the input (rad/s). Returns the unity-gain frequency (Hz) and
    the phase margin (deg)."""
    integrator = gm1 / cc
    second = gm2 * cc / (c1 * cl + cc * (c1 + cl))
    unity = second * math.sqrt((math.sqrt(1 + 4 * (integrator / second) ** 2) - 1) / 2)
    lead = math.atan(unity * cc * (rz - 1 / gm2))
    margin = 90 - math.degrees(math.atan(unity / second) - lead + math.atan(unity * rz * c1)
                               + math.atan(unity / input_pole))
    return unity / (2 * math.pi), margin


def predict(solved, corners, checks, design):
    """Operating points and block figures at every corner, at vdd/2 and at the ends of the input
    common-mode range, and at the check points. solved(corner, vcm) returns a solved circuit."""
    result = {}
    for corner in corners:
        circuit = solved(corner, corner.vdd / 2)
        figures = circuit.loop()
        figures["swing_vpp"] = circuit.swing(design["targets"].get("swing_load_kohm", 100.0))
        figures["idd_ua"] = circuit.supply()
        figures["en_1khz_nv"] = circuit.noise(1e3)
        figures["en_1mhz_nv"] = circuit.noise(1e6)
        entry = {"vdd": corner.vdd, "vcm": corner.vdd / 2, "block": figures, "nodes": dict(circuit.nodes),
                 "currents_ua": {key: value * 1e6 for key, value in circuit.currents.items()},
                 "devices": dict(circuit.point), "headroom": circuit.headrooms(), "cm_range": {}}
        for vcm in design["supply"]["vcm"]:
            edge = solved(corner, vcm)
            entry["cm_range"][f"{vcm:g}"] = dict(edge.loop(), headroom=edge.headrooms())
        result[corner.name] = entry
    for check, vcm in checks:
        circuit = solved(check, vcm)
        result[check.name] = {"vdd": check.vdd, "vcm": vcm, "nodes": dict(circuit.nodes),
                              "headroom": circuit.headrooms(), "devices": dict(circuit.point)}
    return result
