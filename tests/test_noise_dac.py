import math
import re

import pytest

from kurstack import benches, ngspice, noise, stress
from kurstack.design import DesignError, header, load_corners, read_toml
from kurstack.rawfile import read_raw
from kurstack.render import cell_names

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23

# A cut device is bounded by ten times 4kT·gds between its drain and its source, which is its own
# channel noise at Vds = 0, and the bound must stay under the audit's tolerance on the output power.
EXCESS = 10
TOLERANCE = 1e-6


def corner(name):
    corners = load_corners(read_toml(ROOT / "designs/opamp33.toml", "design file")["corners"])
    return next(entry for entry in corners if entry.name == name)


def spot_totals(path):
    vectors = read_raw(path)
    return {label: vectors["onoise_spectrum"][noise.spot(vectors, frequency)]
            for label, frequency in noise.SPOTS.items()}


def flattened(sizes33, top_line):
    """Every kit device that one top-level instance line reaches, with its flattened nets."""
    design = stress.Design()
    for cell in cell_names("opamp33", "opamp33"):
        stress.read_netlist(design, sizes33.parent / f"{cell}.spice")
    design.top = [stress.element(top_line, "bench", True)]
    devices, _ = stress.flatten(design, stress.load_limits())
    return {device.name: device for device in devices}


def instance(contribution):
    found = re.fullmatch(r"onoise\.m\.(.+)\.m[a-z0-9_]+", contribution)
    assert found, f"{contribution} is not a transistor's contribution"
    return found.group(1)


def bound(deck, contribution, nets, temp_c, totals, run_dir, source, output):
    """The share of the output power that a cut device could add at each spot: the transimpedance
    from its drain and source to the output, squared, times EXCESS·4kT·gds."""
    control = ["op", f"let gds_cut = {contribution.replace('onoise.', '@', 1)}[gds]", "print gds_cut",
               "ac dec 10 100 100meg", f"let z_1khz = mag(v({output})[10])", f"let z_1mhz = mag(v({output})[40])",
               "let f_1khz = real(frequency[10])", "let f_1mhz = real(frequency[40])", "print z_1khz z_1mhz f_1khz f_1mhz"]
    lines, inside = [], False
    for line in deck.splitlines():
        if line.strip().lower() == ".control":
            inside = True
            lines += [f"iinject {nets['d']} {nets['s']} dc 0 ac 1", ".control", *control]
        elif line.strip().lower() == ".endc":
            inside = False
            lines.append(line)
        elif not inside:
            lines.append(re.sub(r"\bac 1\s*$", "ac 0", line) if line.split()[:1] == [source] else line)
    values = ngspice.printed(ngspice.run("\n".join(lines) + "\n", run_dir))
    for label, frequency in noise.SPOTS.items():
        if not math.isclose(values[f"f_{label}"], frequency, rel_tol=1e-3):
            raise DesignError(f"{run_dir}: the AC point for {label} lies at {values[f'f_{label}']:g} Hz")
    density = EXCESS * 4 * BOLTZMANN * (temp_c + 273.15) * values["gds_cut"]
    return {label: values[f"z_{label}"] ** 2 * density / total ** 2 for label, total in totals.items()}


def bounded(shares):
    return bool(shares) and all(math.isfinite(share) and share < TOLERANCE for share in shares.values())


# at the mid code every conducting switch and replica cascode is in saturation; an inverter nfet
# that holds its output at VSS can be cut, and its output drives only the gates of off switches
@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold"])
def test_no_dac_cut_reaches_the_output(sizes33, tmp_path, name):
    bench = benches.render_benches(sizes33, tmp_path / "bench", ["noise"])[0]
    deck = benches.deck(bench, corner(name), sizes33.parent, "opamp33", top="opamp33")
    ngspice.run(deck, tmp_path)
    _, cut = noise.audit(tmp_path / "noise.raw")
    totals = spot_totals(tmp_path / "noise.raw")
    devices = flattened(sizes33, next(line for line in deck.splitlines() if line.startswith("xdut ")))
    for contribution in cut:
        path = instance(contribution)
        assert re.fullmatch(r"xdut\.xtrim\.xmin\d_\d+", path), f"{contribution} is cut"
        shares = bound(deck, contribution, devices[path].nets, corner(name).temp, totals, tmp_path / path,
                       "vinp", "out")
        print(f"{name}: {path} cut, bounded at {shares['1khz']:.3g} (1 kHz) and {shares['1mhz']:.3g} (1 MHz) "
              "of the output power")
        assert bounded(shares)


def test_cut_switch_in_the_signal_path_is_not_bounded(tmp_path):
    deck = (CASES / "noise_trap.spice").read_text().replace("* models\n", header(corner("tt")))
    ngspice.run(deck, tmp_path)
    _, cut = noise.audit(tmp_path / "trap.raw")
    switch = "onoise.m.xswitch.msky130_fd_pr__nfet_g5v0d10v5"
    assert switch in cut
    shares = bound(deck, switch, {"d": "mid", "s": "0"}, 27, spot_totals(tmp_path / "trap.raw"), tmp_path / "bound",
                   "vin", "mid")
    assert not bounded(shares)


def test_bound_fails_without_its_figures(tmp_path):
    deck = (CASES / "noise_trap.spice").read_text().replace("* models\n", header(corner("tt")))
    with pytest.raises(DesignError):
        bound(deck, "onoise.m.xabsent.msky130_fd_pr__nfet_g5v0d10v5", {"d": "mid", "s": "0"}, 27,
              {"1khz": 1e-9}, tmp_path, "vin", "mid")


@pytest.mark.parametrize("shares, expected", [
    ({"1khz": 0.99e-6, "1mhz": 1e-12}, True), ({"1khz": 1e-12, "1mhz": 0.99e-6}, True),
    ({"1khz": 1.01e-6, "1mhz": 1e-12}, False), ({"1khz": 1e-12, "1mhz": 1.01e-6}, False),
    ({"1khz": 1e-12, "1mhz": float("nan")}, False), ({"1khz": float("inf"), "1mhz": 1e-12}, False), ({}, False)])
def test_bound_holds_every_spot(shares, expected):
    assert bounded(shares) is expected
