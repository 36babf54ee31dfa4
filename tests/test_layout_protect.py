import json
import subprocess
import sys

import klayout.db as db
import pytest

from kurstack.design import load_sizes
from kurstack.layout import LayoutError, protect_cell, write_layout
from conftest import layer_region


CLAMPS = {"MWN", "MCP", "MCN", "MWP"}


@pytest.fixture(scope="module")
def drawn(sizes33, tmp_path_factory):
    folder = tmp_path_factory.mktemp("protect")
    write_layout(sizes33, folder, ["opamp33_protect"])
    return folder / "gds" / "opamp33_protect.gds", folder / "gds" / "opamp33_protect.rings.json"


def test_rings_are_recorded_round_the_clamps(drawn):
    gds, record = drawn
    rings = json.loads(record.read_text())["rings"]
    assert [(ring["name"], ring["type"], ring["net"]) for ring in rings] == [
        ("clamps", "ptap", "CW"), ("isolation", "ntap", "VDDH")]
    for ring in rings:
        assert {device["name"] for device in ring["devices"]} == CLAMPS

    result = subprocess.run([sys.executable, "-m", "kurstack", "guardring", str(gds), str(record)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_resistors_lie_on_the_substrate_and_clamps_in_deep_nwell(drawn):
    gds, _ = drawn
    layout = db.Layout()
    layout.read(str(gds))

    def region(layer, datatype):
        return layer_region(layout, "opamp33_protect", layer, datatype)

    bodies, nwell, dnwell = region(66, 13), region(64, 20), region(64, 18)
    gates = region(66, 20) & region(65, 20)
    assert bodies.count() == 2
    assert (bodies & (nwell + dnwell)).is_empty()
    assert not gates.is_empty()
    assert (gates - dnwell).is_empty()
    assert (gates & nwell).is_empty()


def test_odd_clamp_fingers_fail(sizes33, tmp_path):
    design = load_sizes(sizes33)["cells"]
    design["protect"]["clamp"]["fingers"] = 3
    with pytest.raises(LayoutError, match="even"):
        protect_cell.draw(design, tmp_path / "cell.gds")


def test_resistor_width_must_be_a_kit_width(sizes33, tmp_path):
    design = load_sizes(sizes33)["cells"]
    design["protect"]["resistor"]["w"] = 5.0
    with pytest.raises(LayoutError, match="only 0.35"):
        protect_cell.draw(design, tmp_path / "cell.gds")
