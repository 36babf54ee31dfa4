import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from kurstack.agreement import loop_check
from kurstack.design import load_corners
from kurstack.render import render_cells

from conftest import ROOT, check_misses

# loads and unity-gain frequencies away from the design point, each held to the loop bench at tt
GRID = [(load, ugf) for load in (1, 2, 5) for ugf in (15, 30)]
TOLERANCE = {"dc_gain_db": dict(abs=3), "ugf_mhz": dict(rel=0.15), "pm_deg": dict(abs=5)}


def variant(folder, load=None, ugf=None, aim=None):
    text = (ROOT / "designs" / "opamp33.toml").read_text()
    for key, value in (("cl_pf", load), ("ugf_design_mhz", ugf), ("phase_margin_deg", aim)):
        if value is not None:
            text, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", text, flags=re.M)
            assert count == 1, key
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "design.toml"
    path.write_text(text)
    return path


def size(path, out):
    return subprocess.run([sys.executable, "-m", "kurstack", "size", str(path), "--out", str(out)], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)


def grid_point(folder, load, ugf):
    out = folder / "sizes"
    result = size(variant(folder, load, ugf), out)
    if result.returncode != 0:
        return {"stopped": result}
    sizes = out / "sizing.json"
    # a grid point's loop needs no Monte Carlo spread, so its DAC keeps the sizing's own resistor
    render_cells(sizes, out, provisional=True)
    tt = next(corner for corner in load_corners(ROOT / "signoff" / "opamp33.limits.toml") if corner.name == "tt")
    predicted = json.loads(sizes.read_text())["corners"]["tt"]["block"]
    return {"predicted": predicted, "simulated": loop_check(sizes, tt, folder / "loop")}


@pytest.fixture(scope="module")
def grid(tmp_path_factory):
    root = tmp_path_factory.mktemp("grid")
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = pool.map(lambda point: grid_point(root / f"cl{point[0]}_ugf{point[1]}", *point), GRID)
        return dict(zip(GRID, results))


def test_grid_holds_the_loop_bench_or_is_listed(grid):
    misses = {}
    for (load, ugf), result in grid.items():
        point = f"cl{load}_ugf{ugf}"
        if "stopped" in result:
            stopped = result["stopped"]
            lines = stopped.stderr.strip().splitlines()
            assert stopped.returncode == 2 and len(lines) == 1, stopped.stderr
            misses[(point, "grid", "sizing")] = lines[0]
            continue
        predicted, simulated = result["predicted"], result["simulated"]
        print(f"{point}: predicted {predicted}, loop bench {simulated}")
        for key, tolerance in TOLERANCE.items():
            if predicted[key] != pytest.approx(simulated[key], **tolerance):
                misses[(point, "grid", key)] = f"predicted {predicted[key]:.4g}, loop bench {simulated[key]:.4g}"
    check_misses("opamp33", misses, ("grid",), {f"cl{load}_ugf{ugf}" for load, ugf in GRID})


def test_grid_sizes_at_least_the_design_point(grid):
    assert "predicted" in grid[(2, 15)]


@pytest.mark.parametrize("aim, message", [
    (83, "kurstack: the phase margin can't reach its aim of 83 deg: at best"),
    (89, "kurstack: the phase-margin aim needs M9 at a gm/ID of"),
])
def test_unreachable_phase_margin_stops_the_sizing(tmp_path, aim, message):
    result = size(variant(tmp_path, aim=aim), tmp_path / "sizes")
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 2
    assert len(lines) == 1 and lines[0].startswith(message), result.stderr
    assert not (tmp_path / "sizes" / "sizing.json").exists()


@pytest.mark.parametrize("aim", [72, 80])
def test_reachable_phase_margin_sizes(tmp_path, aim):
    # the search lengthens RZ and widens M9 to reach an aim above the design's own 65 degrees
    result = size(variant(tmp_path, aim=aim), tmp_path / "sizes")
    if result.returncode != 0:
        check_misses("opamp33", {(f"aim{aim}", "grid", "sizing"): result.stderr.strip()}, ("grid",), (f"aim{aim}",))
        return
    check_misses("opamp33", {}, ("grid",), (f"aim{aim}",))
    sizes = json.loads((tmp_path / "sizes" / "sizing.json").read_text())
    assert min(sizes["corners"][name]["block"]["pm_deg"] for name in ("tt", "ss_hot", "ff_cold")) >= aim
