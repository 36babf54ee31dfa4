import json
import random

import numpy as np
import pytest

from kurstack import ngspice
from kurstack.agreement import points, simulate
from kurstack.design import DesignError, Corner, header, load_corners
from kurstack.operating import group_figures
from kurstack.sizing import core
from kurstack.sizing.tables import Table

from conftest import ROOT, built

CORNERS = {corner.name: corner for corner in load_corners(ROOT / "signoff" / "opamp33.limits.toml")}


def table(name):
    return Table(built(f"build/gm_id/{name}.pkl"))


@pytest.mark.parametrize("name", ["nfet_01v8-tt", "pfet_01v8_narrow-ss_hot", "nfet_g5v0d10v5-ff_cold",
                                  "pfet_g5v0d10v5-ss_hot"])
def test_columns_match_lookup(name):
    found = table(name)
    draw = random.Random(7)
    biases = [(length, 0.0, 0.0) for length in found.lengths] + [(found.lengths[-1], found.vds_max, found.vsb_max)]
    biases += [(draw.choice(found.lengths), draw.uniform(0, found.vds_max), draw.uniform(-0.04, found.vsb_max))
               for _ in range(20)]
    for length, vds, vsb in biases:
        for key in ("ID", "GM", "GDS", "CGG", "VT", "ISUB"):
            fast, slow = found.column(key, length, vds, vsb), found.look_up(key, length, vds, vsb)
            assert fast == pytest.approx(slow, rel=1e-9, abs=1e-12 * float(np.max(np.abs(slow)))), (key, vds, vsb)


def test_column_off_the_table_fails():
    found = table("nfet_01v8-tt")
    with pytest.raises(DesignError, match="off the table"):
        found.column("ID", found.lengths[0], found.vds_max + 0.01, 0.0)
    with pytest.raises(DesignError, match="not a swept length"):
        found.column("ID", 0.3, 0.5, 0.0)


def kit_run(corner, body, probes, tmp_path):
    deck = "\n".join([f"* {corner.name}", header(corner).rstrip(), body, ".control", "op"]
                     + [f"echo {name} = $&{expression}" for name, expression in probes.items()] + [".endc", ".end", ""])
    values = ngspice.printed(ngspice.run(deck, tmp_path))
    missing = [name for name in probes if name not in values]
    assert not missing, f"not printed: {missing}"
    return values


@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold"])
def test_xhigh_resistance_against_the_kit(name, tmp_path):
    corner = CORNERS[name]
    values = kit_run(corner, "vdrive a 0 1\nvsense b 0 0\nxr a b 0 sky130_fd_pr__res_xhigh_po w=0.35 l=135",
                     {"current": "i(vsense)"}, tmp_path)
    assert core.xhigh_resistance(0.35, 135.0, corner) == pytest.approx(1 / values["current"], rel=0.03)


def test_xhigh_resistance_senses():
    tt = CORNERS["tt"]
    high = Corner("high", "tt", 3.3, 27.0, res="high")
    low = Corner("low", "tt", 3.3, 27.0, res="low")
    assert core.xhigh_resistance(0.35, 135.0, low) < core.xhigh_resistance(0.35, 135.0, tt)
    assert core.xhigh_resistance(0.35, 135.0, high) > core.xhigh_resistance(0.35, 135.0, tt)
    assert core.xhigh_resistance(0.35, 270.0, tt) == pytest.approx(2 * core.xhigh_resistance(0.35, 135.0, tt), rel=0.01)


@pytest.mark.parametrize("vsd", [1.0, 1.94])
def test_impact_ionization_against_the_kit(vsd, tmp_path):
    corner = CORNERS["ss_hot"]
    body = ("vs s 0 3\nvg g 0 {}\nvd d 0 {}\nvsense d x 0\n"
            "xm x g s s sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 nf=1").format(3 - 1.076, 3 - vsd)
    values = kit_run(corner, body, {"terminal": "i(vsense)", "channel": "@m.xm.msky130_fd_pr__pfet_g5v0d10v5[id]"},
                     tmp_path)
    group = core.Group("unit", "bias", "MP", "sky130_fd_pr__pfet_g5v0d10v5", 5.0, 2.0)
    device = core.Device(group, table("pfet_g5v0d10v5-ss_hot"))
    measured = abs(values["terminal"]) - abs(values["channel"])
    assert device.isub(1.076, vsd) == pytest.approx(measured, rel=0.1)
    assert device.delivered(1.076, vsd) == pytest.approx(abs(values["terminal"]), rel=0.01)


def test_impact_ionization_grows_with_vds():
    group = core.Group("unit", "bias", "MP", "sky130_fd_pr__pfet_g5v0d10v5", 5.0, 2.0)
    device = core.Device(group, table("pfet_g5v0d10v5-ss_hot"))
    assert device.isub(1.076, 1.0) < device.isub(1.076, 1.5) < device.isub(1.076, 2.0)


@pytest.mark.parametrize("name", ["tt", "ss_hot"])
def test_keepalive_currents_against_ngspice(name, sizes33, tmp_path):
    _, runs = points(sizes33)
    corner, vcm = next((corner, vcm) for corner, vcm in runs if corner.name == name)
    result, _ = simulate(sizes33, corner, vcm, tmp_path)
    predicted = json.loads(sizes33.read_text())["corners"][name]["currents_ua"]
    for label, key in (("MKD", "keep"), ("MS1", "startup"), ("MS2", "keepalive")):
        simulated = group_figures(result, "opamp33_bias", label)["id"] * 1e6
        assert predicted[key] == pytest.approx(simulated, rel=0.05), label
