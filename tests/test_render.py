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
