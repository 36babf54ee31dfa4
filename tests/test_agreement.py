import json
import re

import pytest

from kurstack.agreement import compare, loop_check, points

from conftest import check_misses

# devices whose Vds - Vdsat the plan holds at 0.1 V or more at every corner and check point
SHIELDED = {"opamp33": ("M0", "M1", "M2", "M3", "M4", "M5", "M6"), "opamp18": ()}


@pytest.fixture(scope="module", params=["opamp33", "opamp18"])
def agreement(request, tmp_path_factory):
    sizes = request.getfixturevalue(f"sizes{request.param[-2:]}")
    rows, headroom = compare(sizes, tmp_path_factory.mktemp(request.param))
    return request.param, sizes, rows, headroom


def test_operating_point_agrees_or_is_listed(agreement):
    topology, _, rows, _ = agreement
    misses = {(point, device, key): f"predicted {predicted:.4g}, ngspice {simulated:.4g}"
              for point, device, key, predicted, simulated, _, within in rows if not within}
    check_misses(topology, misses, None)


def test_every_device_at_every_point_was_compared(agreement):
    topology, sizes, rows, _ = agreement
    points = set(json.loads(sizes.read_text())["corners"])
    assert {row[0] for row in rows} == points
    assert len(rows) >= 4 * len(points) * 4


def test_headroom_in_ngspice(agreement):
    topology, sizes, _, headroom = agreement
    for point, device, predicted, simulated in headroom:
        if device in SHIELDED[topology]:
            assert simulated >= 0.1, f"{point} {device}: Vds - Vdsat is {simulated:.3f} V in ngspice"


@pytest.mark.parametrize("topology", ["opamp33", "opamp18"])
def test_loop_at_tt(request, topology, tmp_path):
    sizes = request.getfixturevalue(f"sizes{topology[-2:]}")
    _, runs = points(sizes)
    corner = next(corner for corner, _ in runs if corner.name == "tt")
    predicted = json.loads(sizes.read_text())["corners"]["tt"]["block"]
    simulated = loop_check(sizes, corner, tmp_path)
    print(f"{topology} tt: predicted {predicted}, ngspice {simulated}")
    misses = {}
    for key, tolerance in (("dc_gain_db", dict(abs=3)), ("ugf_mhz", dict(rel=0.15)), ("pm_deg", dict(abs=5))):
        if predicted[key] != pytest.approx(simulated[key], **tolerance):
            misses[("tt", "loop", key)] = f"predicted {predicted[key]:.4g}, ngspice {simulated[key]:.4g}"
    check_misses(topology, misses, ("loop",), ("tt",))


def test_headroom_agrees_with_ngspice(agreement):
    # the group's figures describe the devices on the diode side of each matched pair
    topology, _, _, headroom = agreement
    for point, device, predicted, simulated in headroom:
        if device in ("M0", "M1", "M3", "M5"):
            assert predicted == pytest.approx(simulated, abs=0.03), f"{topology} {point} {device}"
