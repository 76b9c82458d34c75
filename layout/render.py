#!/usr/bin/env python3
# DAWRA column picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    gds, png = sys.argv[1], sys.argv[2]

    # turn the column on its side, sense amplifier on the left
    source = db.Layout()
    source.read(gds)
    layout = db.Layout()
    layout.dbu = source.dbu
    top = layout.create_cell("picture")
    column = layout.create_cell("column")
    column.copy_tree(source.cell("column"))
    top.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Trans.R270, 0, 0)))
    flat = os.path.splitext(png)[0] + ".gds"
    layout.write(flat)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(flat)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1800, 340)
    os.remove(flat)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
