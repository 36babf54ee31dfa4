import re
from types import SimpleNamespace

import pytest

from kurstack import benches, ngspice, noise
from kurstack.design import DesignError, header, load_corners, read_toml
from kurstack.render import cell_names

from conftest import ROOT

CASES = ROOT / "tests" / "cases"


def corner(name):
    corners = load_corners(read_toml(ROOT / "designs/opamp33.toml", "design file")["corners"])
    return next(entry for entry in corners if entry.name == name)


def cells(sizes33):
    return [sizes33.parent / f"{cell}.spice" for cell in cell_names("opamp33", "opamp33")]


def trap_deck():
    return (CASES / "noise_trap.spice").read_text().replace("* models\n", header(corner("tt")))


# at the mid code every conducting switch and replica cascode is in saturation; an inverter nfet
# that holds its output at VSS can be cut, and its output drives only the gates of off switches
@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold"])
def test_no_dac_cut_reaches_the_output(sizes33, tmp_path, name):
    bench = benches.render_benches(sizes33, tmp_path / "bench", ["noise"])[0]
    deck = tmp_path / "deck.spice"
    deck.write_text(benches.deck(bench, corner(name), sizes33.parent, "opamp33", top="opamp33"))
    ngspice.run(deck.read_text(), tmp_path)
    _, cut = noise.audit(tmp_path / "noise.raw")
    shares = noise.bound_cuts(tmp_path / "noise.raw", cut, deck, cells(sizes33), tmp_path / "bounds")
    assert set(shares) == set(cut)
    for contribution, share in shares.items():
        assert re.fullmatch(r"xdut\.xtrim\.xmin\d_\d+", noise.instance(contribution)), f"{contribution} is cut"
        print(f"{name}: {contribution} cut, bounded at {share['1khz']:.3g} (1 kHz) and {share['1mhz']:.3g} "
              "(1 MHz) of the output power")
        assert noise.bounded(share)
    if name == "ff_cold":
        assert cut, "the bound is not exercised: no DAC device is cut at ff_cold"


def test_cut_switch_in_the_signal_path_is_not_bounded(tmp_path):
    deck = trap_deck()
    ngspice.run(deck, tmp_path)
    _, cut = noise.audit(tmp_path / "trap.raw")
    switch = "onoise.m.xswitch.msky130_fd_pr__nfet_g5v0d10v5"
    assert switch in cut
    shares = noise.bound(deck, switch, {"d": "mid", "s": "0"}, 27, noise.spot_totals(tmp_path / "trap.raw"),
                         tmp_path / "bound", "vin", "mid")
    assert not noise.bounded(shares)


def test_bound_fails_without_its_figures(tmp_path):
    with pytest.raises(DesignError):
        noise.bound(trap_deck(), "onoise.m.xabsent.msky130_fd_pr__nfet_g5v0d10v5", {"d": "mid", "s": "0"}, 27,
                    {"1khz": 1e-9}, tmp_path, "vin", "mid")


@pytest.mark.parametrize("shares, expected", [
    ({"1khz": 0.99e-6, "1mhz": 1e-12}, True), ({"1khz": 1e-12, "1mhz": 0.99e-6}, True),
    ({"1khz": 1.01e-6, "1mhz": 1e-12}, False), ({"1khz": 1e-12, "1mhz": 1.01e-6}, False),
    ({"1khz": 1e-12, "1mhz": float("nan")}, False), ({"1khz": float("inf"), "1mhz": 1e-12}, False), ({}, False)])
def test_bound_holds_every_spot(shares, expected):
    assert noise.bounded(shares) is expected


def test_bound_needs_the_deck_and_its_netlists(tmp_path):
    raw = tmp_path / "noise.raw"
    raw.write_text("")
    with pytest.raises(DesignError, match="needs the netlists"):
        noise.main(SimpleNamespace(raw=raw, deck=tmp_path / "run.sp", netlist=[]))
    with pytest.raises(DesignError, match="one xdut line"):
        noise.deck_parts(".temp 27\nvin IN 0 1\n")
    with pytest.raises(DesignError, match="not a transistor"):
        noise.instance("onoise.r.xdut.xr1")
    for deck in (".temp 27\nxdut A B opamp33\n.end\n", ".temp 27\nxdut A B opamp33\n.control\nop\n.end\n"):
        with pytest.raises(DesignError, match="one control section"):
            noise.bound(deck, "onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8", {"d": "a", "s": "0"}, 27,
                        {"1khz": 1e-9}, tmp_path, "vinp", "out")


def test_trap_deck_is_not_bounded_through_the_command(tmp_path):
    # the trap has no xdut line, so the command can't bound its switch and the cut stands
    (tmp_path / "trap.spice").write_text(trap_deck())
    ngspice.run(trap_deck(), tmp_path / "run")
    _, cut = noise.audit(tmp_path / "run" / "trap.raw")
    assert cut
    with pytest.raises(DesignError, match="xdut line"):
        noise.bound_cuts(tmp_path / "run" / "trap.raw", cut, tmp_path / "trap.spice", [tmp_path / "trap.spice"],
                         tmp_path / "bounds")


def test_relative_includes_become_absolute(tmp_path):
    deck = ".include cells.spice\n.include /opt/x.spice\n.include \"quoted.spice\"\n"
    lines = noise.absolute_includes(deck, tmp_path).splitlines()
    assert lines == [f".include {tmp_path.resolve() / 'cells.spice'}", ".include /opt/x.spice",
                     f".include {tmp_path.resolve() / 'quoted.spice'}"]
