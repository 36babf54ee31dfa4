import klayout.db as db
import pytest

from kurstack.design import load_sizes
from kurstack.guardring import check_ring, read_layers
from kurstack.layout import LayoutError, power_cell
from conftest import drawn_cell


MET2, MET2_LABEL, MET4, CAPM = (69, 20), (69, 5), (71, 20), (89, 44)
SWITCHES = ["MH", "MDN", "MQMIR", "MQLA", "MQLB", "MQOUT1", "MQB", "MQOUT"]


@pytest.fixture(scope="module")
def drawn(sizes33, tmp_path_factory):
    layout, record = drawn_cell(sizes33, tmp_path_factory.mktemp("power"), "opamp33_power")
    return layout, layout.cell("opamp33_power"), record


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def test_rings_are_recorded_and_closed(drawn):
    layout, cell, record = drawn
    rings = {ring["name"]: ring for ring in record["rings"]}
    assert {name: (ring["type"], ring["net"]) for name, ring in rings.items()} == {
        "switches": ("ptap", "VSS"), "detector": ("ntap", "HOLD")}
    assert [device["name"] for device in rings["switches"]["devices"]] == SWITCHES
    assert [device["name"] for device in rings["detector"]["devices"]] == ["MDP"]

    layers = read_layers(layout, cell)
    for ring in rings.values():
        assert check_ring(layers, ring, layout.dbu) is None


@pytest.mark.parametrize("key, field, value, message", [
    ("discharge", "units", 2, "has 2 fingers"),
    ("hold_capacitor", "w", 30.5, "from 2 to 30 um"),
    ("hold_capacitor", "l", 1.95, "from 2 to 30 um"),
    ("detector", "model", "sky130_fd_pr__nfet_g5v0d10v5", "not sky130_fd_pr__pfet_g5v0d10v5"),
    ("bridge", "model", "sky130_fd_pr__nfet_01v8", "not sky130_fd_pr__nfet_g5v0d10v5"),
])
def test_sizes_the_cell_cannot_draw_are_refused(sizes33, tmp_path, key, field, value, message):
    design = load_sizes(sizes33)["cells"]
    design["power"][key][field] = value
    with pytest.raises(LayoutError, match=message):
        power_cell.draw(design, tmp_path / "cell.gds")


def test_switch_drains_reach_the_right_edge(drawn):
    layout, cell, _ = drawn
    metal = region(layout, cell, MET2)
    edge = cell.bbox().right
    texts = cell.shapes(layout.layer(*MET2_LABEL)).each()
    labels = {shape.text.string: shape.text.trans.disp for shape in texts if shape.is_text()}
    for net in power_cell.DRAIN_PORTS:
        point = db.Point(labels[net].x, labels[net].y)
        pieces = [polygon for polygon in metal.each() if polygon.inside(point)]
        assert len(pieces) == 1, net
        assert pieces[0].bbox().right == edge, net


def test_met4_stays_on_the_capacitor(drawn):
    layout, cell, _ = drawn
    metal = region(layout, cell, MET4)
    plate = region(layout, cell, CAPM).bbox()
    # the top plate with its exit, and the generator's own bottom-plate contact
    assert metal.count() == 2
    assert metal.bbox().right <= plate.right + round(power_cell.MIM_END / layout.dbu)
    assert metal.bbox().left >= plate.left
