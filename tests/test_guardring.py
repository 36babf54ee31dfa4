import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kurstack import cli

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "guardring"
LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "nwell": (64, 20),
    "dnwell": (64, 18),
}


def load_case(name):
    return json.loads((CASES / f"{name}.json").read_text())


def rectangles(case):
    shapes = []
    for part in case.get("include", []):
        dx, dy = part.get("shift", [0.0, 0.0])
        for layer, (x0, y0, x1, y1) in rectangles(load_case(part["case"])):
            shapes.append((layer, (x0 + dx, y0 + dy, x1 + dx, y1 + dy)))

    # rounding keeps shifted and listed coordinates comparable
    def key(layer, box):
        return layer, tuple(round(value, 6) for value in box)

    for item in case.get("remove", []):
        target = key(item["layer"], item["box"])
        matches = [shape for shape in shapes if key(*shape) == target]
        assert matches, f"case removes a rectangle it does not have: {item}"
        shapes.remove(matches[0])
    return shapes + [(item["layer"], tuple(item["box"])) for item in case.get("shapes", [])]


def build(case, folder):
    gds = folder / "case.gds"
    record = folder / "case.rings.json"
    if "gds_text" in case:
        gds.write_text(case["gds_text"])
    elif case.get("gds", True):
        layout = db.Layout()
        layout.dbu = case.get("dbu", 0.001)
        cell = layout.create_cell(case.get("cell", "ringcell"))
        for layer, box in rectangles(case):
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
        layout.write(str(gds))
    if "record_text" in case:
        record.write_text(case["record_text"])
    elif "record" in case:
        record.write_text(json.dumps(case["record"]))
    return gds, record


def expected(lines, gds, record):
    return [line.replace("{gds}", str(gds)).replace("{record}", str(record)) for line in lines]


@pytest.mark.parametrize("name", sorted(path.stem for path in CASES.glob("*.json")))
def test_case(name, tmp_path, capsys):
    case = load_case(name)
    gds, record = build(case, tmp_path)

    code = cli.main(["guardring", str(gds), str(record)])
    output = capsys.readouterr()

    assert code == case["code"]
    assert output.out.splitlines() == expected(case.get("stdout", []), gds, record)
    assert output.err.splitlines() == expected(case.get("stderr", []), gds, record)


def test_command_line(tmp_path):
    case = load_case("two_rings_broken_first")
    gds, record = build(case, tmp_path)

    result = subprocess.run(
        [sys.executable, "-m", "kurstack", "guardring", str(gds), str(record)],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )

    assert result.returncode == 1
    assert result.stdout.splitlines() == case["stdout"]
    assert result.stderr == ""
