import json
import re
import subprocess
import sys

import pytest

from kurstack.sizing.opamp18 import LAYOUT

from conftest import ROOT, netlist_devices

DESIGN = ROOT / "designs" / "opamp18.toml"
STAMP = ROOT / "build" / "gm_id" / "tables.stamp"
THIN = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
PORTS = "INP INN OUT IBIAS VDD VSS"


def kurstack(*args):
    return subprocess.run([sys.executable, "-m", "kurstack", *args], cwd=ROOT, capture_output=True, text=True,
                          timeout=600)


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    if not STAMP.is_file():
        pytest.fail("the gm/ID tables in build/gm_id are missing: run `make devices`")
    out = tmp_path_factory.mktemp("opamp18")
    run = kurstack("size", str(DESIGN), "--out", str(out))
    assert run.returncode == 0, run.stderr
    run = kurstack("render", str(out / "sizing.json"), "--out", str(out))
    assert run.returncode == 0, run.stderr
    return json.loads((out / "sizing.json").read_text()), (out / "opamp18.spice").read_text()


def test_netlist_is_thin_and_flat(sized):
    _, text = sized
    assert re.search(rf"^\.subckt opamp18 {PORTS}$", text, re.M)
    assert not re.search(r"\bm\s*=", text, re.I)
    found = netlist_devices(text)
    assert set(found) == {"MB0", "M0", "M1", "M2", "M3", "M4", "M5", "M6"}
    assert all(entry["model"] <= THIN for entry in found.values())
    assert found["M1"]["nets"] == {"MIR INN TAIL TAIL"}
    assert found["M2"]["nets"] == {"OUT1 INP TAIL TAIL"}
    assert found["M5"]["nets"] == {"OUT OUT1 VDD VDD"}
    assert re.search(r"^XCC NZ OUT sky130_fd_pr__cap_mim_m3_1 ", text, re.M)
    assert re.search(r"^XRZ OUT1 NZ VSS sky130_fd_pr__res_high_po W=1.41 ", text, re.M)


def test_labels_follow_the_layout(sized):
    sizing, text = sized
    labels = [label for _, _, label in LAYOUT.values()]
    assert set(netlist_devices(text)) == {device for label in labels for device in label.split("/")}
    assert sorted(entry["label"] for entry in sizing["cells"]["opamp18"].values()) == sorted(labels)


def test_currents_add_up_to_the_budget(sized):
    sizing, text = sized
    budget = 5.0 + 30.0 + 180.0
    found = netlist_devices(text)
    reference = found["MB0"]
    assert found["M0"]["l"] == found["M6"]["l"] == reference["l"]
    mirrored = 5.0 * (1 + (found["M0"]["width"] + found["M6"]["width"]) / reference["width"])
    assert mirrored == pytest.approx(budget)
    for name, corner in sizing["corners"].items():
        assert corner["block"]["idd_ua"] == pytest.approx(budget, rel=0.05), name


@pytest.mark.parametrize("change, message", [
    (("phase_margin_deg = 65.0\n", ""), "lacks phase_margin_deg"),
    (("cl_pf = 2.0", "cl_pf = -2.0"), "not positive"),
    (('model = "sky130_fd_pr__pfet_01v8"', 'model = "sky130_fd_pr__pfet_00v0"'), "unknown device model"),
    (('kit = "sky130A"', 'kit = "nokit"'), "nokit"),
], ids=["target_missing", "negative_load", "unknown_model", "wrong_kit"])
def test_garbled_design_is_refused(tmp_path, change, message):
    old, new = change
    text = DESIGN.read_text()
    assert old in text
    design = tmp_path / "opamp18.toml"
    design.write_text(text.replace(old, new, 1))
    run = kurstack("size", str(design), "--out", str(tmp_path / "out"))
    assert run.returncode == 2, run.stderr
    assert message in run.stderr
    assert not (tmp_path / "out" / "sizing.json").exists()
