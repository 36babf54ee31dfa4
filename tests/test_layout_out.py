import klayout.db as db
import pytest

from kurstack.design import load_sizes
from kurstack.guardring import check_ring, read_layers
from kurstack.layout import LayoutError, out_cell
from conftest import drawn_cell


MET2, MET2_LABEL = (69, 20), (69, 5)
DIFF, NWELL = (65, 20), (64, 20)


@pytest.fixture(scope="module")
def drawn(sizes33, tmp_path_factory):
    return drawn_cell(sizes33, tmp_path_factory.mktemp("out"), "opamp33_out")


def test_rings_are_recorded_and_closed(drawn):
    layout, record = drawn
    rings = {ring["name"]: ring for ring in record["rings"]}
    assert {name: (ring["type"], ring["net"]) for name, ring in rings.items()} == {
        "sink": ("ptap", "VSS"), "driver": ("ntap", "VDDH")}
    assert [device["name"] for device in rings["driver"]["devices"]] == ["M9_0", "M9_1", "M9_2"]
    assert [device["name"] for device in rings["sink"]["devices"]] == ["M10_0", "M10_1"]

    layers = read_layers(layout, layout.cell("opamp33_out"))
    for ring in rings.values():
        assert check_ring(layers, ring, layout.dbu) is None


def test_rows_keep_every_finger():
    assert out_cell.split(55, out_cell.ROW_FINGERS) == [19, 18, 18]
    assert out_cell.split(30, out_cell.ROW_FINGERS) == [15, 15]
    assert out_cell.split(20, out_cell.ROW_FINGERS) == [20]
    assert out_cell.split(21, out_cell.ROW_FINGERS) == [11, 10]


@pytest.mark.parametrize("key, field, value, message", [
    ("sink", "w", 1.95, "no room for two met2 bands"),
    ("driver", "w", 1.95, "no room for two met2 bands"),
    ("sink", "model", "sky130_fd_pr__nfet_01v8", "not a thick-oxide device"),
])
def test_sizes_the_cell_cannot_draw_are_refused(sizes33, tmp_path, key, field, value, message):
    design = load_sizes(sizes33)["cells"]
    design["out"][key][field] = value
    with pytest.raises(LayoutError, match=message):
        out_cell.draw(design, tmp_path / "cell.gds")


def test_narrowest_device_is_drawn(sizes33, tmp_path):
    design = load_sizes(sizes33)["cells"]
    design["out"]["sink"]["w"] = out_cell.MIN_WIDTH
    out_cell.draw(design, tmp_path / "cell.gds")


def out_metal(layout):
    cell = layout.cell("opamp33_out")
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*MET2))).merged()
    labels = [shape.text for shape in cell.shapes(layout.layer(*MET2_LABEL)).each()
              if shape.is_text() and shape.text.string == "OUT"]
    assert len(labels) == 1
    point = labels[0].trans.disp
    touched = [polygon for polygon in metal.each() if polygon.inside(db.Point(point.x, point.y))]
    assert len(touched) == 1
    return db.Region(touched[0])


def test_out_bus_is_as_wide_as_drawn(drawn):
    layout, _ = drawn
    bus = out_metal(layout)
    chosen = round(out_cell.OUT_WIDTH / layout.dbu)
    assert bus.width_check(chosen).is_empty()
    assert not bus.width_check(chosen + 10).is_empty()

    # one piece of met2 over the diffusion of both blocks
    cell = layout.cell("opamp33_out")
    diffusion = db.Region(cell.begin_shapes_rec(layout.layer(*DIFF))).merged()
    nwell = db.Region(cell.begin_shapes_rec(layout.layer(*NWELL))).merged()
    assert not (bus & diffusion & nwell).is_empty()
    assert not (bus & (diffusion - nwell)).is_empty()
