"""Picture of a drawn cell for the datasheet.

Run from the project root as `$PYTHON_EXE doc/layout_plot.py CELL` after `$PYTHON_EXE layout/ovedsm_int1.py`;
it writes doc/plots/CELL.png, which is committed.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech")
# drawn layers in the picture, bottom up; the rest (implants, markers) stay hidden
SHOWN = ["64/18", "64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "89/44", "71/20"]
# the capacitor's plates cover the devices, so they are drawn as outlines
OUTLINED = ["70/20", "89/44", "71/20"]
HOLLOW = 1


def main(cell):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(os.path.join("build", "gds", f"{cell}.gds"))
    view.load_layer_props(os.path.join(TECH, "sky130A.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        source = f"{layer.source_layer}/{layer.source_datatype}"
        layer.visible = source in SHOWN
        if source in OUTLINED:
            layer.dither_pattern = HOLLOW
    view.zoom_fit()
    os.makedirs(os.path.join("doc", "plots"), exist_ok=True)
    view.save_image(os.path.join("doc", "plots", f"{cell}.png"), 640, 610)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "ovedsm_bootswitch")
