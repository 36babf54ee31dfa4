import os
import pickle
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from kurstack import etest
from kurstack.design import DEVICES, KIT, DesignError

ROOT = Path(__file__).resolve().parents[1]
ROWS = tomllib.loads((ROOT / "tests" / "fixtures" / "etest.toml").read_text())["row"]
MISSES = tomllib.loads((ROOT / "tests" / "cases" / "etest_misses.toml").read_text()).get("miss", [])
GM_ID = ROOT / "build" / "gm_id"
CORNERS = ("tt", "ff", "ss")
UNITS = {"V": 1.0, "mA": 1e-3}
THRESHOLD_TOLERANCE = 0.050
CURRENT_TOLERANCE = 0.15


def size(row):
    width, length = row["w_l"].split("/")
    return float(width), float(length)


def within(parameter, table, model, share=1.0):
    if parameter.startswith("VT"):
        return abs(model - table) <= share * THRESHOLD_TOLERANCE
    return abs(model / table - 1) <= share * CURRENT_TOLERANCE


def judge(source, comparisons):
    """Problems of (parameter, corner, table, model) comparisons against the listed misses."""
    listed = {(miss["parameter"], miss["corner"]): miss for miss in MISSES if miss["source"] == source}
    problems = []
    for parameter, corner, table, model in comparisons:
        miss = listed.get((parameter, corner))
        passed = within(parameter, table, model)
        if miss is None:
            if not passed:
                problems.append(f"{parameter} {corner}: table {table:g}, model {model:.4g}, not a listed miss")
            continue
        print(f"listed miss {parameter} {corner}: table {table:g}, model {model:.4g} ({miss['reason']})")
        if passed:
            problems.append(f"{parameter} {corner}: listed as a miss but now passes (model {model:.4g})")
        elif miss["table"] != table or not within(parameter, miss["model"], model, 0.1):
            problems.append(f"{parameter} {corner}: listed values {miss['table']:g}, {miss['model']:g} "
                            f"are not the table {table:g} and model {model:.4g}")
    return problems


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    out_dir = tmp_path_factory.mktemp("etest")
    jobs = [(name, corner) for name in etest.SUPPLY for corner in CORNERS]

    def extract(job):
        name, corner = job
        rows = {row["parameter"]: size(row) for row in ROWS if row["device"] == name}
        return job, etest.extract(DEVICES[name].model, rows, corner, out_dir)

    with ThreadPoolExecutor(max_workers=min(len(jobs), os.cpu_count() or 1)) as pool:
        return dict(pool.map(extract, jobs))


def test_extraction_matches_etest(extracted):
    comparisons = [(row["parameter"], corner, row[corner],
                    extracted[row["device"], corner][row["parameter"]] / UNITS[row["unit"]])
                   for row in ROWS for corner in CORNERS]
    compared = {(parameter, corner) for parameter, corner, _, _ in comparisons}
    stray = [miss["parameter"] for miss in MISSES
             if miss["source"] == "extraction" and (miss["parameter"], miss["corner"]) not in compared]
    assert not stray, f"listed misses that are not compared: {stray}"
    problems = judge("extraction", comparisons)
    assert not problems, "\n".join(problems)


def at(axis, value):
    index = np.flatnonzero(np.isclose(axis, value))
    assert len(index) == 1, f"{value} is not on the table grid"
    return index[0]


# the thick tables stop at 3.6 V, so the thick IDS rows are compared only through the extraction
def test_sweep_tables_match_etest():
    if not (GM_ID / "tables.stamp").is_file():
        pytest.fail(f"no gm/ID tables in {GM_ID}, run make devices first")
    comparisons = []
    for row in ROWS:
        if not row["parameter"].startswith("IDS") or etest.SUPPLY[row["device"]] != 1.8:
            continue
        with (GM_ID / f"{row['device']}-tt.pkl").open("rb") as stream:
            table = pickle.load(stream)
        width, length = size(row)
        if not np.isclose(table["L"], length).any():
            continue
        current = table["ID"][at(table["L"], length), at(table["VGS"], 1.8), at(table["VDS"], 1.8),
                              at(table["VSB"], 0.0)]
        comparisons.append((row["parameter"], "tt", row["tt"], current / table["W"] * width / UNITS[row["unit"]]))
    assert comparisons, "no thin IDS row is on the length grid of the gm/ID tables"
    problems = judge("sweep table", comparisons)
    assert not problems, "\n".join(problems)


def test_comparison_catches_doctored_figures():
    for row in ROWS:
        for corner in CORNERS:
            parameter, figure = row["parameter"], row[corner]
            assert within(parameter, figure, figure)
            if parameter.startswith("IDS"):
                assert not within(parameter, figure, 2 * figure)
                assert not within(parameter, figure, figure / 2)
            else:
                assert not within(parameter, figure, -figure)


@pytest.mark.parametrize("model, process, kit", [
    ("sky130_fd_pr__nfet_00v0", "tt", KIT),
    (DEVICES["nfet_01v8"].model, "tt", "nokit"),
    (DEVICES["nfet_01v8"].model, "xx", KIT),
])
def test_bad_request_fails(tmp_path, model, process, kit):
    with pytest.raises(DesignError):
        etest.extract(model, {"VTXNL": (7.0, 8.0)}, process, tmp_path, kit=kit)


def test_missing_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(etest.ngspice, "run", lambda deck, run_dir: "")
    with pytest.raises(DesignError):
        etest.extract(DEVICES["pfet_01v8"].model, {"IDSPS15S": (7.0, 0.15)}, "tt", tmp_path)


def test_unprinted_current_fails(tmp_path, monkeypatch):
    def run(deck, run_dir):
        run_dir.mkdir(parents=True, exist_ok=True)
        sweep = np.column_stack([np.arange(1801) * -0.001, np.zeros(1801)])
        np.savetxt(run_dir / "linear.txt", sweep, header="v-sweep i(vs0)", comments="")
        return "ids1 = -1.3e-03\n"

    monkeypatch.setattr(etest.ngspice, "run", run)
    with pytest.raises(DesignError, match="not printed"):
        etest.extract(DEVICES["pfet_01v8"].model, {"IDSPS15S": (7.0, 0.15)}, "tt", tmp_path)
