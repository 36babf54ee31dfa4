import numpy as np
import pytest

from kurstack import devices, ngspice
from kurstack.design import DEVICES, DesignError, header, load_corners
from kurstack.sizing.tables import Table

from conftest import ROOT

CORNERS = load_corners(ROOT / "signoff" / "opamp33.limits.toml")


def test_run_names_cover_every_device_length_and_corner():
    names = devices.run_names(CORNERS)
    assert len(names) == len(CORNERS) * sum(len(device.lengths) for device in DEVICES.values())
    assert "nfet_01v8-tt-0.15" in names and "pfet_g5v0d10v5-ff_cold-8" in names
    device, corner, length = devices.parse_run_name("pfet_01v8_narrow-ss_hot-4")
    assert (device.width, corner, length) == (1.0, "ss_hot", 4.0)


@pytest.mark.parametrize("name", ["nfet_01v8-tt", "nokit_nfet-tt-1", "nfet_01v8-tt-long"])
def test_garbled_run_name_fails(name):
    with pytest.raises(DesignError):
        devices.parse_run_name(name)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(DesignError, match="unknown corner"):
        devices.sweep("nfet_01v8-nocorner-1", tmp_path, CORNERS)


def test_short_sweep_file_fails(tmp_path):
    path = tmp_path / "vsb0.txt"
    path.write_text("v-sweep a b\n0 1 2\n0.1 1 2\n")
    with pytest.raises(DesignError, match="expected 3 rows"):
        devices.read_wrdata(path, 3)
    path.write_text("v-sweep a b\n0 1 2\n0.1 x 2\n0.2 1 2\n")
    with pytest.raises(DesignError, match="unparsed"):
        devices.read_wrdata(path, 3)


def test_missing_part_stops_the_merge(tmp_path):
    with pytest.raises(DesignError, match="sweep part missing"):
        devices.merge(tmp_path, CORNERS[:1])


def test_failed_simulation_raises(tmp_path):
    deck = "* broken\nv1 a 0 1\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path / "run")


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(DesignError, match="make devices"):
        Table(tmp_path / "nfet_01v8-tt.pkl")
    path = tmp_path / "garbled.pkl"
    path.write_bytes(b"not a table")
    with pytest.raises(DesignError, match="not a gm/ID table"):
        Table(path)


def test_table_lookup_against_a_second_simulation(tmp_path):
    """A current read from the tt table at a point between grid voltages, against ngspice at
    the same bias and the table's own finger width, for each of the four devices."""
    path = ROOT / "build" / "gm_id" / "nfet_01v8-tt.pkl"
    if not path.is_file():
        pytest.fail("the gm/ID tables are missing: run `make devices`")
    corner = CORNERS[0]
    bias = {"nfet_01v8": (0.61, 0.33, 0.1), "pfet_01v8": (0.93, 0.27, 0.0),
            "nfet_g5v0d10v5": (0.87, 1.23, 0.3), "pfet_g5v0d10v5": (1.02, 0.73, 0.2)}
    lines = ["* table check", header(corner).rstrip()]
    for index, (name, (vgs, vds, vsb)) in enumerate(bias.items()):
        sign = -1 if DEVICES[name].polarity == "p" else 1
        lines += [f"vd{index} d{index} 0 {sign * vds}", f"vg{index} g{index} 0 {sign * vgs}",
                  f"vb{index} b{index} 0 {-sign * vsb}",
                  f"xm{index} d{index} g{index} 0 b{index} {DEVICES[name].model} w=5 l=1 nf=1"]
    lines += [".control", "op"] + [f"echo current{index} = $&@m.xm{index}.m{DEVICES[name].model}[id]"
                                   for index, name in enumerate(bias)] + [".endc", ".end", ""]
    values = ngspice.printed(ngspice.run("\n".join(lines), tmp_path / "check"))
    for index, (name, (vgs, vds, vsb)) in enumerate(bias.items()):
        table = Table(ROOT / "build" / "gm_id" / f"{name}-tt.pkl")
        predicted = table.current(vgs, vds, vsb, 1.0, 5.0)
        simulated = abs(values[f"current{index}"])
        assert predicted == pytest.approx(simulated, rel=0.03), name
        assert np.isfinite(predicted)
