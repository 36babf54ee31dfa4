import pytest

from kurstack import ngspice

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "diode_rs"
FIGURES = {"r1_in_ua", "anode_ua", "cathode_ua", "r2_out_ua", "anode_residue_ua", "diode_residue_ua"}


def figures(name, run_dir):
    # bound the run, because ngspice 45 ran ten minutes without an answer when the cathode was fed from 0.15 V
    text = ngspice.run((CASES / f"{name}.spice").read_text(), run_dir / name, timeout=60)
    found = ngspice.printed(text)
    assert FIGURES <= found.keys(), f"{name}.spice printed no {', '.join(sorted(FIGURES - found.keys()))}"
    return found


# design review S6: the kit's series resistance alone breaks the current law
def test_series_resistance_breaks_the_current_law(tmp_path):
    tiny = figures("with_rs", tmp_path)
    assert abs(tiny["anode_residue_ua"]) > 2.0
    assert abs(tiny["diode_residue_ua"]) > 2.0


def test_diode_without_series_resistance_holds_the_current_law(tmp_path):
    plain = figures("without_rs", tmp_path)
    assert plain["anode_ua"] == pytest.approx(178.6, rel=1e-3)
    assert abs(plain["anode_residue_ua"]) < 1e-6
    assert abs(plain["diode_residue_ua"]) < 1e-6
    assert abs(plain["r1_in_ua"] - plain["r2_out_ua"]) < 1e-6
