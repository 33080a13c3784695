"""Picture of the drawn tempo_sampler for doc/plots/layout.png"""
import subprocess
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/tempo_sampler.gds"
LYP = "/sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(out="doc/plots/layout.png"):
    import os
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(GDS, True)
    view.load_layer_props(os.environ["PDK_ROOT"] + LYP)
    view.max_hier()
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    box = top.dbbox()
    # the title as polygons above the cell, on a layer of its own
    lines = ["tempo_sampler, the drawn layout: two bootstrapped switches and",
             "their Cs (ABBA beside BAAB, dummy ring); commit " + commit + ",",
             "make layout; $PYTHON_EXE layout/plot_layout.py"]
    title = layout.layer(1000, 0)
    gen = db.TextGenerator.default_generator()
    for n, line in enumerate(lines):
        text = gen.text(line, layout.dbu, 2.2)
        shift = db.Trans(db.Point(int(box.left / layout.dbu), int((box.top + 3 + 4 * (len(lines) - n)) / layout.dbu)))
        top.shapes(title).insert(text.transformed(shift))
    props = lay.LayerPropertiesNode()
    props.source = "1000/0@1"
    props.fill_color = props.frame_color = 0x000000
    props.dither_pattern = 0
    view.insert_layer(view.end_layers(), props)
    view.zoom_box(top.dbbox().enlarged(2, 2))
    view.save_image(out, 900, 1300)


if __name__ == "__main__":
    main(*sys.argv[1:])
