import json
from pathlib import Path

import jinja2

from .design import DesignError, load_sizes

TEMPLATES = Path(__file__).parent / "templates"
CELLS = {
    "opamp33": ("opamp33_protect", "opamp33_input", "opamp33_load", "opamp33_bias", "opamp33_out", "opamp33_comp",
                "opamp33_power", "opamp33_trim", "opamp33"),
    "opamp18": ("opamp18",),
}


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def cell_names(topology, name=None, where="sizing"):
    """Each cell's name against its template. The sub-cells keep the topology's names, and the top
    cell, the last, takes the design's name (the topology's own if none is given)."""
    if topology not in CELLS:
        raise DesignError(f"{where}: unknown topology {topology}")
    *parts, top = CELLS[topology]
    name = name or top
    if name in parts:
        raise DesignError(f"{where}: the design's name {name} is that of one of its cells")
    return dict(zip([*parts, name], CELLS[topology]))


def render_cells(sizes_path, out_dir=None, cells=None, provisional=False):
    """The cell netlists of a sizing result. A design with a trim DAC takes its replica resistor
    from trim.json beside the sizing, which `kurstack trim` writes from the Monte Carlo spread;
    the sizing's own hand-sigma resistor is used only where provisional is asked for."""
    sizes = load_sizes(sizes_path)
    if not provisional:
        sizes = with_trim_design(sizes, sizes_path)
    if not isinstance(sizes.get("name"), str) or not sizes["name"]:
        raise DesignError(f"{sizes_path}: no design name")
    names = cell_names(sizes.get("topology"), sizes["name"], sizes_path)
    out_dir = Path(out_dir or Path(sizes_path).parent)
    out_dir.mkdir(parents=True, exist_ok=True)
    unknown = [cell for cell in cells or () if cell not in names]
    if unknown:
        raise DesignError(f"{sizes_path}: {sizes['name']} has no cell {', '.join(unknown)}")
    written = []
    for cell in cells or names:
        written.append(write_template(f"{names[cell]}.spice.j2", sizes["cells"] | {"name": sizes["name"]},
                                      out_dir / f"{cell}.spice", f"{sizes_path}: {cell}"))
    return written


def with_trim_design(sizes, sizes_path):
    """The sizing with the replica resistor that `kurstack trim` wrote to trim.json beside it."""
    if "trim" in sizes["cells"]:
        sizes["cells"]["trim"]["resistor"]["l"] = trim_resistor(Path(sizes_path).parent / "trim.json")
    return sizes


def write_template(name, values, target, what):
    try:
        text = environment().get_template(name).render(**values)
    except jinja2.TemplateNotFound as error:
        raise DesignError(f"no template {error.name}") from error
    except jinja2.UndefinedError as error:
        raise DesignError(f"{what} needs {error.message}") from error
    target.write_text(text)
    return target


def trim_resistor(path):
    if not path.is_file():
        raise DesignError(f"no trim design at {path} (run `kurstack trim`)")
    try:
        length = json.loads(path.read_text())["design"]["resistor_l"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DesignError(f"{path}: no design.resistor_l") from error
    if not isinstance(length, (int, float)) or not length > 0:
        raise DesignError(f"{path}: resistor length {length!r} is not positive")
    return length
