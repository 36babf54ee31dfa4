import json
import math
import re
import shutil

import pytest

from kurstack import operating
from kurstack.agreement import compare, loop_check, simulate
from kurstack.design import DesignError, load_corners, read_toml
from kurstack.render import render_cells

from conftest import ROOT


def renamed_copy(sizes_path, name, folder):
    """A design file and a sizing, with the trim design where there is one, that differ from the
    built ones in their name alone. The sizing never reads the name, so the built sizing is copied
    and renamed instead of being sized again, and rendering and simulation take the same path as
    for a sizing of the renamed file."""
    sizes = json.loads(sizes_path.read_text())
    design, count = re.subn(rf'^name = "{sizes["name"]}"$', f'name = "{name}"',
                            (ROOT / sizes["design"]).read_text(), count=1, flags=re.M)
    assert count == 1, f"{sizes['design']} has no name line"
    folder.mkdir(parents=True)
    (folder / f"{name}.toml").write_text(design)
    sizes["name"] = name
    sizes["design"] = str(folder / f"{name}.toml")
    (folder / "sizing.json").write_text(json.dumps(sizes))
    if "trim" in sizes["cells"]:
        shutil.copy(sizes_path.parent / "trim.json", folder / "trim.json")
    return folder / "sizing.json"


def corner_of(sizes_path, name):
    design = read_toml(json.loads(sizes_path.read_text())["design"], "design file")
    return next(corner for corner in load_corners(design["corners"]) if corner.name == name)


@pytest.fixture(scope="module")
def fast(sizes33, tmp_path_factory):
    sizes = renamed_copy(sizes33, "opamp33_fast", tmp_path_factory.mktemp("renamed") / "opamp33_fast")
    render_cells(sizes, sizes.parent)
    return sizes


def test_top_cell_takes_the_design_name(fast, sizes33, tmp_path):
    original = {path.name: path.read_text() for path in render_cells(sizes33, tmp_path)}
    written = {path.name: path.read_text() for path in fast.parent.glob("*.spice")}
    assert set(written) == set(original) - {"opamp33.spice"} | {"opamp33_fast.spice"}
    for name, text in original.items():
        if name != "opamp33.spice":
            assert written[name] == text, name

    top = original["opamp33.spice"]
    top = top.replace("* opamp33: ", "* opamp33_fast: ", 1)
    top = top.replace(".subckt opamp33 ", ".subckt opamp33_fast ", 1)
    top = top.replace(".ends opamp33\n", ".ends opamp33_fast\n", 1)
    assert written["opamp33_fast.spice"] == top
    ports = "INP INN OUT IBIAS VDDH VDDL VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4"
    assert re.search(rf"^\.subckt opamp33_fast {ports}$", top, re.M)


def test_operating_point_of_renamed_design(fast, tmp_path):
    tt = corner_of(fast, "tt")
    result, nodes = simulate(fast, tt, tt.vdd / 2, tmp_path / "op")
    assert {cell for cell, _ in result} >= {"opamp33_input", "opamp33_load", "opamp33_out"}
    assert operating.group_figures(result, "opamp33_input", "M1")["id"] > 0
    assert nodes["supply_current"] > 0


def test_loop_bench_of_renamed_design(fast, tmp_path):
    figures = loop_check(fast, corner_of(fast, "tt"), tmp_path / "loop")
    deck = (tmp_path / "loop" / "loop.spice").read_text()
    assert deck.startswith("* opamp33_fast loop gain")
    assert "xdut INP INN OUT IBIAS VDDH VDDL VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 opamp33_fast" in deck.splitlines()
    assert all(math.isfinite(value) for value in figures.values())
    assert figures["dc_gain_db"] > 0 and figures["ugf_mhz"] > 0


# opamp18 is a single cell, so its devices are looked up in the design-named top cell
def test_agreement_of_renamed_single_cell(sizes18, tmp_path):
    sizes = renamed_copy(sizes18, "opamp18_low", tmp_path / "opamp18_low")
    render_cells(sizes, sizes.parent)
    assert not (tmp_path / "opamp18_low" / "opamp18.spice").exists()
    rows, _ = compare(sizes, tmp_path / "runs")
    assert {device for _, device, *_ in rows} == {"supply", "MB0", "M0", "M1", "M2", "M3", "M4", "M5", "M6"}
    assert all(simulated > 0 for *_, simulated, _, _ in rows)


def test_design_named_after_one_of_its_cells_fails(sizes33, tmp_path):
    sizes = renamed_copy(sizes33, "opamp33_input", tmp_path / "opamp33_input")
    with pytest.raises(DesignError, match="one of its cells"):
        render_cells(sizes, sizes.parent)
