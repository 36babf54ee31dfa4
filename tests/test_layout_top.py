import json
import shutil

import klayout.db as db
import pytest

from kurstack.design import load_sizes
from kurstack.layout import LayoutError, top_cell, write_layout


CELL = "opamp33"
CELLS = set(top_cell.SUBCELLS)
LABEL_LAYERS = {(70, 5): "met3", (71, 5): "met4"}
MET4, CAPM = (71, 20), (89, 44)
EDGE = 0.5


@pytest.fixture(scope="module")
def drawn(sizes33, tmp_path_factory):
    folder = tmp_path_factory.mktemp("top")
    write_layout(sizes33, folder)
    layout = db.Layout()
    layout.read(str(folder / "gds" / f"{CELL}.gds"))
    record = json.loads((folder / "gds" / f"{CELL}.rings.json").read_text())
    return layout, layout.cell(CELL), record, folder


def own_texts(layout, cell):
    texts = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            texts.append(((info.layer, info.datatype), shape.text))
    return texts


def instance_region(layout, instance, layer):
    region = db.Region(instance.cell.begin_shapes_rec(layout.layer(*layer)))
    return region.transformed(instance.cplx_trans).merged()


def test_top_places_every_cell_once_and_records_no_rings(drawn):
    layout, cell, record, _ = drawn
    names = [instance.cell.name for instance in cell.each_inst()]
    assert sorted(names) == sorted(CELLS)
    assert record == {"cell": CELL, "rings": []}


def test_every_pin_is_labelled_once_on_met3_or_met4_at_the_edge(drawn):
    layout, cell, _, _ = drawn
    box = cell.dbbox()
    texts = own_texts(layout, cell)
    assert sorted(text.string for _, text in texts) == sorted(top_cell.PINS)
    for layer, text in texts:
        assert layer in LABEL_LAYERS, text.string
        x, y = text.x * layout.dbu, text.y * layout.dbu
        reach = min(x - box.left, box.right - x, y - box.bottom, box.top - y)
        assert reach <= EDGE, f"{text.string} is {reach:.2f} um from the edge"


def test_no_met4_over_the_compensation(drawn):
    layout, cell, _, _ = drawn
    comp = next(instance for instance in cell.each_inst() if instance.cell.name == "opamp33_comp")
    metal = db.Region(cell.shapes(layout.layer(*MET4)))
    for instance in cell.each_inst():
        if instance.cell.name != "opamp33_comp":
            metal += instance_region(layout, instance, MET4)
    assert not metal.is_empty()
    assert (metal & db.Region(comp.bbox())).is_empty()


def test_supply_straps_keep_off_every_mim(drawn):
    layout, cell, _, _ = drawn
    straps = db.Region(cell.shapes(layout.layer(*MET4))).merged()
    plates = db.Region()
    for instance in cell.each_inst():
        plates += instance_region(layout, instance, CAPM)
    assert plates.count() >= 3
    assert (straps & plates.sized(round(1.0 / layout.dbu))).is_empty()


def test_a_missing_cell_is_refused(drawn, sizes33, tmp_path):
    for cell in CELLS - {"opamp33_comp"}:
        shutil.copy(drawn[3] / "gds" / f"{cell}.gds", tmp_path)
    design = load_sizes(sizes33)["cells"]
    with pytest.raises(LayoutError, match="opamp33_comp.gds is missing"):
        top_cell.draw(design, tmp_path / f"{CELL}.gds")


@pytest.mark.parametrize("y, lands", [(33.39, True), (33.395, False)])
def test_a_pad_must_lie_on_its_port(drawn, y, lands):
    folder = drawn[3] / "gds"
    placed = top_cell.Placed("opamp33_input", folder).put(0.0, 0.0)
    if lands:
        assert placed.lands("MIR", 38.0, y, 0.32) == (38.0, y)
    else:
        with pytest.raises(LayoutError, match="misses MIR"):
            placed.lands("MIR", 38.0, y, 0.32)


def test_lef_view_names_every_pin_and_its_generator(drawn):
    layout, cell, _, folder = drawn
    text = (folder / "lef" / f"{CELL}.lef").read_text()
    assert text.startswith("# LEF view of opamp33, written by Magic's lef write from the Tcl that"
                           " kurstack.layout.top_cell\n")
    box = cell.dbbox()
    assert "MACRO opamp33\n" in text
    assert f"  SIZE {box.width():.3f} BY {box.height():.3f} ;\n" in text
    pins = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert sorted(pins) == sorted(top_cell.PINS)


def test_missing_lef_fails(drawn, sizes33, tmp_path, monkeypatch):
    _, _, _, folder = drawn
    shutil.copytree(folder / "gds", tmp_path / "gds")
    monkeypatch.setattr(top_cell, "lef_view", lambda gds_path: tmp_path / "elsewhere" / "opamp33.lef")
    (tmp_path / "elsewhere").mkdir()
    with pytest.raises(LayoutError, match="magic wrote no .*lef/opamp33.lef"):
        write_layout(sizes33, tmp_path, [CELL])
