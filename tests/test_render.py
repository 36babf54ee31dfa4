import json
import re

import pytest

from kurstack.design import DesignError, load_sizes
from kurstack.render import render_cells

from conftest import netlist_devices


def test_cells_carry_the_sizes(sizes33, tmp_path):
    cells = load_sizes(sizes33)["cells"]
    render_cells(sizes33, tmp_path)
    pair = cells["input"]["pair"]

    cell = netlist_devices((tmp_path / "opamp33_input.spice").read_text())
    assert cell["M1"]["nets"] == {"N1 INN TAIL TAIL"}
    assert cell["M2"]["nets"] == {"N2 INP TAIL TAIL"}
    assert cell["M1"]["width"] == pytest.approx(pair["w"] * pair["fingers"] * pair["units"])
    assert cell["M1"]["width"] == cell["M2"]["width"]
    assert cell["M3"]["nets"] == {"MIR VBC2 N1 N1"}
    assert cell["M4"]["nets"] == {"OUT1 VBC2 N2 N2"}
    assert cell["M3"]["model"] == {"sky130_fd_pr__nfet_g5v0d10v5"}

    load = netlist_devices((tmp_path / "opamp33_load.spice").read_text())
    assert load["M5"]["nets"] == {"LA MIR VDDH VDDH"}
    assert load["M6"]["nets"] == {"LB MIR VDDH VDDH"}
    assert load["M7"]["nets"] == {"MIR VBP LA VDDH"}
    assert load["M8"]["nets"] == {"OUT1 VBP LB VDDH"}
    assert load["MC5"]["nets"] == {"LA LA VDDH VDDH"}
    assert load["MC6"]["nets"] == {"LB LB VDDH VDDH"}


def test_mirror_ratios_repeat_the_unit(sizes33, tmp_path):
    render_cells(sizes33, tmp_path)
    bias = netlist_devices((tmp_path / "opamp33_bias.spice").read_text())
    out = netlist_devices((tmp_path / "opamp33_out.spice").read_text())
    assert bias["M0"]["width"] == pytest.approx(7 * bias["MB0"]["width"])
    assert bias["MN0"]["width"] == pytest.approx(bias["MB0"]["width"])
    assert out["M10"]["width"] == pytest.approx(30 * bias["MBH"]["width"])
    assert bias["M0C"]["width"] == pytest.approx(7 * bias["MR0C"]["width"])
    assert bias["MR3"]["nets"] == {"VBC2 VBC2 Y2 Y2"}
    assert bias["MR1"]["nets"] == {"Y2 VBC2 TAIL TAIL"}


def test_no_multiplier_and_only_kit_devices(sizes33, tmp_path):
    for path in render_cells(sizes33, tmp_path):
        text = path.read_text()
        assert not re.search(r"\bm\s*=", text, re.I), path.name
        for line in text.splitlines():
            if line.startswith("X") and not line.startswith("x"):
                assert "sky130_fd_pr__" in line, line


def test_dummies_are_shorted(sizes33, tmp_path):
    render_cells(sizes33, tmp_path)
    assert netlist_devices((tmp_path / "opamp33_input.spice").read_text())["MD"]["nets"] == {"TAIL TAIL TAIL TAIL"}
    assert netlist_devices((tmp_path / "opamp33_load.spice").read_text())["MD"]["nets"] == {"VDDH VDDH VDDH VDDH"}


def test_missing_sizes_fail(tmp_path):
    with pytest.raises(DesignError, match="not found"):
        load_sizes(tmp_path / "nothing.json")


def test_garbled_sizes_fail(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text('{"cells": {"input": ')
    with pytest.raises(DesignError):
        load_sizes(path)


def test_missing_size_fails(sizes33, tmp_path):
    sizes = json.loads(sizes33.read_text())
    del sizes["cells"]["input"]["pair"]["l"]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizes))
    with pytest.raises(DesignError, match="input.pair lacks l"):
        load_sizes(path)


def test_zero_width_fails(sizes33, tmp_path):
    sizes = json.loads(sizes33.read_text())
    sizes["cells"]["load"]["mirror"]["w"] = 0.0
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizes))
    with pytest.raises(DesignError, match="not positive"):
        load_sizes(path)


def test_command_line_reports_missing_sizes(tmp_path, capsys):
    from kurstack.cli import main

    assert main(["render", str(tmp_path / "nothing.json"), "--out", str(tmp_path)]) == 2
    assert "not found" in capsys.readouterr().err


def test_clamps_sit_in_a_well_on_the_lower_gate(sizes33, tmp_path):
    render_cells(sizes33, tmp_path)
    protect = netlist_devices((tmp_path / "opamp33_protect.spice").read_text())
    assert protect["MCP"]["nets"] == {"GP GP GN CW"}
    assert protect["MCN"]["nets"] == {"GN GN GP CW"}
    # each selector conducts when the other gate is the higher, so CW follows the lower gate
    assert protect["MWP"]["nets"] == {"CW GN GP CW"}
    assert protect["MWN"]["nets"] == {"CW GP GN CW"}


def test_every_p_plus_node_has_a_power_down_switch(sizes33, tmp_path):
    from kurstack import stress

    netlists = render_cells(sizes33, tmp_path)
    deck = tmp_path / "top.spice"
    deck.write_text("* top\nxdut INP INN OUT IBIAS VDDH VDDL VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 opamp33\n"
                    ".control\nop\nwrite state_op.raw\n.endc\n.end\n")
    _, design = stress.read(netlists, deck)
    devices, _ = stress.flatten(design, stress.load_limits())
    pfets = [device for device in devices if "pfet" in device.model]
    switches = [device for device in devices if device.name.split(".")[-1].startswith("xmq")]
    bridge = [device for device in switches if device.name.endswith(".xmqb_00")]
    assert [(device.nets["d"], device.nets["g"], device.nets["s"]) for device in bridge] == [("xdut.out1", "xdut.pd", "out")]
    grounded = [device for device in switches if device not in bridge]
    assert grounded and all(device.nets["g"] == "xdut.pd" and device.nets["s"] == "vss" for device in grounded)
    switched = {device.nets["d"] for device in grounded}

    # the detector's own drain is PD, which its well on HOLD keeps below HOLD
    held = {device.nets["b"] for device in pfets if device.nets["b"] not in ("vddh", "vddl")}
    assert held == {"xdut.xpower.hold"}
    p_plus = {device.nets[terminal] for device in pfets if device.nets["b"] == "vddh" for terminal in "ds"}
    assert p_plus - {"vddh"} <= switched
    assert {"xdut.vbc1", "xdut.vbnh", "xdut.out1", "out"} <= switched
    assert {"xdut.xtrim.gb", "xdut.xtrim.pa", "xdut.xtrim.x", "xdut.xtrim.d"} <= switched

    # Known gap: the trim inverters' outputs on VDDL have no power-down switch yet. The check
    # fails once one is added, so that the gap is taken off this list.
    on_vddl = [device for device in pfets if device.nets["b"] == "vddl"]
    assert sorted(device.name for device in on_vddl) == [f"xdut.xtrim.xmip{bit}_00" for bit in range(5)]
    unswitched = {f"xdut.xtrim.trimb{bit}" for bit in range(5)}
    assert {device.nets[terminal] for device in on_vddl for terminal in "ds"} - {"vddl"} == unswitched
    assert not unswitched & switched
