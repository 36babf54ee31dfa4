from pathlib import Path

import jinja2

from .design import DesignError, load_sizes

TEMPLATES = Path(__file__).parent / "templates"
CELLS = {
    "opamp33": ("opamp33_protect", "opamp33_input", "opamp33_load", "opamp33_bias", "opamp33_out", "opamp33_comp",
                "opamp33_power", "opamp33"),
    "opamp18": ("opamp18",),
}


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render_cells(sizes_path, out_dir, cells=None):
    sizes = load_sizes(sizes_path)
    if sizes.get("topology") not in CELLS:
        raise DesignError(f"{sizes_path}: unknown topology {sizes.get('topology')}")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    unknown = [cell for cell in cells or () if cell not in CELLS[sizes["topology"]]]
    if unknown:
        raise DesignError(f"{sizes_path}: {sizes['topology']} has no cell {', '.join(unknown)}")
    written = []
    for cell in cells or CELLS[sizes["topology"]]:
        written.append(write_template(f"{cell}.spice.j2", sizes["cells"], out_dir / f"{cell}.spice",
                                      f"{sizes_path}: {cell}"))
    return written


def write_template(name, values, target, what):
    try:
        text = environment().get_template(name).render(**values)
    except jinja2.TemplateNotFound as error:
        raise DesignError(f"no template {error.name}") from error
    except jinja2.UndefinedError as error:
        raise DesignError(f"{what} needs {error.message}") from error
    target.write_text(text)
    return target
