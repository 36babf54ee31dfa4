import json
import shutil
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

from kurstack.design import DesignError, load_sizes
from kurstack.layout import LayoutError, trim_cell, write_layout
from kurstack.layout.magic import Script
from conftest import drawn_cell, layer_region


CELL = "opamp33_trim"
HV_WELL_SPACING = 2.3


@pytest.fixture(scope="module")
def drawn(sizes33, tmp_path_factory):
    return drawn_cell(sizes33, tmp_path_factory.mktemp("trim"), CELL)


def test_cell_is_drawn_with_its_rings(drawn):
    layout, record = drawn
    assert layout.cell(CELL) is not None
    rings = {ring["name"]: ring for ring in record["rings"]}
    assert set(rings) == {"array", "inverters_n", "inverters_p", "mirror", "replica_pair", "cascode_a",
                          "cascode_b", "isolation", "replica_substrate"}
    names = [device["name"] for device in rings["array"]["devices"]]
    assert sum(name.startswith("MU") and not name.startswith("MUD") for name in names) == 31
    assert sum(name.startswith("MUD") for name in names) == 16
    assert sum(name.startswith(("MSA", "MSB")) for name in names) == 62
    assert rings["inverters_p"]["net"] == "VDDL"
    isolated = {device["name"] for device in rings["isolation"]["devices"]}
    assert isolated == {"MCA_00", "MCB_00", "MRA_00", "MRB_00"}


def test_vddl_well_keeps_clear_of_the_other_wells(drawn):
    layout, record = drawn
    cell = layout.cell(CELL)
    wells = layer_region(layout, CELL, 64, 20)
    inverter = next(ring for ring in record["rings"] if ring["name"] == "inverters_p")
    box = db.DBox(*inverter["devices"][0]["box"]).to_itype(layout.dbu)
    vddl = wells.interacting(db.Region(box))
    assert vddl.count() == 1
    others = wells - vddl
    assert not others.is_empty()
    reach = int(round(HV_WELL_SPACING / layout.dbu)) - 1
    assert (others.sized(reach) & vddl).is_empty()


def test_every_group_is_centred_on_the_array():
    left, right = trim_cell.columns(16)
    assert len(left) == len(right) == 26
    assert left[0] == left[-1] == right[0] == right[-1] == "dummy"

    # the right column sits half a pitch higher than the left
    positions = defaultdict(list)
    for k, kind in enumerate(left):
        positions[kind].append((-1.0, float(k)))
    for k, kind in enumerate(right):
        positions[kind].append((1.0, k + 0.5))
    counts = {kind: len(found) for kind, found in positions.items()}
    assert counts == {"bit0": 1, "bit1": 2, "bit2": 4, "bit3": 8, "bit4": 16, "diode": 16, "dummy": 5}
    for kind in ("bit1", "bit2", "bit3", "bit4", "diode"):
        xs, ys = zip(*positions[kind])
        assert sum(xs) / len(xs) == pytest.approx(0.0)
        assert sum(ys) / len(ys) == pytest.approx(12.75)


@pytest.mark.parametrize("group, field, value, message", [
    ("steer_capacitor", "w", 5.0, "4.5 x 4.5"),
    ("unit_diode", "fingers", 15, "pairs them"),
    ("mirror", "fingers", 2, "MPA_00: the sizing gives 2 fingers"),
])
def test_sizes_the_array_cannot_draw_are_refused(sizes33, tmp_path, group, field, value, message):
    design = load_sizes(sizes33)["cells"]
    design["trim"][group][field] = value
    with pytest.raises(LayoutError, match=message):
        trim_cell.draw(design, tmp_path / "cell.gds")


@pytest.fixture
def own_sizing(sizes33, tmp_path):
    """The sizing copied alone into a folder of its own, with no trim design beside it."""
    sizes = tmp_path / "opamp33" / "sizing.json"
    sizes.parent.mkdir()
    shutil.copy(sizes33, sizes)
    return sizes


def test_missing_trim_design_fails(own_sizing, tmp_path):
    with pytest.raises(DesignError, match="no trim design"):
        write_layout(own_sizing, tmp_path, [CELL])


def test_resistor_takes_the_trim_design_length(sizes33, own_sizing, tmp_path):
    trim = json.loads((Path(sizes33).parent / "trim.json").read_text())
    trim["design"]["resistor_l"] = 2.5
    (own_sizing.parent / "trim.json").write_text(json.dumps(trim))
    write_layout(own_sizing, tmp_path, [CELL])
    line = next(line for line in (tmp_path / "layout" / f"{CELL}.tcl").read_text().splitlines()
                if " RT " in line)
    assert " l 2.5 " in line


@pytest.mark.parametrize("gap, collide", [(0.54, True), (0.56, False)])
def test_risers_of_two_nets_keep_apart(gap, collide):
    channel = trim_cell.Channel(Script("cell"), 0.0, ["A", "B"])
    channel.riser("A", 0.0, -5.0)
    channel.riser("B", gap, -5.0)
    if collide:
        with pytest.raises(LayoutError, match="collide"):
            trim_cell.check_risers([channel])
    else:
        trim_cell.check_risers([channel])


def test_risers_of_one_net_may_touch():
    channel = trim_cell.Channel(Script("cell"), 0.0, ["A"])
    channel.riser("A", 0.0, -5.0)
    channel.riser("A", 0.1, -5.0)
    trim_cell.check_risers([channel])
