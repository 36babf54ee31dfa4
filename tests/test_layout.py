import json

import klayout.db as db
import pytest
from matplotlib import image

from kurstack.design import load_sizes
from kurstack.layout import LayoutError, input_cell, run_magic, write_layout
from kurstack.layout.magic import Mos, Script, grow
from kurstack.layout.picture import draw_png
from kurstack.layout.input_cell import Snake
from conftest import layer_region



def script(tmp_path, body):
    path = tmp_path / "cell.tcl"
    path.write_text(f"load cell\n{body}\nsave cell\ngds write {tmp_path / 'cell.gds'}\nquit -noprompt\n")
    return path


def test_clean_script_runs(tmp_path):
    run_magic(script(tmp_path, "box values 0 0 100 100\npaint metal1"), tmp_path / "run", "cell")
    assert (tmp_path / "cell.gds").is_file()


def test_unknown_layer_fails(tmp_path):
    with pytest.raises(LayoutError, match="Unrecognized layer"):
        run_magic(script(tmp_path, "box values 0 0 100 100\npaint nokitlayer"), tmp_path / "run", "cell")


def test_missing_subcell_fails(tmp_path):
    with pytest.raises(LayoutError, match="couldn't be read"):
        run_magic(script(tmp_path, "getcell nosuchcell child 0 0 parent 0 0"), tmp_path / "run", "cell")


def test_failed_command_fails(tmp_path):
    with pytest.raises(LayoutError):
        run_magic(script(tmp_path, "no_such_command 1 2"), tmp_path / "run", "cell")


def test_snake_is_measured_as_the_schematic_length():
    snake = Snake.fitted(135.0, 0.35, 22.0)
    assert (snake.count, snake.segment) == (27, 4.83)
    assert snake.measured() == pytest.approx(135.0, rel=0.002)
    assert 2 * snake.half_width <= 22.0


def test_snake_needs_room_for_three_segments():
    with pytest.raises(LayoutError, match="does not fit"):
        Snake.fitted(135.0, 0.35, 2.0)


def test_bleed_width_must_be_a_kit_width(sizes33, tmp_path):
    design = load_sizes(sizes33)["cells"]
    design["input"]["bleed"]["w"] = 0.5
    with pytest.raises(LayoutError, match="only 0.35"):
        input_cell.draw(design, tmp_path / "cell.gds")


def test_bleeds_lie_on_the_substrate_below_the_wells(sizes33, tmp_path):
    write_layout(sizes33, tmp_path, ["opamp33_input"])
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "opamp33_input.gds"))

    def region(layer, datatype):
        return layer_region(layout, "opamp33_input", layer, datatype)

    bodies, nwell, dnwell = region(66, 13), region(64, 20), region(64, 18)
    assert bodies.count() == 2
    assert (bodies & (nwell + dnwell)).is_empty()
    assert bodies.bbox().top < nwell.bbox().bottom

    record = json.loads((tmp_path / "gds" / "opamp33_input.rings.json").read_text())
    enclosed = {device["name"] for ring in record["rings"] for device in ring["devices"]}
    assert not enclosed & {"RB1", "RB2"}


MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
          "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
CONTACTS = ((True, False), (False, True), (True, True))


@pytest.fixture(scope="module")
def gencells(tmp_path_factory):
    """Every model with each choice of gate-contact sides, placed through magic.Script."""
    folder = tmp_path_factory.mktemp("gencells")
    script = Script("gencells")
    devices = []
    for row, model in enumerate(MODELS):
        for column, (top, bottom) in enumerate(CONTACTS):
            mos = Mos(model, 2.0, 0.5 + 0.5 * column, 2 + column, x=8.0 * column, y=6.0 * row,
                      top=top, bottom=bottom, name=f"D{row}{column}")
            script.mos(mos)
            devices.append(mos)
    (folder / "cell.tcl").write_text(script.text(folder / "cell.gds"))
    run_magic(folder / "cell.tcl", folder / "run", "gencells")
    layout = db.Layout()
    layout.read(str(folder / "cell.gds"))
    return layout, devices


def layer_box(layout, layer, datatype, near):
    region = db.Region(layout.cell("gencells").begin_shapes_rec(layout.layer(layer, datatype)))
    window = db.Region(db.DBox(*near).to_itype(layout.dbu))
    box = (region.merged() & window).bbox().to_dtype(layout.dbu)
    return tuple(round(value, 3) for value in (box.left, box.bottom, box.right, box.top))


@pytest.mark.parametrize("row", range(len(MODELS)))
@pytest.mark.parametrize("column", range(len(CONTACTS)))
def test_mos_outline_matches_the_gencell(gencells, row, column):
    layout, devices = gencells
    mos = devices[row * len(CONTACTS) + column]
    near = grow(mos.outline(), 0.6)

    assert layer_box(layout, 65, 20, near) == pytest.approx(mos.diff(), abs=1e-3)
    poly, outline = layer_box(layout, 66, 20, near), mos.outline()
    assert (poly[1], poly[3]) == pytest.approx((outline[1], outline[3]), abs=1e-3)
    for side, present in ((1, mos.top), (-1, mos.bottom)):
        if present:
            contacts = mos.gate_li(side)
            band = (contacts[0] - 0.01, contacts[1] - 0.01, contacts[2] + 0.01, contacts[3] + 0.01)
            found = layer_box(layout, 66, 44, band)
            assert (found[1], found[3]) == pytest.approx((contacts[1], contacts[3]), abs=1e-3)


def test_picture_keeps_the_cell_aspect(sizes33, tmp_path):
    written = write_layout(sizes33, tmp_path, ["opamp33_load"])
    picture = tmp_path / "plots" / "layout-opamp33_load.png"
    assert picture in written

    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "opamp33_load.gds"))
    box = layout.cell("opamp33_load").dbbox()
    height, width = image.imread(picture).shape[:2]
    assert width == 1200
    assert height == pytest.approx(1200 * box.height() / box.width(), abs=1)


def test_picture_of_a_missing_gds_fails(tmp_path):
    with pytest.raises(LayoutError, match="no GDS file"):
        draw_png(tmp_path / "none.gds", "opamp33_load", tmp_path / "none.png")


def test_picture_of_a_missing_cell_fails(sizes33, tmp_path):
    write_layout(sizes33, tmp_path, ["opamp33_load"])
    with pytest.raises(LayoutError, match="no drawn cell no_such_cell"):
        draw_png(tmp_path / "gds" / "opamp33_load.gds", "no_such_cell", tmp_path / "none.png")
