from pathlib import Path

import jinja2

from .design import load_design

TEMPLATES = Path(__file__).parent / "templates"
CELLS = ("opamp33_input", "opamp33_load")


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render_cells(design_path, out_dir, cells=CELLS):
    design = load_design(design_path)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells:
        text = environment().get_template(f"{cell}.spice.j2").render(**design)
        target = out_dir / f"{cell}.spice"
        target.write_text(text)
        written.append(target)
    return written
