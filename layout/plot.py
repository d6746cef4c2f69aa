# -----------------------------------------------------------------------------
# plot.py  layout pictures of the drawn cells
# -----------------------------------------------------------------------------
"""Usage: $PYTHON_EXE layout/plot.py CELL ...

Run from the project root. Reads build/gds/CELL.gds and writes
doc/CELL_layout.png, captioned with the script that draws the cell and
the commit."""
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH_PX      = 800
CAPTION_LAYER = "255/0"
LAYER_STYLES  = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
VIEW_SETTINGS = {
    "background-color": "#ffffff",
    "grid-visible":     "false",
    "text-visible":     "true",
    "text-font":        "1",
    "apply-text-trans": "true",
}


def plot(cell):
    gds = Path("build/gds", f"{cell}.gds")
    if not gds.is_file():
        sys.exit(f"plot.py: no {gds}; run make {gds} first")

    view = lay.LayoutView()
    for name, value in VIEW_SETTINGS.items():
        view.set_config(name, value)
    index = view.load_layout(str(gds))
    view.load_layer_props(str(LAYER_STYLES))
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell):
        sys.exit(f"plot.py: {gds} has no top cell {cell}")
    top = layout.cell(cell)
    view.select_cell(top.cell_index(), index)

    # Caption under the cell, about 18 px high
    # It goes on a layer of its own in the copy held in memory; the GDS
    # is left as it is.
    box = top.dbbox()
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    text = f"{cell}, drawn by layout/{cell}.tcl, commit {head}"
    size = box.width() / 45
    caption = layout.layer(db.LayerInfo.from_string(CAPTION_LAYER))
    top.shapes(caption).insert(db.DText(text, db.DTrans(box.left, box.bottom - 2 * size), size, -1))
    style = lay.LayerProperties()
    style.source = f"{CAPTION_LAYER}@{index + 1}"
    style.frame_color = style.fill_color = 0x000000
    view.insert_layer(view.end_layers(), style)

    # Picture
    view.max_hier()
    frame = db.DBox(box.left - size, box.bottom - 3 * size, box.right + size, box.top + size)
    height = round(WIDTH_PX * frame.height() / frame.width())
    picture = Path("doc", f"{cell}_layout.png")
    picture.parent.mkdir(exist_ok=True)
    view.save_image_with_options(str(picture), WIDTH_PX, height, 0, 0, 0, frame, False)
    print(f"{picture}: {WIDTH_PX} by {height} px, {picture.stat().st_size // 1024} kB")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    for name in sys.argv[1:]:
        plot(name)
