import json
import subprocess
import sys

import pytest

from kurstack.agreement import misses
from kurstack.design import DesignError
from kurstack.sizing.core import extreme, loop_figures, quantize

from conftest import ROOT

DESIGN = ROOT / "designs" / "opamp33.toml"
EXACT = {"id": 10e-6, "gm": 200e-6, "gds": 2e-6, "vgs": 0.8}


def off(key, factor=None, shift=None):
    figures = dict(EXACT)
    figures[key] = figures[key] * factor if factor else figures[key] + shift
    return [miss[0] for miss in misses(figures, EXACT)]


@pytest.mark.parametrize("key, inside, outside", [("id", 0.049, 0.051), ("gm", 0.099, 0.101), ("gds", 0.299, 0.301)])
def test_relative_tolerance_edges(key, inside, outside):
    for sign in (1, -1):
        assert off(key, factor=1 + sign * inside) == []
        assert off(key, factor=1 + sign * outside) == [key]


def test_vgs_tolerance_edges():
    for sign in (1, -1):
        assert off("vgs", shift=sign * 0.0249) == []
        assert off("vgs", shift=sign * 0.0251) == ["vgs"]


def test_zero_simulated_current_is_a_miss():
    assert "id" in [miss[0] for miss in misses(EXACT, dict(EXACT, id=0.0))]


def test_extreme_in_both_orders():
    assert extreme({"tt": 71.0, "ss_hot": 70.5}) == ("ss_hot", 70.5)
    assert extreme({"tt": 70.5, "ss_hot": 71.0}) == ("tt", 70.5)
    assert extreme({"tt": 71.0, "ss_hot": 70.5}, least=False) == ("tt", 71.0)
    assert extreme({"tt": 70.5, "ss_hot": 71.0}, least=False) == ("ss_hot", 71.0)


def test_extreme_refuses_empty_and_nan():
    with pytest.raises(DesignError):
        extreme({})
    with pytest.raises(DesignError):
        extreme({"tt": float("nan"), "ss_hot": 1.0})


def test_quantize():
    assert quantize(20.0, 6.0) == (5.0, 4)
    assert quantize(20.0, 6.0, units=4, even=True) == (5.0, 2)
    assert quantize(12.0, 6.0, multiple=3) == (5.0, 3)
    assert quantize(40.0, 6.0, even=True, multiple=3) == (5.0, 6)
    assert quantize(40.0, 6.0, fingers_max=2) == (5.0, 2)
    with pytest.raises(DesignError):
        quantize(0.0, 6.0)
    with pytest.raises(DesignError):
        quantize(10.0, 4.0)


def test_two_pole_model_against_hand_figures():
    # gm1 = 200 uS and CC = 2 pF give ugf = gm1 / (2 pi CC) = 15.9 MHz; gm2 = 2 mS against CL = 2 pF and
    # C1 = 0.1 pF puts p2 = gm2 / (2 pi (CL + C1 + C1 CL / CC)) at 144.7 MHz, so PM = 90 - atan(ugf / p2) =
    # 83.7 deg with RZ = 1/gm2; with RZ = 0 the right-half-plane zero gm2 / (2 pi CC) takes atan(ugf / 159 MHz)
    # = 5.7 deg more
    parts = dict(gm1=200e-6, go1=0.1e-6, gm2=2e-3, go2=20e-6, c1=0.1e-12, cl=2e-12, cc=2e-12, mirror_pole=1e12)
    nulled = loop_figures(rz=500.0, **parts)
    assert nulled["dc_gain_db"] == pytest.approx(106.02, abs=0.05)
    assert nulled["ugf_mhz"] == pytest.approx(15.9, rel=0.05)
    assert nulled["pm_deg"] == pytest.approx(83.7, abs=1.5)
    plain = loop_figures(rz=0.0, **parts)
    assert nulled["pm_deg"] - plain["pm_deg"] == pytest.approx(5.7, abs=1.5)


def size(tmp_path, text):
    design = tmp_path / "opamp33.toml"
    design.write_text(text)
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "kurstack", "size", str(design), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    return result, out / "sizing.json"


@pytest.mark.parametrize("change, message", [
    (("ugf_mhz = 10.0\n", ""), "lacks ugf_mhz"),
    (("cl_pf = 2.0", "cl_pf = -2.0"), "not positive"),
    (('model = "sky130_fd_pr__nfet_01v8"', 'model = "nokit_nfet"'), "unknown device model"),
    (('kit = "sky130A"', 'kit = "nokit"'), "no process kit nokit"),
    (("[targets]", "[targets\n"), "designs|opamp33.toml"),
])
def test_garbled_design_stops_and_writes_nothing(tmp_path, change, message):
    text = DESIGN.read_text()
    assert change[0] in text
    result, written = size(tmp_path, text.replace(change[0], change[1], 1))
    assert result.returncode == 2
    assert any(word in result.stderr for word in message.split("|"))
    assert not written.exists()


def test_missing_design_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "kurstack", "size", str(tmp_path / "none.toml"), "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2 and "not found" in result.stderr


def test_sizing_meets_its_targets(sizes33):
    sizes = json.loads(sizes33.read_text())
    design = __import__("tomllib").loads(DESIGN.read_text())
    targets = design["targets"]
    for name in ("tt", "ss_hot", "ff_cold"):
        block = sizes["corners"][name]["block"]
        assert block["dc_gain_db"] >= targets["dc_gain_db"] + targets["gain_margin_db"], name
        assert block["ugf_mhz"] >= targets["ugf_mhz"], name
        # the phase margin has a floor and no ceiling
        assert block["pm_deg"] >= targets["phase_margin_deg"], name
        assert block["swing_vpp"] >= targets["swing_vpp"], name
        assert block["idd_ua"] <= design["budget"]["supply_max_ua"], name


def test_headroom_at_every_corner_and_check_point(sizes33):
    sizes = json.loads(sizes33.read_text())
    for name, entry in sizes["corners"].items():
        tables = [entry["headroom"]] + [point["headroom"] for point in entry.get("cm_range", {}).values()]
        for table in tables:
            label, value = extreme(table)
            assert value >= 0.1, f"{name}: {label} has {value:.3f} V above Vdsat"


def test_every_noise_row_given_up_is_stated(sizes33):
    sizes = json.loads(sizes33.read_text())
    block = sizes["corners"]["ss_hot"]["block"]
    if block["en_1mhz_nv"] > 20 or block["en_1khz_nv"] > 150:
        assert any(note.startswith("noise:") for note in sizes["notes"])
