import importlib
import json
import os
import re
import subprocess
from pathlib import Path

from ..design import load_sizes
from ..render import with_trim_design
from .errors import LayoutError
from .picture import draw_png

# the view is committed, and signoff's [[rebuilt]] compares it with the one each build writes
LEF_HEADER = ("# LEF view of {cell}, written by Magic's lef write from the Tcl that {generator}\n"
              "# generates (make layout), and committed as views/{cell}.lef\n")

GENERATORS = {
    "opamp33_input": "kurstack.layout.input_cell",
    "opamp33_load": "kurstack.layout.load_cell",
    "opamp33_comp": "kurstack.layout.comp_cell",
    "opamp33_protect": "kurstack.layout.protect_cell",
    "opamp33_out": "kurstack.layout.out_cell",
    "opamp33_power": "kurstack.layout.power_cell",
    "opamp33_bias": "kurstack.layout.bias_cell",
    "opamp33_trim": "kurstack.layout.trim_cell",
    "opamp33": "kurstack.layout.top_cell",
}


def magicrc():
    root = os.environ.get("PDK_ROOT")
    pdk = os.environ.get("PDK", "sky130A")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    path = Path(root) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not path.is_file():
        raise LayoutError(f"no Magic start-up file at {path}")
    return path


# Magic reports a bad layer, a missing cell or a failed command on its console and goes on,
# exiting 0, so the log is read for those messages.
MAGIC_ERRORS = re.compile(r"Unrecognized|couldn't be read|No such file|[Ee]rror|Couldn't|Usage:|not found")


def magic_errors(text, cell):
    lines = text.splitlines()
    started = [i for i, line in enumerate(lines) if "from command line" in line]
    lines = lines[started[0] + 1:] if started else lines
    expected = [f"Cell {cell} couldn't be read", "No such file or directory"]
    if lines[:2] == expected:
        lines = lines[2:]
    return [line for line in lines if MAGIC_ERRORS.search(line)]


def run_magic(script, run_dir, cell):
    run_dir.mkdir(parents=True, exist_ok=True)
    log = run_dir / "magic.log"
    with log.open("w") as stream:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
            cwd=run_dir, stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT,
            timeout=600,
        )
    if result.returncode != 0:
        raise LayoutError(f"magic exited with {result.returncode}, see {log}")
    errors = magic_errors(log.read_text(errors="replace"), cell)
    if errors:
        raise LayoutError(f"magic reported {errors[0]!r}, see {log}")
    return log


def write_layout(sizes_path, out_dir, cells=None):
    cells = cells or list(GENERATORS)
    sizes = load_sizes(sizes_path)
    if "opamp33_trim" in cells:
        sizes = with_trim_design(sizes, sizes_path)
    design = sizes["cells"]
    out_dir = Path(out_dir).resolve()
    unknown = [cell for cell in cells if cell not in GENERATORS]
    if unknown:
        raise LayoutError(f"no layout generator for {', '.join(unknown)}")

    written = []
    for cell in cells:
        gds = out_dir / "gds" / f"{cell}.gds"
        record = out_dir / "gds" / f"{cell}.rings.json"
        script = out_dir / "layout" / f"{cell}.tcl"
        for path in (gds, record, script):
            path.parent.mkdir(parents=True, exist_ok=True)
            path.unlink(missing_ok=True)

        generator = importlib.import_module(GENERATORS[cell])
        lef = out_dir / "lef" / f"{cell}.lef"
        if getattr(generator, "LEF", False):
            lef.parent.mkdir(parents=True, exist_ok=True)
            lef.unlink(missing_ok=True)
        tcl, rings = generator.draw(design, gds)
        script.write_text(tcl)
        run_magic(script, out_dir / "runs" / f"layout_{cell}", cell)
        if not gds.is_file():
            raise LayoutError(f"magic wrote no {gds}")
        record.write_text(json.dumps({"cell": cell, "rings": rings}, indent=1) + "\n")
        picture = draw_png(gds, cell, out_dir / "plots" / f"layout-{cell}.png")
        written += [script, gds, record, picture]
        if getattr(generator, "LEF", False):
            if not lef.is_file():
                raise LayoutError(f"magic wrote no {lef}")
            lef.write_text(LEF_HEADER.format(cell=cell, generator=GENERATORS[cell]) + lef.read_text())
            written.append(lef)
    return written
