import json
import math
import subprocess
import sys

import pytest

from kurstack import trim
from kurstack.design import DesignError

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "trim"
SEEDS = [1, 2, 3, 4, 5]
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"


def kurstack(*args):
    return subprocess.run([sys.executable, "-m", "kurstack", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


# statistics, range and step

def test_statistics_of_a_written_log():
    offsets = trim.parse((CASES / "offsets.out").read_text(), SEEDS, "offsets.out")
    assert offsets == {1: -0.5, 2: 1.5, 3: -0.5, 4: 1.5, 5: 0.5}

    # mean 0.5 mV, deviations -1, 1, -1, 1, 0 over 4 degrees of freedom give 1 mV
    figures = trim.statistics(list(offsets.values()), gm1_us=310.0)
    assert figures["mean_mv"] == pytest.approx(0.5)
    assert figures["sigma_mv"] == pytest.approx(1.0)
    assert figures["range_mv"] == pytest.approx(5.0)
    assert figures["step_mv"] == pytest.approx(10 / 31)
    assert figures["unit_correction_mv"] == pytest.approx(5 / 31)
    assert figures["unit_current_na"] == pytest.approx(50.0)

    negative = trim.statistics([-value for value in offsets.values()], gm1_us=310.0)
    assert negative["mean_mv"] == pytest.approx(-0.5)
    assert negative["range_mv"] == pytest.approx(5.0)


def test_one_offset_has_no_spread():
    with pytest.raises(DesignError):
        trim.statistics([1.0], gm1_us=300.0)


@pytest.mark.parametrize("old, new, reason", [
    ("offset_3 = -5.000000000e-01\n", "", "no offset for seed 3"),
    ("offset_2 = 1.500000000e+00\n", "offset_2 = 1.500000000e+00\noffset_2 = 1.5e+00\n", "seed 2 printed twice"),
    ("offset_4 = 1.500000000e+00\n", "offset_4 = 1.5.0e+00\n", "unparsed offset line"),
    ("offset_5 = 5.000000000e-01\n", "offset_6 = 5.000000000e-01\n", "seed 6 is not in"),
], ids=["missing", "duplicate", "garbled", "foreign"])
def test_faulty_log_fails(old, new, reason):
    text = (CASES / "offsets.out").read_text()
    assert old in text
    with pytest.raises(DesignError, match=reason):
        trim.parse(text.replace(old, new), SEEDS, "offsets.out")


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
    lines = (CASES / "models_global.spice").read_text().splitlines()
    kept = [line for line in lines if not line.startswith(f"+ sw_mm_vth0_{PFET} ")]
    assert len(kept) == len(lines) - 1
    partial = tmp_path / "models_global.spice"
    partial.write_text("\n".join(kept) + "\n")
    with pytest.raises(DesignError, match=f"no sw_mm_vth0_{PFET}"):
        trim.mismatch_constants(partial)


def test_kit_constants():
    assert trim.mismatch_constants() == {NFET: 3.356e-3, PFET: 5.856e-3}


# worker split

@pytest.mark.parametrize("samples, workers", [(12, 2), (200, 8), (7, 3), (3, 8), (1, 1)])
def test_split_gives_every_seed_once(samples, workers):
    shares = trim.split(samples, workers)
    assert len(shares) == workers
    assert sorted(seed for share in shares for seed in share) == list(range(1, samples + 1))
    assert max(map(len, shares)) - min(map(len, shares)) <= 1


# one real run

def test_twelve_samples_in_two_workers(sizes33, tmp_path):
    done = kurstack("trim", sizes33, "--out", tmp_path, "--samples", 12, "--workers", 2, "--plots", tmp_path)
    assert done.returncode == 0, done.stderr
    result = json.loads((tmp_path / "trim.json").read_text())
    assert result["seeds"] == list(range(1, 13))
    assert len(set(result["offsets_mv"])) == 12
    assert (tmp_path / "trim-histogram.png").is_file()

    # twelve samples pin sigma down to about 20 %, so the bound is loose
    ratio = result["sigma_mv"] / result["hand_sigma_mv"]
    assert 1 / 1.5 < ratio < 1.5, f"Monte Carlo {result['sigma_mv']:.3g} mV, hand {result['hand_sigma_mv']:.3g} mV"
