"""Writes doc/mat_layout.png, a picture of build/gds/mat.gds; run it with $PYTHON_EXE, which has klayout."""

import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# implants and npc would hide the devices
HIDDEN = {(93, 44), (94, 20), (95, 20)}


def main():
    view = lay.LayoutView()
    view.load_layout(str(ROOT / "build" / "gds" / "mat.gds"), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    layout = view.active_cellview().layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) not in HIDDEN and not node.source.endswith("/5")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(ROOT / "doc" / "mat_layout.png"), 1000, 730)


if __name__ == "__main__":
    main()
