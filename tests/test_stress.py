import subprocess
import sys

import pytest

from kurstack import ngspice, stress
from kurstack.design import DesignError, header, load_corners
from kurstack.rawfile import read_raw

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "stress"
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
THICK, THICK_P = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"
PW2DN, PD2NW = "sky130_fd_pr__model__parasitic__diode_pw2dn", "sky130_fd_pr__diode_pd2nw_05v5"


@pytest.fixture(scope="module")
def limits():
    return stress.load_limits()


def mos(name, model, **tied):
    nets = {terminal: f"{name}.{terminal}" for terminal in "dgsb"}
    nets.update({terminal: nets[other] for terminal, other in tied.items()})
    return stress.Device(name, model, nets, "case")


def nodes(name, **volts):
    return {f"{name}.{terminal}": value for terminal, value in volts.items()}


def pairs(found):
    return sorted((finding.device, finding.pair) for finding in found)


def kurstack(*args):
    return subprocess.run([sys.executable, "-m", "kurstack", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


# thin class, each pair just past and just inside its limit

STRESSED = {
    "vgs": lambda value: dict(d=1.0, g=value, s=0.0, b=0.0),
    "vgd": lambda value: dict(d=0.0, g=value, s=1.0, b=0.0),
    "vds": lambda value: dict(d=value, g=1.0, s=0.0, b=0.0),
    "vbs_reverse": lambda value: dict(d=value, g=value, s=value, b=0.0),
    "vbs_forward": lambda value: dict(d=1.0, g=0.5, s=0.0, b=value),
    "vbd_forward": lambda value: dict(d=0.0, g=0.5, s=1.0, b=value),
}


@pytest.mark.parametrize("model, sign, forward", [(NFET, 1, 0.3), (PFET, -1, 0.1)],
                         ids=["nfet_01v8", "pfet_01v8"])
@pytest.mark.parametrize("pair", STRESSED)
def test_thin_pair_at_its_limit(limits, model, sign, forward, pair):
    limit = forward if pair.endswith("_forward") else 1.95
    for value, expected in ((limit + 0.01, [("xm", pair)]), (limit - 0.01, [])):
        volts = {terminal: sign * level for terminal, level in STRESSED[pair](value).items()}
        violations, _ = stress.judge([mos("xm", model)], limits, nodes("xm", **volts))
        assert pairs(violations) == expected, f"{model} {pair} at {value:.2f} V"


def test_thick_forward_limit_is_zero_within_vntol(limits):
    device = mos("xm", THICK)
    for body, expected in ((0.5 * stress.VNTOL, []), (2 * stress.VNTOL, [("xm", "vbs_forward")])):
        violations, _ = stress.judge([device], limits, nodes("xm", d=1.0, g=1.0, s=0.0, b=body))
        assert pairs(violations) == expected


# diodes, poly and MIM

@pytest.mark.parametrize("model, anode, cathode, expected", [
    (PW2DN, 0.01, 0.0, ["vd_forward"]),
    (PW2DN, 0.0, 0.0, []),
    (PD2NW, 0.8, 0.0, []),
    (PD2NW, 0.0, 5.01, ["vd_reverse"]),
    (PW2DN, 0.0, 5.01, ["vd_reverse"]),
    (PW2DN, 0.0, 4.99, []),
], ids=["pw2dn_forward", "pw2dn_unbiased", "pd2nw_forward", "pd2nw_reverse", "pw2dn_reverse", "pw2dn_inside"])
def test_diode_by_function(limits, model, anode, cathode, expected):
    device = stress.Device("xd", model, {"a": "a", "c": "c"}, "case")
    violations, _ = stress.judge([device], limits, {"a": anode, "c": cathode})
    assert [finding.pair for finding in violations] == expected


def test_poly_and_mim_across_their_ends(limits):
    poly = stress.Device("xr", "sky130_fd_pr__res_high_po_1p41", {"r0": "p", "r1": "q", "body": "sub"}, "case")
    mim = stress.Device("xc", "sky130_fd_pr__cap_mim_m3_1", {"c0": "q", "c1": "p"}, "case")
    violations, _ = stress.judge([poly, mim], limits, {"p": 5.01, "q": 0.0, "sub": -20.0})
    assert pairs(violations) == [("xc", "vc"), ("xr", "vr")]
    violations, _ = stress.judge([poly, mim], limits, {"p": 4.99, "q": 0.0, "sub": -20.0})
    assert violations == []


# worst point and smallest margin, in either order

def test_worst_point_of_a_violation(limits):
    for gate in ([1.97, 2.05], [2.05, 1.97]):
        time = [1e-6, 2e-6]
        volts = {"time": time, **nodes("xm", d=1.0, g=gate, s=0.0, b=0.0)}
        violations, _ = stress.judge([mos("xm", NFET)], limits, volts)
        assert len(violations) == 1
        assert violations[0].value == pytest.approx(2.05)
        assert violations[0].time == time[gate.index(2.05)]


def test_worst_violation_is_listed_first(limits):
    devices = [mos("xa", NFET), mos("xb", NFET)]
    for first, second in ((2.0, 2.1), (2.1, 2.0)):
        volts = {**nodes("xa", d=1.0, g=first, s=0.0, b=0.0), **nodes("xb", d=1.0, g=second, s=0.0, b=0.0)}
        worst = stress.assess(devices, limits, {"normal": volts}).violations[0]
        assert worst.device == ("xb" if second > first else "xa")
        assert worst.value == pytest.approx(2.1)


def test_margin_names_the_nearest_device(limits):
    volts = {**nodes("xa", d=1.0, g=1.80, s=0.0, b=0.0), **nodes("xb", d=1.0, g=1.70, s=0.0, b=0.0)}
    for devices in ([mos("xa", NFET), mos("xb", NFET)], [mos("xb", NFET), mos("xa", NFET)]):
        report = stress.assess(devices, limits, {"normal": volts})
        assert (report.nearest.device, report.nearest.pair) == ("xa", "vgs")
        assert report.nearest.margin * 1e3 == pytest.approx(150)


def test_margin_names_the_nearest_state_and_time(limits):
    device = [mos("xm", NFET)]
    low, high = nodes("xm", d=1.0, g=1.70, s=0.0, b=0.0), nodes("xm", d=1.0, g=1.80, s=0.0, b=0.0)
    for states in ({"one": low, "two": high}, {"two": high, "one": low}):
        assert stress.assess(device, limits, states).nearest.state == "two"
    for gate in ([1.70, 1.80], [1.80, 1.70]):
        time = [1e-6, 2e-6]
        volts = {"time": time, **nodes("xm", d=1.0, g=gate, s=0.0, b=0.0)}
        report = stress.assess(device, limits, {"ramp": volts})
        assert report.nearest.time == time[gate.index(1.80)]
        assert report.nearest.margin * 1e3 == pytest.approx(150)


def test_margin_leaves_out_pairs_on_one_net_and_forward_bias(limits):
    tied, sink = mos("xthick", THICK, b="s"), mos("xsink", THICK)
    volts = {**nodes("xthick", d=3.3, g=1.8, s=0.9), **nodes("xsink", d=1.0, g=1.0, s=0.05, b=0.0),
             **nodes("xthin", d=1.0, g=1.8, s=0.0, b=0.0)}
    report = stress.assess([tied, sink, mos("xthin", NFET)], limits, {"normal": volts})
    assert report.violations == []
    assert (report.nearest.device, report.nearest.pair) == ("xthin", "vgs")
    assert report.nearest.margin * 1e3 == pytest.approx(150)
    with pytest.raises(DesignError, match="no terminal pair"):
        stress.assess([mos("xm", NFET, g="d", s="d", b="d")], limits, {"normal": {"xm.d": 1.0}})


def test_breakdown_leaves_out_forward_bias(limits):
    volts = {**nodes("xforward", d=1.0, g=1.0, s=0.5, b=0.9), **nodes("xgate", d=1.0, g=1.96, s=0.0, b=0.0)}
    figures = ngspice.printed("\n".join(stress.assess([mos("xforward", NFET)], limits, {"s": volts}).lines()))
    assert (figures["violations"], figures["breakdown_violations"]) == (1, 0)
    both = stress.assess([mos("xforward", NFET), mos("xgate", NFET)], limits, {"s": volts}).lines()
    figures = ngspice.printed("\n".join(both))
    assert (figures["violations"], figures["breakdown_violations"]) == (2, 1)


def test_operating_points_leave_out_transients(limits):
    steady = nodes("xm", d=1.0, g=1.96, s=0.0, b=0.0)
    moving = {"time": [0.0, 1e-6], **{name: [0.0, value] for name, value in steady.items()}}
    for states, expected in (({"op": steady, "ramp": moving}, (2, 1)), ({"ramp": moving, "op": steady}, (2, 1)),
                             ({"ramp": moving}, (1, 0))):
        figures = ngspice.printed("\n".join(stress.assess([mos("xm", NFET)], limits, states).lines()))
        assert (figures["violations"], figures["operating_point_violations"]) == expected


# largest forward bias of each group

def forward_biased(model, value):
    sign = -1 if model in (PFET, THICK_P) else 1
    return {terminal: sign * level for terminal, level in STRESSED["vbs_forward"](value).items()}


@pytest.mark.parametrize("model, group, limit", [(NFET, "thin n", 0.3), (THICK_P, "thick p", 0.0)],
                         ids=["thin_n", "thick_p"])
def test_largest_forward_bias_at_its_limit(limits, model, group, limit):
    for value, expected in ((limit + 0.01, [("xm", "vbs_forward")]), (limit - 0.01, [])):
        report = stress.assess([mos("xm", model)], limits, {"normal": nodes("xm", **forward_biased(model, value))})
        assert pairs(report.violations) == expected
        assert report.forward[group].value == pytest.approx(value)
        line = f"largest forward bias, {group}: {value:.4f} V at normal xm vbs_forward op, limit {limit:g} V"
        assert line in report.lines()


def test_largest_forward_bias_names_its_device(limits):
    for first, second in ((0.1, 0.2), (0.2, 0.1)):
        volts = {**nodes("xa", **forward_biased(NFET, first)), **nodes("xb", **forward_biased(NFET, second))}
        for devices in ([mos("xa", NFET), mos("xb", NFET)], [mos("xb", NFET), mos("xa", NFET)]):
            largest = stress.assess(devices, limits, {"normal": volts}).forward["thin n"]
            assert largest.device == ("xb" if second > first else "xa")
            assert largest.value == pytest.approx(0.2)


def test_largest_forward_bias_names_its_state_and_time(limits):
    device = [mos("xm", PFET)]
    low, high = nodes("xm", **forward_biased(PFET, 0.05)), nodes("xm", **forward_biased(PFET, 0.08))
    for states in ({"one": low, "two": high}, {"two": high, "one": low}):
        largest = stress.assess(device, limits, states).forward["thin p"]
        assert (largest.state, largest.value) == ("two", pytest.approx(0.08))
    for body in ([-0.05, -0.08], [-0.08, -0.05]):
        time = [1e-6, 2e-6]
        volts = {"time": time, **nodes("xm", d=-1.0, g=-0.5, s=0.0, b=body)}
        largest = stress.assess(device, limits, {"ramp": volts}).forward["thin p"]
        assert largest.time == time[body.index(-0.08)]
        assert largest.value == pytest.approx(0.08)


def test_largest_forward_bias_keeps_to_its_group(limits):
    devices = [mos("xn", NFET), mos("xp", PFET), mos("xt", THICK),
               stress.Device("xd", PW2DN, {"a": "a", "c": "c"}, "case")]
    volts = {**nodes("xn", **forward_biased(NFET, -0.2)), **nodes("xp", **forward_biased(PFET, 0.25)),
             **nodes("xt", **forward_biased(THICK, 0.5)), "a": 0.6, "c": 0.0}
    report = stress.assess(devices, limits, {"normal": volts})
    found = {group: (finding.device, round(finding.value, 6)) for group, finding in report.forward.items()
             if finding is not None}
    assert found == {"thin n": ("xn", -0.2), "thin p": ("xp", 0.25), "thick n": ("xt", 0.5), "diode": ("xd", 0.6)}
    assert "largest forward bias, thick p: no device in the netlist" in report.lines()
    assert "forward_thick_p_mv" not in ngspice.printed("\n".join(report.lines()))


def test_forward_figure_is_the_value_in_millivolts(limits):
    for value in (0.1234, -0.2):
        report = stress.assess([mos("xm", NFET)], limits, {"normal": nodes("xm", **forward_biased(NFET, value))})
        figures = ngspice.printed("\n".join(report.lines()))
        assert figures["forward_thin_n_mv"] == pytest.approx(value * 1e3, abs=1e-3)
        assert list(figures)[3:6] == ["margin_mv", "forward_thin_n_mv", "devices"]


def test_long_lists_are_cut(limits):
    devices = [mos(f"xm{index}", NFET) for index in range(60)]
    volts = {}
    for device in devices:
        volts.update(nodes(device.name, d=1.0, g=2.0, s=0.0, b=0.0))
    lines = stress.assess(devices, limits, {"normal": volts}).lines()
    assert sum(line.startswith("violation ") for line in lines) == stress.LISTED
    assert f"{60 - stress.LISTED} more violations are not listed" in lines
    assert ngspice.printed("\n".join(lines))["violations"] == 60


# netlists

def test_first_definition_wins_and_nets_flatten(limits):
    extracted, schematic = CASES / "extracted.spice", CASES / "schematic.spice"
    devices, passed = stress.reach([extracted, schematic], CASES / "wrapper.spice", limits)
    found = {device.name: device.nets for device in devices}
    assert set(found) == {"xdut.xinput.x0", "xdut.xinput.x1", "xiso"}
    assert found["xdut.xinput.x0"] == {"d": "xdut.xinput.n2", "g": "vbc2", "s": "out1", "b": "xdut.xinput.n2"}
    assert found["xiso"] == {"a": "xdut.xinput.n2", "c": "out1"}
    assert passed == {"r": 2, "c": 2}
    included, _ = stress.reach([CASES / "both.spice"], CASES / "wrapper.spice", limits)
    assert included == devices
    devices, passed = stress.reach([schematic, extracted], CASES / "wrapper.spice", limits)
    assert {device.name for device in devices} == {"xdut.xinput.xm4", "xdut.xinput.xm2", "xiso"}
    assert sum(passed.values()) == 0


def test_unknown_model_fails(limits):
    with pytest.raises(DesignError, match=r"nokit\.spice:3: .*nokit_nfet"):
        stress.reach([CASES / "schematic.spice", CASES / "nokit.spice"], CASES / "wrapper.spice", limits)


@pytest.mark.parametrize("line", [
    "XM1 d g s sky130_fd_pr__nfet_01v8 w=1 l=0.5",
    "XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5 2",
    "MN1 d g s b nokit_nfet w=1 l=1",
    "D1 d s sky130_fd_pr__nfet_01v8",
    "R1 d s 1k nokit_res",
    "V1 d 0 1.8",
    ".probe alli",
], ids=["three_nodes", "value_after_parameters", "unknown_mos_model", "diode_with_mos_model",
        "unknown_resistor_model", "source", "unknown_card"])
def test_unread_line_fails(limits, tmp_path, line):
    path = tmp_path / "cell.spice"
    path.write_text(f"* case\n.subckt cascode inp tail vbc2 out1 vss\n{line}\n.ends cascode\n")
    with pytest.raises(DesignError, match=r"cell\.spice:3: "):
        stress.reach([path, CASES / "schematic.spice"], CASES / "wrapper.spice", limits)


@pytest.mark.parametrize("line, reason", [("xbad a 0 nokit_diode", "nokit_diode"),
                                          (".include cells.spice", "includes a file")],
                         ids=["unknown_model", "include"])
def test_deck_line_the_checker_cannot_follow_fails(limits, tmp_path, line, reason):
    deck = tmp_path / "deck.spice"
    deck.write_text(f"* case\nva a 0 1\n{line}\n.control\nop\nwrite state_normal.raw\n.endc\n.end\n")
    with pytest.raises(DesignError, match=rf"deck\.spice:3: .*{reason}"):
        stress.reach([CASES / "schematic.spice"], deck, limits)


# missing or garbled data

def test_missing_node_or_state_fails(limits, tmp_path):
    with pytest.raises(DesignError, match="no voltage of node xm.s"):
        stress.judge([mos("xm", NFET)], limits, nodes("xm", d=1.0, g=1.0, b=0.0))
    with pytest.raises(DesignError, match="not a number"):
        stress.judge([mos("xm", NFET)], limits, nodes("xm", d=1.0, g=1.0, s=float("nan"), b=0.0))
    with pytest.raises(DesignError, match="not found"):
        stress.read_states(tmp_path, ["gone"])
    result = kurstack("stress", CASES / "cells.spice", "--deck", CASES / "partial.spice",
                      "--header", CASES / "stand_in.spice", "--dir", tmp_path / "partial")
    assert result.returncode != 0
    assert "no voltage of node xfollow.src" in result.stderr


def test_missing_body_voltage_fails(limits):
    devices = [mos("xa", THICK), mos("xm", NFET)]
    volts = {**nodes("xa", d=1.0, g=1.0, s=0.0, b=0.0), **nodes("xm", d=1.0, g=1.0, s=0.0)}
    with pytest.raises(DesignError, match="no voltage of node xm.b"):
        stress.assess(devices, limits, {"normal": volts})


def test_garbled_raw_fails(tmp_path):
    good = ["Title: case", "Plotname: Operating Point", "Flags: real", "No. Variables: 2", "No. Points: 1",
            "Variables:", "\t0\tv(a)\tvoltage", "\t1\tv(b)\tvoltage", "Values:", " 0\t1.0", "\t2.0"]
    path = tmp_path / "state.raw"
    path.write_text("\n".join(good) + "\n")
    assert read_raw(path)["v(b)"][0] == 2.0
    for garbled in (good[:-1], good[:3] + good[4:], good[:-1] + ["\t2.0x"], good[:8] + ["Binary:"]):
        path.write_text("\n".join(garbled) + "\n")
        with pytest.raises(DesignError):
            read_raw(path)


def test_limit_table_must_be_whole(tmp_path):
    with pytest.raises(DesignError, match="not found"):
        stress.load_limits(tmp_path / "absent.toml")
    text = stress.LIMITS.read_text()
    path = tmp_path / "limits.toml"
    path.write_text(text[:text.index("[thick]")] + text[text.index("[mim]"):])
    with pytest.raises(DesignError, match=r"no class \[thick\]"):
        stress.load_limits(path)
    result = kurstack("stress", CASES / "cells.spice", "--deck", CASES / "partial.spice", "--header",
                      CASES / "stand_in.spice", "--dir", tmp_path / "run", "--limits", tmp_path / "absent.toml")
    assert result.returncode != 0 and "limit table not found" in result.stderr


# ngspice runs

@pytest.fixture(scope="module")
def tied(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tied")
    result = kurstack("stress", CASES / "cells.spice", "--deck", CASES / "tied.spice", "--corner", "tt",
                      "--dir", folder)
    assert result.returncode == 0, result.stderr
    return result.stdout, folder


def test_tied_body_keeps_the_margin(tied):
    output, _ = tied
    figures = ngspice.printed(output)
    assert figures["violations"] == 0
    assert figures["margin_mv"] == pytest.approx(150, abs=1e-3)
    counts = [figures[name] for name in ("devices", "states", "passed_over_r", "passed_over_c")]
    assert counts == [3, 2, 2, 0]
    assert "smallest margin: normal xpair.xthin vgs 1.8000 V at op, limit 1.95 V" in output.splitlines()


def test_tied_body_sits_on_the_thick_forward_limit(tied):
    output, _ = tied
    assert ngspice.printed(output)["forward_thick_n_mv"] == 0
    line = "largest forward bias, thick n: 0.0000 V at normal xpair.xthick vbs_forward op, limit 0 V"
    assert line in output.splitlines()
    assert "largest forward bias, thin p: no device in the netlist" in output.splitlines()


def test_vgs_agrees_with_ngspice(tied, limits):
    _, folder = tied
    vectors = read_raw(folder / "state_ramp.raw")
    point = int(abs(vectors["time"] - 10e-6).argmin())
    assert vectors["time"][point] == pytest.approx(10e-6, abs=1e-12)
    devices, _ = stress.reach([CASES / "cells.spice"], CASES / "tied.spice", limits)
    follower = next(device for device in devices if device.name == "xfollow.xm1")
    table, _ = stress.node_table(vectors, "ramp")
    found = {rule.pair: values for rule, values in stress.pair_values(follower, limits, table)}
    printed = ngspice.printed((folder / "ngspice.log").read_text())["vgs_ramp"]
    assert 0.5 < printed < 1.5
    assert found["vgs"][point] == pytest.approx(printed, abs=1e-3)


def test_thin_inverter_and_body_on_source_clamps_fail(tmp_path, limits):
    corner = next(entry for entry in load_corners(stress.CORNERS) if entry.name == "tt")
    header = tmp_path / "header.spice"
    header.write_text(stress.corner_header(corner))
    report = stress.check([CASES / "cells.spice"], CASES / "overload.spice", header, tmp_path / "run")
    found = pairs(report.violations)
    assert {("xinv.xn", "vds"), ("xinv.xp", "vgs")} <= set(found)
    assert {("xclamp.xa", "vbd_forward"), ("xclamp.xb", "vbd_forward")} <= set(found)
    assert not [pair for pair in found if pair[0] == "xiso" or pair[1] == "vbs_forward"]


# design review S6: the operating point breaks Kirchhoff's current law at the clamp's anode
def test_kit_diode_does_not_solve(tmp_path):
    corner = next(corner for corner in load_corners(ROOT / "signoff" / "opamp33.limits.toml")
                  if corner.name == "tt")
    lines = (ROOT / "tests" / "cases" / "stress" / "diode_trap.spice").read_text().splitlines()
    text = ngspice.run("\n".join([lines[0], header(corner), *lines[1:], ".end", ""]), tmp_path)
    figures = ngspice.printed(text)
    assert abs(figures["anode_ua"] - figures["cathode_ua"]) > 1.0
    assert figures["anode_v"] != pytest.approx(1.65, abs=1e-3)
