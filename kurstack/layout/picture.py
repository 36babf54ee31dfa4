import os
from pathlib import Path

from .errors import LayoutError

WIDTH = 1200
MARGIN = 1.05


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    pdk = os.environ.get("PDK", "sky130A")
    path = Path(root or "") / pdk / "libs.tech" / "klayout" / "tech" / f"{pdk}.lyp"
    if not root or not path.is_file():
        raise LayoutError(f"no KLayout layer properties at {path}")
    return path


def read_cell(gds_path, cell):
    """A GDS file read with KLayout, and its drawn cell of that name."""
    import klayout.db as db

    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise LayoutError(f"no GDS file at {gds_path}")
    layout = db.Layout()
    layout.read(str(gds_path))
    top = layout.cell(cell)
    if top is None or top.bbox().empty():
        raise LayoutError(f"{gds_path} holds no drawn cell {cell}")
    return layout, top


def draw_png(gds_path, cell, png_path, width=WIDTH):
    """The whole cell, every level of its hierarchy, in the kit's layer colours."""
    import klayout.lay as lay

    gds_path, png_path = Path(gds_path), Path(png_path)
    layout, top = read_cell(gds_path, cell)
    box = top.dbbox()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds_path), True)
    view.cellview(index).cell_name = cell
    view.load_layer_props(str(layer_properties()))
    view.max_hier()
    margin = (MARGIN - 1) / 2
    view.zoom_box(box.enlarged(box.width() * margin, box.height() * margin))
    height = max(1, round(width * box.height() / box.width()))
    png_path.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png_path), width, height)
    if not png_path.is_file():
        raise LayoutError(f"KLayout wrote no {png_path}")
    return png_path
