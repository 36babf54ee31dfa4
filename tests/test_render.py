import re
from pathlib import Path

import pytest

from kurstack.design import DesignError, load_design
from kurstack.render import render_cells

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "opamp33.toml"


def devices(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"X(\S+)_\d+ (.+) (sky130_fd_pr__\S+) W=(\S+) L=(\S+) nf=1$", line)
        if match:
            name, nets, model, w, l = match.groups()
            entry = found.setdefault(name, {"nets": set(), "model": model, "w": 0.0, "l": set()})
            entry["nets"].add(nets)
            entry["w"] += float(w)
            entry["l"].add(float(l))
    return found


def test_cells_carry_the_design_sizes(tmp_path):
    design = load_design(DESIGN)
    render_cells(DESIGN, tmp_path)
    pair = design["input"]["pair"]

    cell = devices((tmp_path / "opamp33_input.spice").read_text())
    assert cell["M1"]["nets"] == {"N1 INN TAIL TAIL"}
    assert cell["M2"]["nets"] == {"N2 INP TAIL TAIL"}
    assert cell["M1"]["w"] == pytest.approx(pair["w"] * pair["fingers"] * pair["units"])
    assert cell["M1"]["w"] == cell["M2"]["w"]
    assert cell["M3"]["nets"] == {"MIR VBC2 N1 N1"}
    assert cell["M4"]["nets"] == {"OUT1 VBC2 N2 N2"}
    assert cell["M3"]["model"] == "sky130_fd_pr__nfet_g5v0d10v5"

    load = devices((tmp_path / "opamp33_load.spice").read_text())
    assert load["M5"]["nets"] == {"LA MIR VDDH VDDH"}
    assert load["M6"]["nets"] == {"LB MIR VDDH VDDH"}
    assert load["M7"]["nets"] == {"MIR VBP LA VDDH"}
    assert load["M8"]["nets"] == {"OUT1 VBP LB VDDH"}
    assert load["MC5"]["nets"] == {"LA LA VDDH VDDH"}
    assert load["MC6"]["nets"] == {"LB LB VDDH VDDH"}


def test_dummies_are_shorted(tmp_path):
    render_cells(DESIGN, tmp_path)
    assert devices((tmp_path / "opamp33_input.spice").read_text())["MD"]["nets"] == {"TAIL TAIL TAIL TAIL"}
    assert devices((tmp_path / "opamp33_load.spice").read_text())["MD"]["nets"] == {"VDDH VDDH VDDH VDDH"}


def test_missing_design_fails(tmp_path):
    with pytest.raises(DesignError, match="not found"):
        load_design(tmp_path / "nothing.toml")


def test_garbled_design_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[input.pair\nw = 6\n")
    with pytest.raises(DesignError):
        load_design(path)


def test_missing_size_fails(tmp_path):
    path = tmp_path / "opamp33.toml"
    text = DESIGN.read_text().replace("l = 1.25\n", "", 1)
    path.write_text(text)
    with pytest.raises(DesignError, match=r"\[input.pair\] lacks l"):
        load_design(path)


def test_zero_width_fails(tmp_path):
    path = tmp_path / "opamp33.toml"
    path.write_text(DESIGN.read_text().replace("w = 6.0", "w = 0.0", 1))
    with pytest.raises(DesignError, match="not positive"):
        load_design(path)


def test_command_line_reports_a_missing_design(tmp_path, capsys):
    from kurstack.cli import main

    assert main(["render", str(tmp_path / "nothing.toml"), "--out", str(tmp_path)]) == 2
    assert "not found" in capsys.readouterr().err
