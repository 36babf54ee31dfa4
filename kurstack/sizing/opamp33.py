import dataclasses
import math

import numpy as np

from ..design import DesignError
from ..mismatch import mismatch_constants, offset_sigma
from . import core, dac
from .core import (Device, Group, choice, comp_cell, extreme, input_noise, lengths, loop_figures, passives,
                   quantize, root, rz_length, table_for)

# group: cell, name in the cell's template, label
LAYOUT = {
    "pair": ("input", "pair", "M1/M2"), "cascode": ("input", "cascode", "M3/M4"),
    "mirror": ("load", "mirror", "M5/M6"), "load_cascode": ("load", "cascode", "M7/M8"),
    "clamp": ("load", "clamp", "MC5/MC6"),
    "reference": ("bias", "reference", "MB0"), "tail": ("bias", "tail", "M0"), "sink": ("bias", "sink", "MN0"),
    "tail_cascode": ("bias", "tail_cascode", "M0C"), "sink_cascode": ("bias", "sink_cascode", "MN0C"),
    "vbc1_cascode": ("bias", "vbc1_cascode", "MR0C"), "vbc1_triode": ("bias", "vbc1_triode", "MR0"),
    "vbc2_cascode": ("bias", "vbc2_cascode", "MR3"), "vbc2_triode": ("bias", "vbc2_triode", "MR1"),
    "pmos_diode": ("bias", "pmos_diode", "MPD"), "vbc1_source": ("bias", "vbc1_source", "MP1"),
    "vbc2_source": ("bias", "vbc2_source", "MP2"), "vbnh_source": ("bias", "vbnh_source", "MP3"),
    "vbnh_diode": ("bias", "vbnh_diode", "MBH"), "vbp_sink": ("bias", "vbp_sink", "MN4"),
    "vbpn_source": ("bias", "vbpn_source", "MP4"), "vbpn_diode": ("bias", "vbpn_diode", "MBP"),
    "vbp_cascode": ("bias", "vbp_cascode", "MR7"), "vbp_triode": ("bias", "vbp_triode", "MR5"),
    "driver": ("out", "driver", "M9"), "sink_out": ("out", "sink", "M10"),
}

# groups that conduct only in an overload; their current is leakage and is not sized
OFF = ("clamp",)

class Budget:
    def __init__(self, design):
        budget = design["budget"]
        self.ref = budget["ibias_ua"] * 1e-6
        self.stack = budget["stack_ua"] * 1e-6
        self.pair = budget["tail_ua"] * 1e-6
        self.half = self.pair / 2
        self.tail = self.pair + self.stack
        self.second = budget["second_ua"] * 1e-6
        for name, value in (("tail", self.tail), ("second stage", self.second), ("stack", self.stack)):
            ratio = value / self.ref
            if abs(ratio - round(ratio)) > 1e-6 or round(ratio) < 1:
                raise DesignError(f"the {name} current is no whole multiple of IBIAS")
        if abs(self.half / self.stack - 3) > 1e-6:
            raise DesignError("the cascode replicas copy a third of a pair device, so a pair device must carry "
                              "three stack currents")


def group(name, entry, w, l, fingers=1, units=1, **extra):
    cell, _, label = LAYOUT[name]
    return Group(name, cell, label, entry["model"], w, l, fingers, units,
                 entry.get("dummy_fingers", 0), extra)


def copy(name, unit, units=1, fingers=None):
    cell, _, label = LAYOUT[name]
    return Group(name, cell, label, unit.model, unit.w, unit.l, fingers or unit.fingers, units)


def cells(groups, design):
    """The sizes as the cell templates and layout generators read them."""
    found = {}
    for name, g in groups.items():
        cell, key, _ = LAYOUT[name]
        found.setdefault(cell, {})[key] = g.entry()
    found["comp"] = comp_cell(design)
    protect = design["protect"]
    found["protect"] = {
        "resistor": {"label": "RP/RN", "model": protect["resistor"], "w": protect["resistor_w"], "l": protect["resistor_l"]},
        "clamp": {"label": "MCP/MCN", "units": 1} | {key: design["device"]["gate_clamp"][key]
                                                        for key in ("model", "w", "l", "fingers")}}
    found["input"]["bleed"] = {"label": "RB1/RB2"} | {key: design["bleed"][key] for key in ("model", "w", "l")}
    found["protect"]["well_select"] = {"label": "MWP/MWN", "units": 1} | {
        key: design["device"]["well_select"][key] for key in ("model", "w", "l", "fingers")}
    found["bias"]["ramp_clamp"] = dict(found["load"]["clamp"], label="MCZ")

    keep = design["keepalive"]
    unit = {"model": keep["model"], "w": keep["w"], "l": keep["l"], "units": 1}
    found["bias"]["keep_diode"] = unit | {"label": "MKD", "fingers": keep["fingers"]}
    found["bias"]["startup"] = unit | {"label": "MS1", "fingers": keep["startup_fingers"]}
    found["bias"]["keepalive"] = unit | {"label": "MS2", "fingers": keep["keepalive_fingers"]}
    found["bias"]["keep_resistor"] = {"label": "RK", "model": keep["resistor"], "w": keep["resistor_w"],
                                      "l": keep["resistor_l"], "count": keep["resistor_count"]}

    # power-down: the bias cell's switches are sized as the signal path's
    power = design["power"]
    labels = {"hold_diode": "MH", "detector": "MDP", "release": "MDN", "discharge": "MQ", "output_discharge": "MQOUT",
              "bridge": "MQB"}
    found["power"] = {name: {"label": label, "fingers": 1, "units": 1} | power[name] for name, label in labels.items()}
    found["power"]["hold_capacitor"] = {"label": "CH"} | power["hold_capacitor"]
    found["bias"]["discharge"] = found["power"]["discharge"]
    found["trim"] = trim_cell(groups, design)
    return found


def trim_cell(groups, design):
    """The DAC's unit sinks, switches and inverters, and the replica of one pair finger: its
    tail a copy of the reference at two fingers' current, its cascodes of M3's kind, and its gate
    current one finger of the thick pmos bias unit."""
    trim, sizes = design["trim"], design["trim_sizes"]
    pair, reference = groups["pair"], groups["reference"]
    single = {"fingers": 1, "units": 1}
    found = {name: {"label": label, **single} | trim[name] for name, label in (
        ("unit", "MU"), ("gate_diode", "MG"), ("mirror", "MP"), ("switch", "MSA/MSB"),
        ("inverter_p", "MIP"), ("inverter_n", "MIN"))}
    found["unit_diode"] = dict(found["unit"], label="MUD", fingers=trim["diode_units"])
    found["replica"] = {"label": "MRA/MRB", "model": pair.model, "w": pair.w, "l": pair.l, **single}
    tail_w = round(reference.w * 2 * sizes["finger_ua"] / (design["budget"]["ibias_ua"]), 2)
    found["replica_tail"] = {"label": "MRT", "model": reference.model, "w": tail_w, "l": reference.l, **single}
    cascode = groups["cascode"]
    found["replica_cascode"] = {"label": "MCA/MCB", "model": cascode.model, "w": cascode.w, "l": cascode.l,
                                "fingers": trim["cascode_fingers"], "units": 1}
    unit = groups["pmos_diode"]
    found["gate_source"] = {"label": "MTG", "model": unit.model, "w": unit.w, "l": unit.l, **single}
    found["resistor"] = {"label": "RT", "model": trim["resistor"], "w": trim["resistor_w"], "l": sizes["resistor_l"]}
    found["discharge"] = {"label": "MQ", **single} | design["power"]["discharge"]
    found["steer_capacitor"] = {"label": "CS"} | trim["steer_capacitor"]
    return found


def trim_design(groups, tables, corners, design):
    """The replica resistor for the unit correction that the hand sigma of the pair and mirror asks
    for, with the range held at the corner of least resistance. The Monte Carlo spread of
    `kurstack trim` sets it afresh."""
    trim, budget = design["trim"], Budget(design)
    typical = by_name(corners)[design["design_corner"]]
    circuit = solved(groups, tables, typical, design, typical.vdd / 2)
    pair, mirror = groups["pair"], groups["mirror"]
    fingers = pair.fingers * pair.units
    hand = offset_sigma(pair.entry(), mirror.entry(), circuit.point["pair"]["gm"], circuit.point["mirror"]["gm"],
                        mismatch_constants())
    gate_ua = budget.stack / groups["pmos_diode"].fingers * 1e6
    least = dac.step(dac.span(0.0, hand, trim["range_sigmas"])) / 2

    # the corner ratios depend a little on the length through the resistor's heads
    length = 2.0
    for _ in range(2):
        ratios = dac.resistance_ratios(trim["resistor_w"], length, corners)
        correction = least / min(ratios.values())
        voltage = dac.replica_voltage(correction, trim["diode_units"], fingers)
        length = dac.resistor_length(voltage * 1e-3 / (gate_ua * 1e-6), trim["resistor_w"])
    unit_na = correction * circuit.point["pair"]["gm"] * 1e6
    return {"hand_sigma_mv": hand, "unit_correction_mv": correction, "unit_current_na": unit_na,
            "replica_mv": voltage, "gate_ua": gate_ua, "finger_ua": budget.half / fingers * 1e6,
            "resistor_l": length}


def by_name(corners):
    return {corner.name: corner for corner in corners}


class Circuit(core.Circuit):
    """The sizes of opamp33 and their operating point at one corner, from the tables."""
    Budget = Budget

    def __getattr__(self, name):
        device = self.__dict__.get("device", {})
        if name in device:
            return device[name]
        raise AttributeError(name)

    def keepalive(self, vdd):
        """The always-on reference KG, a long thick pmos diode on a chain of res_xhigh_po, and a
        function giving the current of its copies (MS1, MS2) by finger count and Vsd, from the
        narrow table of the thick pfet."""
        keep = self.design["keepalive"]
        resistance = keep["resistor_count"] * core.xhigh_resistance(keep["resistor_w"], keep["resistor_l"], self.corner)
        table = self.tables(keep["model"], self.corner.name, narrow=True)
        length, finger = keep["l"], keep["w"]

        def diode(vsg):
            return table.current(vsg, vsg, 0.0, length, finger * keep["fingers"]) - (vdd - vsg) / resistance
        vsg = root(diode, 0.2, min(vdd, table.vds_max) - 1e-3, "the keep-alive reference KG")
        self.currents = {"keep": (vdd - vsg) / resistance}
        return lambda fingers, vds: table.current(vsg, vds, 0.0, length, finger * fingers)

    def bias(self, vdd):
        """IBIAS mirror with the keep-alive current, the pmos mirror gate and the cascode gates
        that do not follow the tail. Each mirror copy delivers its channel current and its
        impact-ionization current into the diode that it feeds."""
        keep = self.design["keepalive"]
        copy = self.keepalive(vdd)
        sink, vbc1, vbnh, vbpn, vbp, vbn = self.budget.stack, 1.2, 1.0, 1.0, vdd - 1.5, 0.7
        drain = sink
        for _ in range(40):
            keepalive = copy(keep["keepalive_fingers"], vdd - vbn)
            startup = copy(keep["startup_fingers"], vdd - vbc1)
            vbn_new = self.reference.diode(self.budget.ref + keepalive)
            vsg = self.pmos_diode.diode(drain)
            vbpm = vdd - vsg
            i1 = self.vbc1_source.delivered(vsg, vdd - vbc1) + startup

            def stack(x):
                return self.vbc1_triode.current(x + self.vbc1_cascode.diode(i1, x), x) - i1
            x1 = root(stack, 1e-3, 1.0, "the VBC1 stack")
            vbc1_new = x1 + self.vbc1_cascode.diode(i1, x1)

            def branch(node):
                return (self.sink.current(vbn_new, node)
                        - self.sink_cascode.current(vbc1_new - node, vbpm - node, node))
            n0 = root(branch, 1e-3, vbc1_new - 0.05, "the pmos mirror branch")
            sink_new = self.sink.current(vbn_new, n0)
            drain = sink_new + self.sink_cascode.isub(vbc1_new - n0, vbpm - n0, n0)

            i3 = self.vbnh_source.delivered(vsg, vdd - vbnh)
            vbnh_new = self.vbnh_diode.diode(i3)
            i5 = self.vbpn_source.delivered(vsg, vdd - vbpn)
            vbpn_new = self.vbpn_diode.diode(i5)

            i4 = self.vbp_sink.delivered(vbpn_new, vbp)

            def load_stack(z):
                top = z - self.vbp_cascode.diode(i4, vdd - z)
                return self.vbp_triode.current(vdd - top, vdd - z) - i4
            z = root(load_stack, vdd - 1.0, vdd - 1e-3, "the VBP stack")
            vbp_new = z - self.vbp_cascode.diode(i4, vdd - z)

            change = max(abs(vbc1_new - vbc1), abs(vbnh_new - vbnh), abs(vbpn_new - vbpn), abs(vbp_new - vbp),
                         abs(vbn_new - vbn), abs(sink_new - sink) / sink)
            sink, vbc1, vbnh, vbpn, vbp, vbn = sink_new, vbc1_new, vbnh_new, vbpn_new, vbp_new, vbn_new
            if change < 1e-7:
                break
        else:
            raise DesignError(f"the bias loop did not settle at {self.corner.name}")
        self.vbn = vbn
        self.nodes = {"VBN": vbn, "VBPM": vbpm, "VBC1": vbc1, "X1": x1, "N0": n0, "VBNH": vbnh,
                      "VBPN": vbpn, "VBP": vbp, "Z": z}
        self.currents.update({"sink": drain, "vbc1": i1, "vbnh": i3, "vbpn": i5, "vbp": i4, "startup": startup,
                              "keepalive": keepalive})
        self.vsg_unit = vsg

    def trim_loads(self, code=2 ** (dac.BITS - 1)):
        """The DAC's current on LA and on LB at a code, none before the trim is designed."""
        sizes = self.design.get("trim_sizes")
        if not sizes:
            return 0.0, 0.0
        unit = sizes["unit_current_na"] * 1e-9
        return (dac.STEPS - code) * unit, code * unit

    def solve(self, vdd, vcm):
        """Node voltages of the follower (OUT on INN) at an input common mode."""
        self.vdd, self.vcm = vdd, vcm
        self.bias(vdd)
        nodes = self.nodes
        vbp, vbnh, vbc1 = nodes["VBP"], nodes["VBNH"], nodes["VBC1"]
        # M9 carries M10's drain current less its own impact-ionization current
        i10 = self.sink_out.delivered(vbnh, vcm)
        vsg9 = self.driver.vgs(i10, vdd - vcm)
        vsg9 = self.driver.vgs(i10 - self.driver.isub(vsg9, vdd - vcm), vdd - vcm)
        out1 = vdd - vsg9

        # the trim DAC's sinks at the mid code, which both mirror devices carry beside the pair's half
        on_la, on_lb = self.trim_loads()
        pair, tail, vbc2, mir, la, lb, n1, n2 = self.budget.pair, vcm - 0.6, vcm + 0.6, vdd - 1.0, vdd - 0.3, vdd - 0.3, vcm, vcm
        for _ in range(80):
            half = pair / 2
            i2 = self.vbc2_source.delivered(self.vsg_unit, vdd - vbc2)

            def stack(y):
                gate = y + self.vbc2_cascode.diode(i2)
                return self.vbc2_triode.current(gate - tail, y - tail) - i2
            y2 = root(stack, tail + 1e-3, tail + 1.0, "the VBC2 stack")
            vbc2_new = y2 + self.vbc2_cascode.diode(i2)

            la_new = vbp + self.load_cascode.vgs(half, max(la - mir, 0.05), vdd - la)
            mir_new = vdd - self.mirror.vgs(half + on_la, vdd - la_new)
            lb_new = vbp + self.load_cascode.vgs(half + on_la - on_lb, max(lb - out1, 0.05), vdd - lb)
            n1_new = vbc2_new - self.cascode.vgs(half, max(mir_new - n1, 0.05))
            n2_new = vbc2_new - self.cascode.vgs(half, max(out1 - n2, 0.05))
            tail_new = vcm - self.pair.vgs(half, max(n1_new - tail, 0.02))

            def sink(node):
                return self.tail.current(self.vbn, node) - self.tail_cascode.current(vbc1 - node, tail_new - node, node)
            t0 = root(sink, 1e-3, min(vbc1 - 0.05, tail_new - 1e-3), "the tail")
            pair_new = self.tail.current(self.vbn, t0) + self.tail_cascode.isub(vbc1 - t0, tail_new - t0, t0) - i2

            change = max(abs(a - b) for a, b in ((vbc2_new, vbc2), (la_new, la), (mir_new, mir), (lb_new, lb),
                                                 (n1_new, n1), (n2_new, n2), (tail_new, tail)))
            change = max(change, abs(pair_new - pair) / pair)
            vbc2, la, mir, lb, n1, n2, tail, pair = vbc2_new, la_new, mir_new, lb_new, n1_new, n2_new, tail_new, pair_new
            if change < 1e-7:
                break
        else:
            raise DesignError(f"the first stage did not settle at {self.corner.name}, vcm = {vcm} V")
        nodes.update({"TAIL": tail, "T0": t0, "VBC2": vbc2, "Y2": y2, "N1": n1, "N2": n2, "MIR": mir,
                      "LA": la, "LB": lb, "OUT1": out1, "OUT": vcm})
        self.currents.update({"vbc2": i2, "pair": pair, "second": i10})
        return self.points()

    def points(self):
        """Every group's bias as (vgs, vds, vsb) magnitudes, and its small-signal figures."""
        n, vdd, vcm = self.nodes, self.vdd, self.vcm
        bias = {
            "pair": (vcm - n["TAIL"], n["N1"] - n["TAIL"], 0.0),
            "cascode": (n["VBC2"] - n["N1"], n["MIR"] - n["N1"], 0.0),
            "mirror": (vdd - n["MIR"], vdd - n["LA"], 0.0),
            "load_cascode": (n["LA"] - n["VBP"], n["LA"] - n["MIR"], vdd - n["LA"]),
            "clamp": (0.0, vdd - n["LA"], 0.0),
            "reference": (n["VBN"], n["VBN"], 0.0),
            "tail": (n["VBN"], n["T0"], 0.0),
            "sink": (n["VBN"], n["N0"], 0.0),
            "tail_cascode": (n["VBC1"] - n["T0"], n["TAIL"] - n["T0"], n["T0"]),
            "sink_cascode": (n["VBC1"] - n["N0"], n["VBPM"] - n["N0"], n["N0"]),
            "vbc1_cascode": (n["VBC1"] - n["X1"], n["VBC1"] - n["X1"], n["X1"]),
            "vbc1_triode": (n["VBC1"], n["X1"], 0.0),
            "vbc2_cascode": (n["VBC2"] - n["Y2"], n["VBC2"] - n["Y2"], 0.0),
            "vbc2_triode": (n["VBC2"] - n["TAIL"], n["Y2"] - n["TAIL"], 0.0),
            "pmos_diode": (vdd - n["VBPM"], vdd - n["VBPM"], 0.0),
            "vbc1_source": (vdd - n["VBPM"], vdd - n["VBC1"], 0.0),
            "vbc2_source": (vdd - n["VBPM"], vdd - n["VBC2"], 0.0),
            "vbnh_source": (vdd - n["VBPM"], vdd - n["VBNH"], 0.0),
            "vbnh_diode": (n["VBNH"], n["VBNH"], 0.0),
            "vbp_sink": (n["VBPN"], n["VBP"], 0.0),
            "vbpn_source": (vdd - n["VBPM"], vdd - n["VBPN"], 0.0),
            "vbpn_diode": (n["VBPN"], n["VBPN"], 0.0),
            "vbp_cascode": (n["Z"] - n["VBP"], n["Z"] - n["VBP"], vdd - n["Z"]),
            "vbp_triode": (vdd - n["VBP"], vdd - n["Z"], 0.0),
            "driver": (vdd - n["OUT1"], vdd - vcm, 0.0),
            "sink_out": (n["VBNH"], vcm, 0.0),
        }
        self.point = {}
        for name, (vgs, vds, vsb) in bias.items():
            self.point[name] = self.device[name].point(vgs, vds, vsb)
        return self.point

    def capacitances(self):
        p = self.point
        cc, rz = passives(self.design, self.corner)
        wiring = self.design["load"]["wiring_ff"] * 1e-15
        c1 = p["driver"]["cgg"] + p["cascode"]["cgd"] + p["load_cascode"]["cgd"] + wiring
        # In unity-gain feedback INN's gate loads OUT. Its source and body sit on the tail, which
        # follows half of the differential signal, so all but Cgd counts at half.
        follower = (p["pair"]["cgg"] + p["pair"]["cgd"]) / 2
        cl = self.design["load"]["cl_pf"] * 1e-12 + p["driver"]["cgd"] + p["sink_out"]["cgd"] + follower + wiring
        cmir = 2 * p["mirror"]["cgg"] + p["cascode"]["cgd"] + p["load_cascode"]["cgd"] + wiring
        return cc, rz, c1, cl, cmir

    def output_conductance(self):
        """Conductance at OUT1: the cascoded pair's side and the cascoded mirror's side."""
        p = self.point
        # the bleed from each pair drain to the tail sits across the pair device
        below = p["pair"]["gds"] + 1 / self.design["bleed"]["ohm"]
        pair = p["cascode"]["gds"] * below / (p["cascode"]["gm"] + p["cascode"]["gds"])
        load = p["load_cascode"]["gds"] * p["mirror"]["gds"] / (p["load_cascode"]["gm"] + p["load_cascode"]["gmb"]
                                                                + p["load_cascode"]["gds"])
        return pair + load

    def clamp_capacitance(self):
        """Capacitance between the pair's gates through the clamps and well-select devices at zero
        bias: each device's Cgs and Cgd, one end of which is the other gate, and in series through
        the floating well CW half of a clamp's gate-body capacitance."""
        total = 0.0
        for name in ("gate_clamp", "well_select"):
            entry = choice(self.design, name)
            table = self.tables(entry["model"], self.corner.name)
            figures = table.point(0.0, 0.0, 0.0, entry["l"], entry["w"] * entry["fingers"])
            total += figures["cgs"] + figures["cgd"]
            if name == "gate_clamp":
                total += (figures["cgg"] - figures["cgs"] - figures["cgd"]) / 2
        return total

    def protection(self):
        """Each input resistor's value, and the capacitance at its gate end: its own half share of
        the poly's substrate capacitance, and the gate with the clamps counted as the differential
        half circuit sees them (the clamps between the gates twice)."""
        protect, kit = self.design["protect"], self.design["passives"]
        sheet = core.SHEET.get(self.corner.res, kit["poly_ohm_sq"])
        resistance = core.resistance(protect["resistor_w"], protect["resistor_l"], sheet, kit["poly_head_ohm_um"])
        own = core.POLY_SUBSTRATE * protect["resistor_w"] * (protect["resistor_l"] + 2.08) / 2
        return resistance, own, self.point["pair"]["cgg"] + 2 * self.clamp_capacitance() + own

    def loop_parts(self):
        p = self.point
        cc, rz, c1, cl, cmir = self.capacitances()
        wiring = self.design["load"]["wiring_ff"] * 1e-15
        under_cascode = p["pair"]["cdd"] + p["cascode"]["cgg"] - p["cascode"]["cgd"] + wiring
        resistance, own, gate = self.protection()
        driver, sink, diode = p["driver"], p["sink_out"], p["vbnh_diode"]

        # INN loads OUT through its resistor. INN's source and body sit on the tail, which follows
        # half of the signal, so all of the gate but Cgd counts at half, and the other gate holds
        # the far side of the clamps.
        follower = (p["pair"]["cgg"] + p["pair"]["cgd"]) / 2
        load = follower + self.clamp_capacitance() + own

        # M9's Cgd bridges OUT1 and OUT, and M10's Cgd reaches VBNH, which MBH holds
        return dict(gm1=p["pair"]["gm"], go1=self.output_conductance(), gm2=driver["gm"],
                    go2=driver["gds"] + sink["gds"], c1=c1 - driver["cgd"],
                    cl=cl - driver["cgd"] - sink["cgd"] - follower, cc=cc, rz=rz,
                    mirror_pole=p["mirror"]["gm"] / cmir, feedforward=p["pair"]["cdg"],
                    cascode_pole=(p["cascode"]["gm"] + p["cascode"]["gds"]) / under_cascode,
                    input_pole=1 / (resistance * gate), bridge=driver["cgd"], load=(resistance, load),
                    sink=(sink["gm"], sink["cgd"], diode["gm"] + diode["gds"],
                          sink["cgg"] - sink["cgd"] + diode["cgg"] + wiring))

    def loop(self):
        parts = self.loop_parts()
        figures = loop_figures(**parts)
        figures["input_pole_mhz"] = parts["input_pole"] / (2 * math.pi * 1e6)
        return figures

    def swing(self, load_kohm):
        """Output span over which the open-loop gain, with the swing bench's feedback resistor as a
        load, stays at or above the gain row."""
        gain1 = self.point["pair"]["gm"] / self.output_conductance()
        target = 10 ** (self.design["targets"]["dc_gain_db"] / 20)
        inside = []
        vbnh = self.nodes["VBNH"]
        for vout in np.arange(0.05, self.vdd - 0.049, 0.01):
            try:
                current = self.sink_out.current(vbnh, vout)
                vsg = self.driver.vgs(current, self.vdd - vout)
                driver = self.driver.point(vsg, self.vdd - vout)
                sink = self.sink_out.point(vbnh, vout)
            except DesignError:
                continue
            gain2 = driver["gm"] / (driver["gds"] + sink["gds"] + 1 / (load_kohm * 1e3))
            if gain1 * gain2 >= target:
                inside.append(vout)
        return float(max(inside) - min(inside)) if inside else 0.0

    def headrooms(self):
        return headrooms(self)

    def supply(self):
        c = self.currents
        sizes = self.design["trim_sizes"]
        trim = dac.supply_ua(2 * sizes["finger_ua"], sizes["gate_ua"], sizes["unit_current_na"],
                             self.design["trim"]["diode_units"])
        return (self.budget.ref + c["sink"] + c["vbc1"] + c["vbc2"] + c["vbnh"] + c["vbpn"] + c["vbp"] + c["pair"]
                + c["second"] + c["keep"] + c["keepalive"]) * 1e6 + trim

    def noise(self, frequency):
        amplifier = input_noise(self.pair.table, self.groups["pair"], self.mirror.table, self.groups["mirror"],
                                self.point["pair"], self.point["mirror"], frequency)
        # both input resistors are in series with the inputs of a follower
        resistors = 2 * 4 * core.BOLTZMANN * self.corner.kelvin * self.protection()[0]
        return math.sqrt(amplifier ** 2 + resistors) * 1e9


def size(design, tables, corners):
    """Sizes of every group, solved in the order: mirror, pair and CC from the noise and
    unity-gain targets, bias units, second stage from the phase margin, lengths from the gain."""
    budget = Budget(design)
    targets = design["targets"]
    by_name = {corner.name: corner for corner in corners}
    design_corner = by_name[design["design_corner"]]
    noise_corner = by_name[design["noise_corner"]]
    triode_vds = {name: choice(design, name)["vds"] for name in ("vbc1_triode", "vbc2_triode", "vbp_triode")}
    groups = {}
    notes = []

    # mirror at its gm/ID, shortest length for the least Vsg
    entry = choice(design, "mirror")
    table = tables(entry["model"], design_corner.name)
    length = lengths(entry)[0]
    width = table.width_for(budget.half, entry["gm_id"], triode_vds["vbp_triode"], 0.0, length)
    w, fingers = quantize(width, entry["w_max"], entry["units"])
    groups["mirror"] = group("mirror", entry, w, length, fingers, entry["units"])

    # pair: gm1 from the 1 MHz row, area from the 1 kHz row
    entry = choice(design, "pair")
    table = tables(entry["model"], noise_corner.name)
    gm_id_max = entry.get("gm_id_max", 15.0)
    candidates = {}
    for length in lengths(entry):
        for gm_id in np.arange(8.0, gm_id_max + 0.01, 0.5):
            width = table.width_for(budget.half, gm_id, triode_vds["vbc2_triode"], 0.0, length)
            w, fingers = quantize(width, entry["w_max"], entry["units"], even=entry.get("even_fingers", False))
            pair = group("pair", entry, w, length, fingers, entry["units"])
            vds = triode_vds["vbc2_triode"]
            point_pair = Device(pair, table).point(Device(pair, table).vgs(budget.half, vds), vds)
            mirror = Device(groups["mirror"], table_for(tables, groups["mirror"], noise_corner.name))
            point_mirror = mirror.point(mirror.vgs(budget.half, triode_vds["vbp_triode"]), triode_vds["vbp_triode"])
            low = input_noise(table, pair, mirror.table, groups["mirror"], point_pair, point_mirror, 1e3) * 1e9
            high = input_noise(table, pair, mirror.table, groups["mirror"], point_pair, point_mirror, 1e6) * 1e9
            # the pair's drain-gate transcapacitance against CC sets a right-half-plane zero at
            # CC / Cdg times the unity-gain frequency, at every corner alike
            cc = point_pair["gm"] / (2 * math.pi * targets["ugf_design_mhz"] * 1e6)
            if cc / point_pair["cdg"] < targets["feedforward_ratio"]:
                continue
            candidates[(length, float(gm_id))] = (max(low / targets["noise_1khz_nv"], high / targets["noise_1mhz_nv"]),
                                                  pair, point_pair["gm"], low, high)
        if candidates and extreme({key: value[0] for key, value in candidates.items()})[1] <= 1:
            break
    if not candidates:
        raise DesignError("no pair length and gm/ID keeps the feedforward zero above the design's ratio")
    best, score = extreme({key: value[0] for key, value in candidates.items()})
    _, groups["pair"], gm1, low, high = candidates[best]
    if score > 1:
        notes.append(f"noise: the pair's best point at {noise_corner.name} gives {low:.0f} nV/rtHz at 1 kHz and "
                     f"{high:.1f} nV/rtHz at 1 MHz against {targets['noise_1khz_nv']:g} and "
                     f"{targets['noise_1mhz_nv']:g}. The pair's area is bounded by its right-half-plane zero "
                     f"(CC at least {targets['feedforward_ratio']:g} times its drain-gate transcapacitance), "
                     f"which holds up the 1 kHz figure, and the mirror, held at high gm/ID for the headroom of "
                     f"the common-mode range (second review, case 4), adds about as much white noise as the pair")

    # CC from the unity-gain frequency at the noise corner with high capacitance
    kit = design["passives"]
    cc_high = gm1 / (2 * math.pi * targets["ugf_design_mhz"] * 1e6)
    side = round(math.sqrt(cc_high / (kit["mim_high_ff_um2"] * 1e-15)) - kit["mim_high_edge_um"], 2)
    design["comp_sizes"] = {"cc_w": side, "cc_l": side, "rz_w": design["comp"]["resistor_w"], "rz_l": 1.0}

    # bias units, each at the stack current, and the devices that repeat them
    def unit(name, group_name, vds, vsb):
        entry = choice(design, name)
        length = lengths(entry)[0]
        width = tables(entry["model"], design_corner.name).width_for(budget.ref, entry["gm_id"], vds, vsb, length)
        w, fingers = quantize(width, entry["w_max"])
        groups[group_name] = group(group_name, entry, w, length, fingers)
        return groups[group_name]

    tail_units = round(budget.tail / budget.ref)
    reference = unit("reference", "reference", 0.7, 0.0)
    groups["tail"] = copy("tail", reference, units=tail_units)
    groups["sink"] = copy("sink", reference)
    cascode = unit("tail_cascode", "vbc1_cascode", 0.5, triode_vds["vbc1_triode"])
    groups["tail_cascode"] = copy("tail_cascode", cascode, units=tail_units)
    groups["sink_cascode"] = copy("sink_cascode", cascode)
    pmos = unit("pmos_unit", "pmos_diode", 1.0, 0.0)
    for name in ("vbc1_source", "vbc2_source", "vbnh_source", "vbpn_source"):
        groups[name] = copy(name, pmos)
    clamp = choice(design, "clamp")
    groups["clamp"] = group("clamp", clamp, clamp["w"], clamp["l"], clamp["fingers"])

    # lengths from the gain: cascodes, second stage and its mirror grow together
    gain_lengths = {name: lengths(choice(design, name)) for name in ("cascode", "load_cascode", "driver", "nmos_unit")}
    steps = max(len(values) for values in gain_lengths.values())
    for step in range(steps):
        pick = {name: values[min(step, len(values) - 1)] for name, values in gain_lengths.items()}
        size_cascodes(design, tables, design_corner, budget, groups, pick, triode_vds)
        size_second(design, tables, corners, budget, groups, pick)
        size_triodes(design, tables, design_corner, budget, groups, triode_vds)
        gains = {f"{corner.name} at {vcm:g} V": gain_at(groups, tables, corner, design, vcm)
                 for corner in corners for vcm in [corner.vdd / 2] + list(design["supply"]["vcm"])}
        where, lowest = extreme(gains)
        if lowest >= targets["dc_gain_db"] + targets["gain_margin_db"]:
            break
    else:
        notes.append(f"gain: the longest lengths give {lowest:.1f} dB at {where}, short of "
                     f"{targets['dc_gain_db'] + targets['gain_margin_db']:g} dB with margin")

    # where the loop model misses the phase-margin aim at a corner, RZ is lengthened in steps of
    # a tenth, up to 2.5 times, to bring its zero down, and then M9 widened by quarters, up to
    # three times; a design that can't reach the aim stops here and writes no sizing
    aim = targets["phase_margin_deg"]
    first, best = groups["driver"].fingers, None
    for fingers in sorted({round(first * (1 + step / 4)) for step in range(9)}):
        groups["driver"] = dataclasses.replace(groups["driver"], fingers=fingers)
        place_rz(groups, tables, design_corner, design)
        placed = design["comp_sizes"]["rz_l"]
        for scale in np.arange(1.0, 2.51, 0.1):
            design["comp_sizes"]["rz_l"] = round(placed * scale, 2)
            margins = {corner.name: solved(groups, tables, corner, design, corner.vdd / 2).loop()["pm_deg"]
                       for corner in corners}
            where, least = extreme(margins)
            if best is None or least > best[0]:
                best = (least, where, fingers, design["comp_sizes"]["rz_l"])
            if least >= aim:
                break
        if least >= aim:
            break
    else:
        raise DesignError(f"the phase margin can't reach its aim of {aim:g} deg: at best {best[0]:.1f} deg at "
                          f"{best[1]}, with M9 at {best[2]} fingers and RZ {best[3]:g} um long")

    design["trim_sizes"] = trim_design(groups, tables, corners, design)

    # swing and loop, which the steps above do not choose, are checked at every corner
    for corner in corners:
        circuit = solved(groups, tables, corner, design, corner.vdd / 2)
        figures = dict(circuit.loop(), swing_vpp=circuit.swing(targets.get("swing_load_kohm", 100.0)))
        for key, target in (("swing_vpp", "swing_vpp"), ("ugf_mhz", "ugf_mhz"), ("pm_deg", "phase_margin_deg")):
            if figures[key] < targets[target]:
                notes.append(f"{key}: {figures[key]:.3g} at {corner.name}, short of {targets[target]:g}")
    return groups, notes


def place_rz(groups, tables, corner, design):
    """RZ puts the zero on the second pole at the design corner."""
    circuit = Circuit(groups, tables, corner, design)
    circuit.solve(corner.vdd, corner.vdd / 2)
    cc, _, c1, cl, _ = circuit.capacitances()
    value = (1 + (cl + c1) / cc) / circuit.point["driver"]["gm"]
    kit = design["passives"]
    design["comp_sizes"]["rz_l"] = rz_length(value, design["comp"]["resistor_w"], kit["poly_ohm_sq"],
                                             kit["poly_head_ohm_um"])


def gain_at(groups, tables, corner, design, vcm):
    circuit = Circuit(groups, tables, corner, design)
    circuit.solve(corner.vdd, vcm)
    return circuit.loop()["dc_gain_db"]


def size_cascodes(design, tables, corner, budget, groups, pick, triode_vds):
    entry = choice(design, "cascode")
    table = tables(entry["model"], corner.name)
    width = table.width_for(budget.half, entry["gm_id"], 0.4, 0.0, pick["cascode"])
    w, fingers = quantize(width, entry["w_max"], even=entry.get("even_fingers", False), multiple=3,
                          fingers_max=entry.get("fingers_max"))
    groups["cascode"] = group("cascode", entry, w, pick["cascode"], fingers)
    groups["vbc2_cascode"] = copy("vbc2_cascode", groups["cascode"], fingers=max(1, round(fingers / 3)))

    entry = choice(design, "load_cascode")
    table = tables(entry["model"], corner.name)
    vbs = triode_vds["vbp_triode"]
    width = table.width_for(budget.half, entry["gm_id"], 0.8, vbs, pick["load_cascode"])
    w, fingers = quantize(width, entry["w_max"], even=entry.get("even_fingers", False), multiple=3,
                          fingers_max=entry.get("fingers_max"))
    groups["load_cascode"] = group("load_cascode", entry, w, pick["load_cascode"], fingers)
    groups["vbp_cascode"] = copy("vbp_cascode", groups["load_cascode"], fingers=max(1, round(fingers / 3)))


def size_second(design, tables, corners, budget, groups, pick):
    """Thick nmos unit for VBNH and M10, then M9 wide enough for the phase margin at every corner."""
    entry = choice(design, "nmos_unit")
    table = tables(entry["model"], design["design_corner"])
    width = table.width_for(budget.ref, entry["gm_id"], 1.0, 0.0, pick["nmos_unit"])
    w, fingers = quantize(width, entry["w_max"])
    unit = group("vbnh_diode", entry, w, pick["nmos_unit"], fingers)
    groups["vbnh_diode"] = unit
    groups["vbp_sink"] = copy("vbp_sink", unit)
    groups["vbpn_diode"] = copy("vbpn_diode", unit)
    groups["sink_out"] = copy("sink_out", unit, units=round(budget.second / budget.ref))

    # the second pole must sit this far above the unity-gain frequency, with RZ only undoing the
    # right-half-plane zero
    entry = choice(design, "driver")
    targets = design["targets"]
    ratio = 1 / math.tan(math.radians(90 - targets["phase_margin_deg"]))
    kit = design["passives"]
    cc = kit["mim_ff_um2"] * 1e-15 * (design["comp_sizes"]["cc_w"] + kit["mim_edge_um"]) ** 2
    cl = design["load"]["cl_pf"] * 1e-12 + 2 * design["load"]["wiring_ff"] * 1e-15
    widths = {}
    for corner in corners:
        table = tables(entry["model"], corner.name)
        pair = Device(groups["pair"], table_for(tables, groups["pair"], corner.name))
        vds = choice(design, "vbc2_triode")["vds"]
        gm1 = pair.point(pair.vgs(budget.half, vds), vds)["gm"]
        ugf = gm1 / (2 * math.pi * cc)
        gm9 = ratio * 2 * math.pi * ugf * cl
        gm_id = gm9 / budget.second
        reach = float(np.max(table.column("GM", pick["driver"], corner.vdd / 2, 0.0)
                             / np.maximum(table.column("ID", pick["driver"], corner.vdd / 2, 0.0), 1e-18)))
        if gm_id > 0.9 * reach:
            raise DesignError(f"the phase-margin aim needs M9 at a gm/ID of {gm_id:.1f} at {corner.name}, beyond 90 % "
                              f"of the {reach:.1f} that it reaches, so the second stage needs more than "
                              f"{budget.second * 1e6:g} uA")
        widths[corner.name] = table.width_for(budget.second, gm_id, corner.vdd / 2, 0.0, pick["driver"])
    _, width = extreme(widths, least=False)
    # and wide enough at its gm/ID that OUT1 leaves M4 room at the top of the common-mode range
    table = tables(entry["model"], design["design_corner"])
    width = max(width, table.width_for(budget.second, entry["gm_id"], 1.65, 0.0, pick["driver"]))
    w, fingers = quantize(width, entry["w_max"])
    groups["driver"] = group("driver", entry, w, pick["driver"], fingers)


def size_triodes(design, tables, corner, budget, groups, triode_vds):
    """The thin devices at the foot of each replica stack, wide enough to carry the stack current
    with their set Vds."""
    for name, cascode, shift_body in (("vbc1_triode", "vbc1_cascode", True), ("vbc2_triode", "vbc2_cascode", False),
                                      ("vbp_triode", "vbp_cascode", True)):
        entry = choice(design, name)
        vds = triode_vds[name]
        replica = Device(groups[cascode], table_for(tables, groups[cascode], corner.name))
        gate = vds + replica.diode(budget.stack, vds if shift_body else 0.0)

        # one narrow finger where the current asks for little width, else wide fingers
        for length in lengths(entry):
            width = budget.stack / tables(entry["model"], corner.name, narrow=True).current(gate, vds, 0.0, length, 1.0)
            if width >= 0.8:
                break
        if width <= 1.6:
            groups[name] = group(name, entry, round(width, 2), length)
            continue
        width = budget.stack / tables(entry["model"], corner.name).current(gate, vds, 0.0, length, 1.0)
        w, fingers = quantize(width, entry.get("w_max", 6.0))
        groups[name] = group(name, entry, w, length, fingers)


def predict(groups, tables, corners, checks, design):
    return core.predict(lambda corner, vcm: solved(groups, tables, corner, design, vcm), corners, checks, design)


def solved(groups, tables, corner, design, vcm):
    circuit = Circuit(groups, tables, corner, design)
    circuit.solve(corner.vdd, vcm)
    return circuit


HEADROOM = {"M0": "tail", "M0C": "tail_cascode", "M1/M2": "pair", "M3/M4": "cascode", "M5/M6": "mirror",
            "M7/M8": "load_cascode"}


def headrooms(circuit):
    rows = {label: circuit.point[name]["headroom"] for label, name in HEADROOM.items()}
    n, p = circuit.nodes, circuit.point
    rows["M4"] = n["OUT1"] - n["N2"] - p["cascode"]["vdsat"]
    rows["M8"] = n["LB"] - n["OUT1"] - p["load_cascode"]["vdsat"]
    return rows
