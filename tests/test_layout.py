import json

import klayout.db as db
import pytest

from kurstack.design import load_sizes
from kurstack.layout import LayoutError, input_cell, run_magic, write_layout
from kurstack.layout.input_cell import Snake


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
    cell = layout.cell("opamp33_input")

    def region(layer, datatype):
        return db.Region(cell.begin_shapes_rec(layout.layer(layer, datatype))).merged()

    bodies, nwell, dnwell = region(66, 13), region(64, 20), region(64, 18)
    assert bodies.count() == 2
    assert (bodies & (nwell + dnwell)).is_empty()
    assert bodies.bbox().top < nwell.bbox().bottom

    record = json.loads((tmp_path / "gds" / "opamp33_input.rings.json").read_text())
    enclosed = {device["name"] for ring in record["rings"] for device in ring["devices"]}
    assert not enclosed & {"RB1", "RB2"}
