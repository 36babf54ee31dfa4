import klayout.db as db
import pytest

from kurstack.design import load_sizes
from kurstack.layout import LayoutError, bias_cell
from conftest import drawn_cell, layer_region


RINGS = {
    "startup": ("ntap", "VDDH"),
    "switches": ("ptap", "VSS"),
    "sinks": ("ptap", "VSS"),
    "cascodes": ("ptap", "VSS"),
    "mirror": ("ntap", "VDDH"),
    "replica_mr1": ("ptap", "TAIL"),
    "replica_mr3": ("ptap", "Y2"),
    "isolation": ("ntap", "VDDH"),
    "replica_mn4": ("ptap", "VSS"),
    "replica_mr5": ("ntap", "VDDH"),
    "replica_mr7": ("ntap", "VDDH"),
}
DUMMIES = {"MDN_0", "MDN_1", "MDP_0", "MDP_1"}
THIN = {"MDN_0", "MDN_1", "MB0_0", "MN0_0", "MR0_0", "MR1_0", "MR5_0"} | {f"M0_{k}" for k in range(7)}


@pytest.fixture(scope="module")
def bias(sizes33, tmp_path_factory):
    return drawn_cell(sizes33, tmp_path_factory.mktemp("bias"), "opamp33_bias")


def region(layout, layer, datatype):
    return layer_region(layout, "opamp33_bias", layer, datatype)


def boxes(layout, record):
    found = {}
    for ring in record["rings"]:
        for device in ring["devices"]:
            found[device["name"]] = db.Region(db.DBox(*device["box"]).to_itype(layout.dbu))
    return found


def test_every_ring_is_recorded(bias):
    _, record = bias
    assert {ring["name"]: (ring["type"], ring["net"]) for ring in record["rings"]} == RINGS
    deep = {ring["name"]: ring["deep_nwell"] for ring in record["rings"] if "deep_nwell" in ring}
    assert deep == {"replica_mr1": "inside", "replica_mr3": "inside", "isolation": "round"}
    names = [device["name"] for ring in record["rings"] if ring["name"] != "isolation"
             for device in ring["devices"]]
    assert len(names) == len(set(names))


def test_every_schematic_finger_and_four_dummies_are_drawn(bias, sizes33):
    layout, record = bias
    schematic = (sizes33.parent / "opamp33_bias.spice").read_text().splitlines()
    fingers = sum(1 for line in schematic if line.startswith("X") and "fet_" in line)
    gates = (region(layout, 66, 20) & region(layout, 65, 20)).count()
    assert gates == fingers + len(DUMMIES)
    drawn = {device["name"] for ring in record["rings"] for device in ring["devices"]}
    assert DUMMIES <= drawn


def test_replica_nfets_sit_in_separate_isolated_pwells(bias):
    layout, record = bias
    gates = region(layout, 66, 20) & region(layout, 65, 20)
    dnwell, nwell = region(layout, 64, 18), region(layout, 64, 20)
    pwells = list((dnwell - nwell).each())
    device = boxes(layout, record)

    homes = []
    for name in ("MR3_0", "MR1_0"):
        gate = gates & device[name]
        assert not gate.is_empty()
        assert (gate - dnwell).is_empty() and (gate & nwell).is_empty()
        homes.append([k for k, pwell in enumerate(pwells) if not (gate & db.Region(pwell)).is_empty()])
    assert len(homes[0]) == len(homes[1]) == 1 and homes[0] != homes[1]


def test_thin_devices_lie_out_of_the_thick_oxide_marker(bias):
    layout, record = bias
    gates = region(layout, 66, 20) & region(layout, 65, 20)
    thick = region(layout, 75, 20)
    for name, box in boxes(layout, record).items():
        gate = gates & box
        outside = gate - thick
        assert outside.is_empty() != (name in THIN), name
        assert (gate & thick).is_empty() == (name in THIN), name


def test_resistor_width_must_be_a_kit_width(sizes33, tmp_path):
    design = load_sizes(sizes33)["cells"]
    design["bias"]["keep_resistor"]["w"] = 0.5
    with pytest.raises(LayoutError, match="only 0.35"):
        bias_cell.draw(design, tmp_path / "cell.gds")


def test_mirror_needs_one_finger_count(sizes33, tmp_path):
    design = load_sizes(sizes33)["cells"]
    design["bias"]["vbc2_source"]["fingers"] = 2
    with pytest.raises(LayoutError, match="same finger count"):
        bias_cell.draw(design, tmp_path / "cell.gds")


def test_a_missing_group_fails(sizes33, tmp_path):
    design = load_sizes(sizes33)["cells"]
    del design["bias"]["ramp_clamp"]
    with pytest.raises(LayoutError, match="no group for MCZ"):
        bias_cell.draw(design, tmp_path / "cell.gds")
