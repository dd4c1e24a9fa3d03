"""Rhivel layout plots: the core, its bitcell and the ladder."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/core.gds"
LADDER = "build/layout/ladder.gds"
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
# Activ, GatPoly, Cont, Metal1, Via1, Metal2, Via2, Metal3, NWell, pSD
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0), (14, 0)}


def view_of(gds, cell):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    layout = view.active_cellview().layout()
    view.active_cellview().cell = layout.cell(cell)
    view.max_hier()
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    return view, layout


def plot(gds, cell, box, path, width, height):
    view, _ = view_of(gds, cell)
    view.zoom_box(box)
    view.save_image(path, width, height)
    print(f"plot: {path} ({os.path.getsize(path) // 1024} kB)")


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else GDS
    os.makedirs("doc", exist_ok=True)
    _, layout = view_of(gds, "core")
    core = layout.cell("core").dbbox().enlarged(0.5, 0.5)
    cell = layout.cell("bitcell").dbbox().enlarged(0.2, 0.2)
    plot(gds, "core", core, "doc/core_layout.png", 900, int(900 * core.height() / core.width()))
    plot(gds, "bitcell", cell, "doc/bitcell_layout.png", 600, int(600 * cell.height() / cell.width()))
    _, layout = view_of(LADDER, "ladder")
    ladder = layout.cell("ladder").dbbox().enlarged(0.5, 0.5)
    plot(LADDER, "ladder", ladder, "doc/ladder_layout.png", 500, int(500 * ladder.height() / ladder.width()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
