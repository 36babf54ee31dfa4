import klayout.db as db
import pytest

from kurstack.design import load_sizes
from kurstack.layout import LayoutError, comp_cell
from conftest import drawn_cell


CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
LI1, MET1, MET2, MET3, MET4, MIMCAP = (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)


@pytest.fixture(scope="module")
def drawn(sizes33, tmp_path_factory):
    return drawn_cell(sizes33, tmp_path_factory.mktemp("comp"), "opamp33_comp")


def shapes(layout, layer, capacitor):
    """Shapes of one layer drawn by the capacitor's generator, or by anything else in the cell."""
    region = db.Region()
    found = layout.find_layer(*layer)
    if found is None:
        return region
    shape = layout.cell("opamp33_comp").begin_shapes_rec(found)
    while not shape.at_end():
        owner = layout.cell(shape.cell_index()).name
        if owner.startswith(CAPACITOR) == capacitor:
            region.insert(shape.shape().polygon.transformed(shape.trans()))
        shape.next()
    return region.merged()


def test_cell_is_drawn_without_rings(drawn):
    layout, record = drawn
    assert layout.cell("opamp33_comp") is not None
    assert record == {"cell": "opamp33_comp", "rings": []}


def test_capacitor_units_add_up_to_the_schematic_area(drawn, sizes33):
    layout, _ = drawn
    capacitor = load_sizes(sizes33)["cells"]["comp"]["capacitor"]
    units = shapes(layout, MIMCAP, capacitor=True)
    assert units.count() >= 2
    drawn_area = units.area() * layout.dbu ** 2
    assert drawn_area == pytest.approx(capacitor["w"] * capacitor["l"], rel=0.01)


def test_nothing_runs_under_or_over_the_capacitor(drawn):
    layout, _ = drawn
    plates = shapes(layout, MET3, capacitor=True)
    assert not plates.is_empty()

    below = shapes(layout, LI1, False) + shapes(layout, MET1, False) + shapes(layout, MET2, False)
    below += shapes(layout, LI1, True) + shapes(layout, MET1, True) + shapes(layout, MET2, True)
    assert (below & plates).is_empty()

    # the top-plate lead meets the generator's strip beyond the plates
    wiring = shapes(layout, MET4, capacitor=False)
    assert not wiring.is_empty()
    assert (wiring & plates).is_empty()
    assert not (wiring & shapes(layout, MET4, capacitor=True)).is_empty()


def test_resistor_width_must_be_a_kit_width(sizes33, tmp_path):
    design = load_sizes(sizes33)["cells"]
    design["comp"]["resistor"]["w"] = 1.0
    with pytest.raises(LayoutError, match="only 0.35"):
        comp_cell.draw(design, tmp_path / "cell.gds")


def test_capacitor_units_at_the_smallest_side():
    assert comp_cell.CapColumn(CAPACITOR, 2 * 2.0 ** 2).side == 2.0
    with pytest.raises(LayoutError, match="equal units"):
        comp_cell.CapColumn(CAPACITOR, 2 * 1.99 ** 2)


@pytest.mark.parametrize("area, count", [(2 * 30.0 ** 2, 2), (2 * 30.0 ** 2 + 1.0, 3)])
def test_capacitor_units_never_exceed_the_largest_side(area, count):
    column = comp_cell.CapColumn(CAPACITOR, area)
    assert column.count == count
    assert column.side <= comp_cell.CAP_MAX_SIDE
    assert column.area() == pytest.approx(area, rel=0.01)
