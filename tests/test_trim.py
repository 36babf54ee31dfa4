import json
import math
import subprocess
import sys
from types import SimpleNamespace

import numpy as np
import pytest

from kurstack import trim
from kurstack.design import DesignError
from kurstack.sizing import core, dac

from conftest import ROOT, built

CASES = ROOT / "tests" / "cases" / "trim"
SEEDS = [1, 2, 3, 4, 5]
DRIFT_SEEDS = [1, 2, 3, 4]
POINTS = ("trim", "corner")
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
TYPICAL = SimpleNamespace(res="typ")


def kurstack(*args):
    return subprocess.run([sys.executable, "-m", "kurstack", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def case(name):
    return (CASES / name).read_text()


def untrimmed(found, seeds, point=None):
    return [(found[(seed, point, 15)] + found[(seed, point, 16)]) / 2 for seed in seeds]


def steps(found, seeds, point=None):
    return [found[(seed, point, 16)] - found[(seed, point, 15)] for seed in seeds]


def drift_rows(found, seeds):
    return {"offsets": [[untrimmed(found, [seed], point)[0] for point in POINTS] for seed in seeds],
            "steps": [[steps(found, [seed], point)[0] for point in POINTS] for seed in seeds]}


# the written logs

def test_monte_carlo_log_gives_every_code():
    assert trim.SPREAD_CODES == (0, 15, 16, 31)
    found = trim.parse(case("offsets.out"), SEEDS, "offsets.out", codes=trim.SPREAD_CODES)
    assert set(found) == {(seed, None, code) for seed in SEEDS for code in trim.SPREAD_CODES}
    assert found[(1, None, 15)] == -0.65 and found[(5, None, 16)] == 0.63 and found[(2, None, 31)] == 6.615
    assert untrimmed(found, SEEDS) == pytest.approx([-0.5, 1.5, -0.5, 1.5, 0.5])
    assert steps(found, SEEDS) == pytest.approx([0.30, 0.34, 0.28, 0.32, 0.26])
    mean_steps = [(found[(seed, None, 31)] - found[(seed, None, 0)]) / trim.STEPS for seed in SEEDS]
    assert mean_steps == pytest.approx([0.31, 0.33, 0.29, 0.32, 0.30])


def test_drift_log_gives_both_points():
    found = trim.parse(case("drift.out"), DRIFT_SEEDS, "drift.out", points=POINTS)
    assert set(found) == {(seed, point, code) for seed in DRIFT_SEEDS for point in POINTS for code in (15, 16)}
    assert found[(1, "trim", 15)] == -2.15 and found[(3, "corner", 16)] == 1.2785


@pytest.mark.parametrize("name, old, new, reason", [
    ("offsets.out", "offset_3_16 = -3.600000000e-01\n", "", "no offset for seed 3 at code 16"),
    ("offsets.out", "offset_2_31 = 6.615000000e+00\n", "", "no offset for seed 2 at code 31"),
    ("drift.out", "offset_2_corner_15 = 4.120000000e-01\n", "", "no offset for seed 2 at corner at code 15"),
    ("offsets.out", "offset_2_15 = 1.330000000e+00\n", "offset_2_15 = 1.330000000e+00\noffset_2_15 = 1.33e+00\n",
     "offset_2_15 printed twice"),
    ("drift.out", "offset_4_trim_16 = 3.180000000e+00\n",
     "offset_4_trim_16 = 3.180000000e+00\noffset_4_trim_16 = 3.180000000e+00\n", "offset_4_trim_16 printed twice"),
    ("offsets.out", "offset_4_16 = 1.660000000e+00\n", "offset_4_16 = 1.66.0e+00\n", "unparsed offset line"),
    ("offsets.out", "offset_4_16 = 1.660000000e+00\n", "offset_4_1x6 = 1.660000000e+00\n", "unparsed offset line"),
    ("offsets.out", "offset_4_16 = 1.660000000e+00\n", "offset_4_16 = nan\n", "unparsed offset line"),
    ("offsets.out", "offset_5_15 = 3.700000000e-01\n", "offset_6_15 = 3.700000000e-01\n",
     "offset_6_15 was not asked for"),
    ("offsets.out", "offset_5_16 = 6.300000000e-01\n", "offset_5_17 = 6.300000000e-01\n",
     "offset_5_17 was not asked for"),
    ("offsets.out", "offset_5_16 = 6.300000000e-01\n", "offset_5_corner_16 = 6.300000000e-01\n",
     "offset_5_corner_16 was not asked for"),
    ("drift.out", "offset_2_corner_16 = 7.480000000e-01\n", "offset_2_hot_16 = 7.480000000e-01\n",
     "offset_2_hot_16 was not asked for"),
    ("drift.out", "offset_2_corner_16 = 7.480000000e-01\n", "offset_2_16 = 7.480000000e-01\n",
     "offset_2_16 was not asked for"),
], ids=["missing_code", "missing_end_code", "missing_point", "duplicate", "duplicate_point", "garbled_number", "garbled_name",
        "not_a_number", "foreign_seed", "foreign_code", "foreign_point", "foreign_point_name", "point_left_out"])
def test_faulty_log_fails(name, old, new, reason):
    text = case(name)
    assert old in text
    if name == "drift.out":
        seeds, codes, points = DRIFT_SEEDS, trim.MID_CODES, POINTS
    else:
        seeds, codes, points = SEEDS, trim.SPREAD_CODES, (None,)
    with pytest.raises(DesignError, match=reason):
        trim.parse(text.replace(old, new), seeds, name, codes, points)


def test_empty_log_fails():
    with pytest.raises(DesignError, match=r"no offset for seed 1 at code 0 \(20 missing\)"):
        trim.parse("", SEEDS, "empty log", trim.SPREAD_CODES)


# statistics, range and step

def test_statistics_of_a_written_log():
    offsets = untrimmed(trim.parse(case("offsets.out"), SEEDS, "offsets.out", trim.SPREAD_CODES), SEEDS)

    # mean 0.5 mV, deviations -1, 1, -1, 1, 0 over 4 degrees of freedom give 1 mV
    figures = trim.statistics(offsets, gm1_us=310.0)
    assert figures["mean_mv"] == pytest.approx(0.5)
    assert figures["sigma_mv"] == pytest.approx(1.0)
    assert figures["range_mv"] == pytest.approx(5.0)
    assert figures["step_mv"] == pytest.approx(10 / 31)
    assert figures["unit_correction_mv"] == pytest.approx(5 / 31)
    assert figures["unit_current_na"] == pytest.approx(50.0)

    negative = trim.statistics([-value for value in offsets], gm1_us=310.0)
    assert negative["mean_mv"] == pytest.approx(-0.5)
    assert negative["range_mv"] == pytest.approx(5.0)


@pytest.mark.parametrize("offsets", [[1.0], [], [0.5, math.nan, 1.0], [0.5, math.inf]],
                         ids=["one", "none", "nan", "inf"])
def test_spread_without_two_finite_offsets_fails(offsets):
    with pytest.raises(DesignError, match="two or more finite offsets"):
        trim.statistics(offsets, gm1_us=300.0)


def corrections(unit):
    """The correction that each code adds to the offset: code c puts c units on LB and 31 - c on LA."""
    return [(2 * code - trim.STEPS) * unit for code in range(trim.STEPS + 1)]


def test_thirty_one_units_cover_the_range():
    # mean -0.4 mV and sigma 1 mV give a range of 4.9 mV
    figures = trim.statistics([-1.4, 0.6, -1.4, 0.6, -0.4], gm1_us=300.0)
    span, unit = figures["range_mv"], figures["unit_correction_mv"]
    assert span == pytest.approx(4.9)
    assert trim.STEPS * unit == pytest.approx(span, rel=1e-12)
    assert (min(corrections(unit)), max(corrections(unit))) == pytest.approx((-span, span), rel=1e-12)

    # an offset at either end of the range is met exactly by code 0 or code 31
    for offset, code in ((span, 0), (-span, trim.STEPS)):
        assert offset + corrections(unit)[code] == pytest.approx(0, abs=1e-12)

    # a spread 0.1 % wider has a range past the 31 units of this step, so the end codes leave
    # the excess at its ends
    wider = trim.statistics([1.001 * offset for offset in (-1.4, 0.6, -1.4, 0.6, -0.4)], gm1_us=300.0)
    assert wider["range_mv"] == pytest.approx(1.001 * trim.STEPS * unit, rel=1e-12)
    for offset in (wider["range_mv"], -wider["range_mv"]):
        assert not min(corrections(unit)) <= -offset <= max(corrections(unit))
        assert min(abs(offset + correction) for correction in corrections(unit)) == pytest.approx(0.001 * span)


# picking the largest entry

@pytest.mark.parametrize("values", [{"ss_hot": 0.3, "ff_cold": -0.45, "tt": 0.1},
                                    {"tt": 0.1, "ff_cold": -0.45, "ss_hot": 0.3}], ids=["one_order", "other_order"])
def test_largest_by_magnitude(values):
    assert trim.largest(values) == ("ff_cold", -0.45)


@pytest.mark.parametrize("values, reason", [({}, "nothing to pick from"),
                                            ({"tt": 0.1, "ss_hot": math.nan}, "not a number"),
                                            ({"tt": 0.1, "ff_cold": -math.inf}, "not a number")],
                         ids=["empty", "nan", "inf"])
def test_largest_of_garbled_values_fails(values, reason):
    with pytest.raises(DesignError, match=reason):
        trim.largest(values)


# drift from the trim point to a corner

def test_drift_fit_of_a_written_log():
    # the log's corner offsets are 1.04 times those at the trim point plus 0.06 mV, and its corner
    # steps 1.05 times those at the trim point
    found = trim.parse(case("drift.out"), DRIFT_SEEDS, "drift.out", points=POINTS)
    fit = trim.drift_fit(drift_rows(found, DRIFT_SEEDS))
    assert fit["share"] == pytest.approx(0.04)
    assert fit["constant_mv"] == pytest.approx(0.06)
    assert fit["correction"] == pytest.approx(0.05)
    assert fit["tracking_error"] == pytest.approx(0.01)


def made_up_rows(count=3, **changes):
    rows = {"offsets": [[-1.0, -1.1], [0.5, 0.52], [2.0, 2.14]][:count],
            "steps": [[0.30, 0.31], [0.32, 0.33], [0.34, 0.35]][:count]}
    for key, (index, side, value) in changes.items():
        rows[key][index][side] = value
    return rows


@pytest.mark.parametrize("rows, reason", [
    (made_up_rows(2), "three or more samples, not 2"),
    ({"offsets": made_up_rows()["offsets"], "steps": made_up_rows(2)["steps"]}, "three or more samples"),
    (made_up_rows(steps=(1, 0, 0.0)), "does not rise"),
    (made_up_rows(steps=(2, 1, -0.35)), "does not rise"),
    (made_up_rows(offsets=(1, 1, math.nan)), "not a number"),
    (made_up_rows(steps=(0, 1, math.nan)), "not a number"),
    (made_up_rows(offsets=(1, 0, -1.0)) | {"offsets": [[-1.0, -1.1]] * 3}, "share one offset"),
], ids=["two_samples", "steps_short", "flat_step", "falling_step", "nan_offset", "nan_step", "one_offset"])
def test_drift_fit_of_garbled_rows_fails(rows, reason):
    with pytest.raises(DesignError, match=reason):
        trim.drift_fit(rows)


# budget of the largest covered offset

DESIGN = {"step_mv": 0.36, "range_mv": 4.8}
RATIOS = {"tt": 1.0, "ss_hot": 1.15, "ff_cold": 0.85}
DRIFTS = {"ss_hot": {"constant_mv": -0.03, "tracking_error": 0.02},
          "ff_cold": {"constant_mv": 0.01, "tracking_error": -0.04}}


@pytest.mark.parametrize("ratios", [RATIOS, dict(reversed(RATIOS.items()))], ids=["one_order", "other_order"])
def test_budget_by_hand(ratios):
    rows = trim.budget(DESIGN, DRIFTS, ratios, 0.1, "tt")
    assert set(rows) == set(RATIOS)

    # ss_hot: 0.36 x 1.15 / 2 + 0.03 + 0.02 x 4.8 + 0.1 x 1.15, and 31 unit corrections of
    # 0.18 mV at ss_hot's resistance cover 31 x 0.18 x 1.15
    hot = rows["ss_hot"]
    assert hot["half_step_mv"] == pytest.approx(0.207)
    assert hot["drift_mv"] == pytest.approx(0.03)
    assert hot["tracking_mv"] == pytest.approx(0.096)
    assert hot["carry_mv"] == pytest.approx(0.115)
    assert hot["total_mv"] == pytest.approx(0.448)
    assert hot["covered_mv"] == pytest.approx(31 * 0.18 * 1.15)
    assert hot["met"] and hot["range_met"]

    # at ff_cold's resistance the 31 units fall just short of the 4.8 mV range
    assert rows["ff_cold"]["total_mv"] == pytest.approx(0.153 + 0.01 + 0.192 + 0.085)
    assert rows["ff_cold"]["covered_mv"] == pytest.approx(4.743)
    assert rows["ff_cold"]["met"] and not rows["ff_cold"]["range_met"]
    assert rows["tt"]["total_mv"] == pytest.approx(0.18 + 0.1)
    assert rows["tt"]["drift_mv"] == rows["tt"]["tracking_mv"] == 0


def test_budget_with_the_gain_spread():
    # three sigma of 5 % widens the 0.18 mV half step by 15 % and narrows the 5.58 mV span by 15 %
    row = trim.budget(DESIGN, {}, {"tt": 1.0}, 0.1, "tt", gain_sigma=0.05)["tt"]
    assert trim.GAIN_SIGMAS == 3
    assert row["half_step_mv"] == pytest.approx(0.207)
    assert row["covered_mv"] == pytest.approx(5.58)
    assert row["covered_low_gain_mv"] == pytest.approx(5.58 * 0.85)


@pytest.mark.parametrize("carry, met", [(0.3205, False), (0.3195, True)], ids=["just_over", "just_under"])
def test_budget_against_its_limit(carry, met):
    # tt adds the carry to half of the 0.36 mV step, so the totals are 0.5005 mV and 0.4995 mV
    row = trim.budget(DESIGN, {}, {"tt": 1.0}, carry, "tt")["tt"]
    assert trim.LIMIT_MV == 0.5
    assert row["met"] is met


def test_budget_of_a_garbled_carry_fails():
    with pytest.raises(DesignError, match="not a number"):
        trim.budget(DESIGN, {}, {"tt": 1.0}, math.nan, "tt")


@pytest.mark.parametrize("drifts, ratios, reason", [
    (DRIFTS, {}, "one or more corners"),
    ({"tt": {"constant_mv": 0.0, "tracking_error": 0.0}, "ss_hot": DRIFTS["ss_hot"]}, RATIOS, "no drift of ff_cold"),
], ids=["no_corners", "drift_left_out"])
def test_budget_of_missing_rows_fails(drifts, ratios, reason):
    with pytest.raises(DesignError, match=reason):
        trim.budget(DESIGN, drifts, ratios, 0.1, "tt")


# the DAC's own mismatch at the mid-code carry

def test_carry_by_hand():
    constants = trim.mismatch_constants(CASES / "models_global.spice")
    unit = {"model": NFET, "w": 1.0, "l": 8.0, "fingers": 4, "units": 2}

    # Each unit sink is one 1/8 device whatever the finger count of the entry. 5.6 mV um over
    # sqrt(8 um2) with the nfet geometry factor is 2.410 mV, so a unit's current varies by 20/V
    # times that, and the 31 units of the carry add sqrt(31) of it, in 0.18 mV unit corrections.
    sigma_vt = 5.6 * 1.0 * 1.21 * 1.006 / math.sqrt(8)
    assert sigma_vt == pytest.approx(2.410, abs=1e-3)
    expected = 20 * sigma_vt * 1e-3 * math.sqrt(31) * 0.18
    assert trim.carry_hand(unit, constants, 20.0, 0.18) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.0483, abs=1e-4)


def test_carry_of_an_unknown_model_fails():
    constants = trim.mismatch_constants(CASES / "models_global.spice")
    with pytest.raises(DesignError, match="no mismatch figure of sky130_fd_pr__nfet_g5v0d10v5"):
        trim.carry_hand({"model": "sky130_fd_pr__nfet_g5v0d10v5", "w": 1.0, "l": 8.0}, constants, 20.0, 0.18)


# the replica resistor and the DAC's supply current

@pytest.mark.parametrize("width", [0.35, 0.69, 1.41])
@pytest.mark.parametrize("length", [0.5, 1.85, 12.34])
def test_resistor_length_inverts_xhigh_resistance(width, length):
    assert dac.resistor_length(core.xhigh_resistance(width, length, TYPICAL), width) == pytest.approx(length)


def test_resistor_under_the_shortest_fails():
    assert dac.resistor_length(core.xhigh_resistance(0.35, 0.5, TYPICAL), 0.35) == pytest.approx(0.5)
    with pytest.raises(DesignError, match="under the shortest resistor"):
        dac.resistor_length(core.xhigh_resistance(0.35, 0.49, TYPICAL), 0.35)


def test_supply_at_three_codes():
    # 4 uA of replica tail and 1.25 uA of gate current, and 16 diode units plus twice the units on
    # LA at 50 nA each: 31, 15 and 0 units on LA
    assert dac.supply_ua(4.0, 1.25, 50.0, 16, code=0) == pytest.approx(4.0 + 1.25 + (16 + 62) * 0.05)
    assert dac.supply_ua(4.0, 1.25, 50.0, 16, code=16) == pytest.approx(4.0 + 1.25 + (16 + 30) * 0.05)
    assert dac.supply_ua(4.0, 1.25, 50.0, 16, code=31) == pytest.approx(4.0 + 1.25 + 16 * 0.05)
    assert dac.supply_ua(4.0, 1.25, 50.0, 16) == dac.supply_ua(4.0, 1.25, 50.0, 16, code=16)


@pytest.mark.parametrize("code", [-1, 32])
def test_supply_past_the_codes_fails(code):
    with pytest.raises(DesignError, match="outside 0 to 31"):
        dac.supply_ua(4.0, 1.25, 50.0, 16, code=code)


# hand sigma from the pair and the mirror

def made_up_sizing():
    devices = {"pair": {"gm": 200e-6}, "mirror": {"gm": 100e-6}}
    return {"cells": {"input": {"pair": {"model": NFET, "w": 3.5, "l": 4.0, "fingers": 2, "units": 7}},
                      "load": {"mirror": {"model": PFET, "w": 2.0, "l": 2.0, "fingers": 1, "units": 4}}},
            "corners": {"tt": {"devices": devices}}}


def test_hand_sigma_of_a_made_up_sizing():
    constants = trim.mismatch_constants(CASES / "models_global.spice")
    assert constants == {NFET: 5.6e-3, PFET: 4.0e-3}

    # pair: 5.6 mV um over sqrt(14 x 14 um2) with the nfet geometry factor; mirror: 4 mV um over
    # sqrt(4 x 4 um2), referred to the input by gm 100 uS over 200 uS
    pair = 0.4 * 1.008 * 1.035 * 1.003
    mirror = 1.0
    expected = math.sqrt(2 * pair ** 2 + 2 * 0.5 ** 2 * mirror ** 2)
    assert trim.hand_sigma(made_up_sizing(), "tt", constants) == pytest.approx(expected, rel=1e-9)


def test_kit_file_without_a_constant_fails(tmp_path):
    lines = case("models_global.spice").splitlines()
    kept = [line for line in lines if not line.startswith(f"+ sw_mm_vth0_{PFET} ")]
    assert len(kept) == len(lines) - 1
    partial = tmp_path / "models_global.spice"
    partial.write_text("\n".join(kept) + "\n")
    with pytest.raises(DesignError, match=f"no sw_mm_vth0_{PFET}"):
        trim.mismatch_constants(partial)


def test_kit_constants():
    assert trim.mismatch_constants() == {NFET: 3.356e-3, PFET: 5.856e-3}


# ports of the top cell

def test_top_ports_of_the_built_cell(sizes33):
    assert trim.PORTS == ("INP", "INN", "OUT", "IBIAS", "VDDH", "VDDL", "VSS", "TRIM0", "TRIM1", "TRIM2", "TRIM3",
                          "TRIM4")
    assert trim.top_ports(sizes33.parent / "opamp33.spice", "opamp33") == trim.PORTS


def test_top_ports_read_continuation_lines(tmp_path):
    netlist = tmp_path / "top.spice"
    netlist.write_text("* top\n.subckt other A B\n.ends other\n.subckt top inp INN OUT\n+ VDDL TRIM0 w=2\n"
                       "xa A B other\n.ends top\n")
    assert trim.top_ports(netlist, "top") == ("INP", "INN", "OUT", "VDDL", "TRIM0")


def test_top_ports_of_a_missing_cell_fail(tmp_path):
    with pytest.raises(DesignError, match="top netlist not found"):
        trim.top_ports(tmp_path / "none.spice", "opamp33")
    netlist = tmp_path / "top.spice"
    netlist.write_text("* top\n.subckt opamp33_input A B\n.ends opamp33_input\n")
    with pytest.raises(DesignError, match="no .subckt opamp33"):
        trim.top_ports(netlist, "opamp33")


# worker split

@pytest.mark.parametrize("samples, workers", [(12, 2), (200, 8), (7, 3), (3, 8), (1, 1)])
def test_split_gives_every_seed_once(samples, workers):
    shares = trim.split(samples, workers)
    assert len(shares) == workers
    assert sorted(seed for share in shares for seed in share) == list(range(1, samples + 1))
    assert max(map(len, shares)) - min(map(len, shares)) <= 1


@pytest.mark.parametrize("samples, workers", [(0, 2), (4, 0)])
def test_split_without_seeds_or_workers_fails(samples, workers):
    with pytest.raises(DesignError):
        trim.split(samples, workers)


# the built spread and one real run

def test_built_spread_against_the_hand_sigma():
    result = json.loads(built("build/opamp33/trim.json").read_text())
    assert result["samples"] == len(result["offsets_mv"]) == len(set(result["offsets_mv"]))

    # the hand figure holds the threshold mismatch alone, and 200 samples pin sigma down to
    # about 5 %
    ratio = result["sigma_mv"] / result["hand_sigma_mv"]
    assert 1 / 1.25 < ratio < 1.25, f"Monte Carlo {result['sigma_mv']:.3g} mV, hand {result['hand_sigma_mv']:.3g} mV"


@pytest.mark.parametrize("flag, count", [("--samples", 1), ("--drift-samples", 2), ("--workers", 0)])
def test_too_few_samples_or_workers_fail(sizes33, tmp_path, flag, count):
    done = kurstack("trim", sizes33, "--out", tmp_path, flag, count, "--plots", tmp_path)
    assert done.returncode != 0
    assert "the spread needs two or more samples" in done.stderr
    assert not (tmp_path / "trim.json").exists()


def test_six_samples_in_three_workers(sizes33, tmp_path):
    done = kurstack("trim", sizes33, "--out", tmp_path, "--samples", 6, "--drift-samples", 3, "--workers", 3,
                    "--plots", tmp_path)
    assert done.returncode == 0, done.stderr
    result = json.loads((tmp_path / "trim.json").read_text())
    assert result["seeds"] == list(range(1, 7))
    assert len(set(result["offsets_mv"])) == 6
    assert all(step > 0 for step in result["steps_mv"] + result["mean_steps_mv"])
    assert len(result["mean_steps_mv"]) == 6
    assert (tmp_path / "trim-histogram.png").is_file()

    design, last = result["design"], result["placements"][-1]
    assert 1 <= len(result["placements"]) <= trim.PLACEMENTS
    assert design["resistor_l"] == last["resistor_l"]
    assert abs(last["step_mv"] / design["step_asked_mv"] - 1) <= trim.STEP_TOLERANCE
    assert last["offsets_mv"]["0"] < last["offsets_mv"]["15"] < last["offsets_mv"]["16"] < last["offsets_mv"]["31"]
    assert design["unit_correction_mv"] == pytest.approx(design["step_mv"] / 2)

    assert set(result["drift"]) == set(trim.DRIFT_CORNERS)
    assert all(row["samples"] == 3 and math.isfinite(row["tracking_error"]) for row in result["drift"].values())
    assert set(result["budget"]) == {"tt", "ss_hot", "ff_cold"}
    for name, row in result["budget"].items():
        terms = [row[key] for key in ("half_step_mv", "drift_mv", "tracking_mv", "carry_mv")]
        assert row["total_mv"] == pytest.approx(sum(terms))
        assert row["met"] == (row["total_mv"] <= trim.LIMIT_MV)
        assert f"budget {name}: half step" in done.stdout
    for key in ("carry_sigma_mv", "carry_sigma_hand_mv", "gain_sigma"):
        assert np.isfinite(design[key]) and design[key] > 0, key
