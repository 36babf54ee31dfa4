import math

import numpy as np

from ..design import DesignError
from . import core
from .core import (Device, Group, choice, comp_cell, extreme, input_noise, lengths, loop_figures, passives,
                   quantize, root, rz_length, table_for)

# group: cell, name in the cell's template, label
LAYOUT = {
    "reference": ("opamp18", "reference", "MB0"), "tail": ("opamp18", "tail", "M0"),
    "pair": ("opamp18", "pair", "M1/M2"), "mirror": ("opamp18", "mirror", "M3/M4"),
    "driver": ("opamp18", "driver", "M5"), "sink": ("opamp18", "sink", "M6"),
}

# groups whose lengths the gain steps through, in this order
GAIN_ORDER = ("pair", "mirror", "driver", "reference")

class Budget:
    def __init__(self, design):
        budget = design["budget"]
        self.ref = budget["ibias_ua"] * 1e-6
        self.tail = budget["tail_ua"] * 1e-6
        self.half = self.tail / 2
        self.second = budget["second_ua"] * 1e-6
        for name, value in (("tail", self.tail), ("second stage", self.second)):
            ratio = value / self.ref
            if abs(ratio - round(ratio)) > 1e-6 or round(ratio) < 1:
                raise DesignError(f"the {name} current is no whole multiple of IBIAS")


def group(name, entry, width, length, units=1):
    cell, _, label = LAYOUT[name]
    w, fingers = quantize(width, entry["w_max"], units)
    return Group(name, cell, label, entry["model"], w, length, fingers, units)


def copy(name, unit, units):
    cell, _, label = LAYOUT[name]
    return Group(name, cell, label, unit.model, unit.w, unit.l, unit.fingers, units)


def cells(groups, design):
    """The sizes as the template reads them."""
    found = {"opamp18": {LAYOUT[name][1]: g.entry() for name, g in groups.items()}}
    found["comp"] = comp_cell(design)
    return found


class Circuit(core.Circuit):
    """opamp18 at one corner as a unity-gain follower (OUT on INN), from the tables. The pair
    sits in its own p-well with the body on the tail, so no device has a source-body voltage."""
    Budget = Budget

    def solve(self, vdd, vinp):
        d = self.device
        self.vdd = vdd
        vbn = d["reference"].diode(self.budget.ref)
        top = d["mirror"].table.vds_max
        out, tail = vinp, max(vinp - 0.6, 0.05)
        for _ in range(100):
            second = d["sink"].current(vbn, out)
            out1 = vdd - d["driver"].vgs(second, vdd - out)

            # the mirror gate splits the tail between M3 and M4, and M1 and M2 carry the halves
            total = d["tail"].current(vbn, tail)

            def share(gate):
                return d["mirror"].current(vdd - gate, vdd - gate) + d["mirror"].current(vdd - gate, vdd - out1) - total
            mir = root(share, vdd - min(top, vdd) + 1e-3, vdd - 0.05, "the mirror gate")
            diode = d["mirror"].current(vdd - mir, vdd - mir)
            load = total - diode
            tail_new = vinp - d["pair"].vgs(load, max(out1 - tail, 0.01))
            out_new = tail_new + d["pair"].vgs(diode, max(mir - tail_new, 0.01))

            change = max(abs(out_new - out), abs(tail_new - tail))
            out, tail = out_new, max(tail_new, 0.0)
            if change < 1e-7:
                break
        else:
            raise DesignError(f"the follower did not settle at {self.corner.name}, vcm = {vinp} V")
        self.nodes = {"IBIAS": vbn, "TAIL": tail, "MIR": mir, "OUT1": out1, "OUT": out, "INP": vinp}
        self.currents = {"tail": load + diode, "second": second}
        return self.points()

    def points(self):
        """Every group's figures from its (vgs, vds) magnitudes. The pair and mirror are taken on
        the M1 and M3 side, and M2 and M4 are kept apart because they set the gain."""
        n, vdd = self.nodes, self.vdd
        bias = {
            "reference": ("reference", n["IBIAS"], n["IBIAS"]),
            "tail": ("tail", n["IBIAS"], n["TAIL"]),
            "pair": ("pair", n["OUT"] - n["TAIL"], n["MIR"] - n["TAIL"]),
            "mirror": ("mirror", vdd - n["MIR"], vdd - n["MIR"]),
            "driver": ("driver", vdd - n["OUT1"], vdd - n["OUT"]),
            "sink": ("sink", n["IBIAS"], n["OUT"]),
            "M2": ("pair", n["INP"] - n["TAIL"], n["OUT1"] - n["TAIL"]),
            "M4": ("mirror", vdd - n["MIR"], vdd - n["OUT1"]),
        }
        found = {name: self.device[device].point(vgs, vds) for name, (device, vgs, vds) in bias.items()}
        self.output_side = {name: found.pop(name) for name in ("M2", "M4")}
        self.point = found
        return found

    def capacitances(self):
        p, m2, m4 = self.point, self.output_side["M2"], self.output_side["M4"]
        cc, rz = passives(self.design, self.corner)
        wiring = self.design["load"]["wiring_ff"] * 1e-15
        c1 = p["driver"]["cgg"] + m2["cgd"] + m4["cgd"] + wiring
        cl = self.design["load"]["cl_pf"] * 1e-12 + p["driver"]["cgd"] + p["sink"]["cgd"] + wiring
        cmir = 2 * p["mirror"]["cgg"] + p["pair"]["cgd"] + wiring
        return cc, rz, c1, cl, cmir

    def first_stage(self):
        m2, m4 = self.output_side["M2"], self.output_side["M4"]
        return m2["gm"], m2["gds"] + m4["gds"]

    def loop(self):
        p = self.point
        cc, rz, c1, cl, cmir = self.capacitances()
        gm1, go1 = self.first_stage()
        return loop_figures(gm1=gm1, go1=go1, gm2=p["driver"]["gm"], go2=p["driver"]["gds"] + p["sink"]["gds"],
                            c1=c1, cl=cl, cc=cc, rz=rz, mirror_pole=p["mirror"]["gm"] / cmir,
                            feedforward=p["pair"]["cdg"])

    def swing(self, load_kohm):
        """Output span over which the open-loop gain, loaded by the swing bench's feedback resistor,
        stays at or above the gain target."""
        gm1, go1 = self.first_stage()
        target = 10 ** (self.design["targets"]["dc_gain_db"] / 20) * go1 / gm1
        vbn, inside = self.nodes["IBIAS"], []
        for out in np.arange(0.05, self.vdd - 0.049, 0.01):
            try:
                current = self.device["sink"].current(vbn, out)
                driver = self.device["driver"].point(self.device["driver"].vgs(current, self.vdd - out), self.vdd - out)
                sink = self.device["sink"].point(vbn, out)
            except DesignError:
                continue
            if driver["gm"] / (driver["gds"] + sink["gds"] + 1 / (load_kohm * 1e3)) >= target:
                inside.append(out)
        return float(max(inside) - min(inside)) if inside else 0.0

    def supply(self):
        return (self.budget.ref + self.currents["tail"] + self.currents["second"]) * 1e6

    def noise(self, frequency):
        return input_noise(self.device["pair"].table, self.groups["pair"], self.device["mirror"].table,
                           self.groups["mirror"], self.point["pair"], self.point["mirror"], frequency) * 1e9

    def headrooms(self):
        rows = {LAYOUT[name][2]: point["headroom"] for name, point in self.point.items() if name != "reference"}
        rows.update({name: point["headroom"] for name, point in self.output_side.items()})
        return rows


def solved(groups, tables, corner, design, vcm):
    circuit = Circuit(groups, tables, corner, design)
    circuit.solve(corner.vdd, vcm)
    return circuit


def size(design, tables, corners):
    """Sizes in the order: the pair and CC from the unity-gain aim at the noise corner, M5 from
    the phase margin, lengths from the gain, and RZ from the second pole and the phase margin."""
    budget = Budget(design)
    targets = design["targets"]
    by_name = {corner.name: corner for corner in corners}
    design_corner = by_name[design["design_corner"]]
    needed = targets["dc_gain_db"] + targets.get("gain_margin_db", 0.0)
    notes = []

    # lengths from the gain, one group a step, first-stage devices first
    choices = {name: lengths(choice(design, name)) for name in GAIN_ORDER}
    steps = [{name: values[0] for name, values in choices.items()}]
    for rank in range(1, max(len(values) for values in choices.values())):
        for name in GAIN_ORDER:
            if rank < len(choices[name]):
                steps.append(dict(steps[-1], **{name: choices[name][rank]}))
    for pick in steps:
        groups = size_widths(design, tables, corners, design_corner, budget, pick)
        gains = {f"{corner.name} at {vcm:g} V": solved(groups, tables, corner, design, vcm).loop()["dc_gain_db"]
                 for corner in corners for vcm in [corner.vdd / 2] + list(design["supply"]["vcm"])}
        where, lowest = extreme(gains)
        if lowest >= needed:
            break
    else:
        notes.append(f"gain: the longest lengths give {lowest:.1f} dB at {where}, short of {needed:g} dB with margin")

    # CC again from the pair as solved at the noise corner, with its tail as M0 delivers it
    noise_corner = by_name[design["noise_corner"]]
    set_cc(design, solved(groups, tables, noise_corner, design, noise_corner.vdd / 2).first_stage()[0])

    # RZ puts the zero on the second pole at the design corner, then grows until the phase
    # margin holds at every corner, its zero offsetting the pair's own
    circuits = {corner.name: solved(groups, tables, corner, design, corner.vdd / 2) for corner in corners}
    circuit = circuits[design_corner.name]
    cc, _, c1, cl, _ = circuit.capacitances()
    kit = design["passives"]
    value = (1 + (cl + c1) / cc) / circuit.point["driver"]["gm"]
    design["comp_sizes"]["rz_l"] = rz_length(value, design["comp"]["resistor_w"], kit["poly_ohm_sq"],
                                             kit["poly_head_ohm_um"])
    for _ in range(20):
        loops = {name: each.loop() for name, each in circuits.items()}
        if min(figures["pm_deg"] for figures in loops.values()) >= targets["phase_margin_deg"]:
            break
        design["comp_sizes"]["rz_l"] = round(design["comp_sizes"]["rz_l"] * 1.1, 2)

    # targets that the topology misses are noted, not failed
    for name, figures in loops.items():
        if figures["ugf_mhz"] < targets["ugf_mhz"] or figures["pm_deg"] < targets["phase_margin_deg"]:
            notes.append(f"loop: {figures['ugf_mhz']:.1f} MHz and {figures['pm_deg']:.0f} deg at {name}, "
                         f"against {targets['ugf_mhz']:g} MHz and {targets['phase_margin_deg']:g} deg")
    noisy = circuits[noise_corner.name]
    for frequency, key, label in ((1e3, "noise_1khz_nv", "1 kHz"), (1e6, "noise_1mhz_nv", "1 MHz")):
        if noisy.noise(frequency) > targets[key]:
            notes.append(f"noise: {noisy.noise(frequency):.1f} nV/rtHz at {label} at {noise_corner.name}, "
                         f"against {targets[key]:g}")
    swing = circuit.swing(targets.get("swing_load_kohm", 100.0))
    if swing < targets["swing_vpp"]:
        notes.append(f"swing: {swing:.2f} Vpp at {design_corner.name} on a {design_corner.vdd:g} V supply, "
                     f"against {targets['swing_vpp']:g} Vpp")
    return groups, notes


def set_cc(design, gm1):
    """A square CC that puts gm1 at the unity-gain aim with the capacitance at its high corner."""
    kit = design["passives"]
    cc = gm1 / (2 * math.pi * design["targets"]["ugf_design_mhz"] * 1e6)
    side = round(math.sqrt(cc / (kit["mim_high_ff_um2"] * 1e-15)) - kit["mim_high_edge_um"], 2)
    design["comp_sizes"] = {"cc_w": side, "cc_l": side, "rz_w": design["comp"]["resistor_w"], "rz_l": 1.0}


def size_widths(design, tables, corners, design_corner, budget, pick):
    """Widths from gm/ID at one set of lengths."""
    targets = design["targets"]
    noise_corner = design["noise_corner"]
    groups = {}

    # pair at its gm/ID on half the tail at the noise corner, and CC that puts its gm at the aim
    entry = choice(design, "pair")
    table = tables(entry["model"], noise_corner)
    groups["pair"] = group("pair", entry, table.width_for(budget.half, entry["gm_id"], 0.5, 0.0, pick["pair"]),
                           pick["pair"], entry.get("units", 1))
    pair = Device(groups["pair"], table_for(tables, groups["pair"], noise_corner))
    set_cc(design, pair.point(pair.vgs(budget.half, 0.5), 0.5)["gm"])

    # mirror and the IBIAS unit, which M0 and M6 repeat
    for name, current, vds in (("mirror", budget.half, 1.1), ("reference", budget.ref, 0.7)):
        entry = choice(design, name)
        table = tables(entry["model"], design_corner.name)
        groups[name] = group(name, entry, table.width_for(current, entry["gm_id"], vds, 0.0, pick[name]), pick[name])
    groups["tail"] = copy("tail", groups["reference"], round(budget.tail / budget.ref))
    groups["sink"] = copy("sink", groups["reference"], round(budget.second / budget.ref))

    # M5 at its gm/ID, or wider where the second pole must sit further out for the phase margin
    entry = choice(design, "driver")
    ratio = math.tan(math.radians(targets["phase_margin_deg"]))
    cl = design["load"]["cl_pf"] * 1e-12 + 2 * design["load"]["wiring_ff"] * 1e-15
    gm_id = entry["gm_id"]
    for corner in corners:
        pair = Device(groups["pair"], table_for(tables, groups["pair"], corner.name))
        gm1 = pair.point(pair.vgs(budget.half, 0.5), 0.5)["gm"]
        gm_id = max(gm_id, ratio * gm1 * cl / passives(design, corner)[0] / budget.second)
    table = tables(entry["model"], design_corner.name)
    width = table.width_for(budget.second, gm_id, design_corner.vdd / 2, 0.0, pick["driver"])
    groups["driver"] = group("driver", entry, width, pick["driver"])
    return groups


def predict(groups, tables, corners, checks, design):
    return core.predict(lambda corner, vcm: solved(groups, tables, corner, design, vcm), corners, checks, design)
