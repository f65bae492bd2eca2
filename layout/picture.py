# ------------------------------------------------------------------------------
# picture.py  PNG view of a GDS layout through KLayout
# ------------------------------------------------------------------------------
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Drawn layers only: implants, markers and the MIM's companion layers clutter
# a small picture.
SHOWN = {
    (64, 20): "nwell",
    (65, 20): "diff",
    (65, 44): "tap",
    (66, 20): "poly",
    (67, 20): "li",
    (68, 20): "metal1",
    (69, 20): "metal2",
    (70, 20): "metal3",
    (71, 20): "metal4",
    (72, 20): "metal5",
    (89, 44): "mim",
}


def main():
    parser = argparse.ArgumentParser(description="Write a PNG view of one cell of a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default=None)
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--turn", action="store_true", help="turn a tall cell by 90 degrees to lie along the picture")
    parser.add_argument("--layers", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                         "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.cell) if args.cell else layout.top_cell()
    if cell is None:
        sys.exit(f"picture: no cell {args.cell!r} in {args.gds}")
    shown = args.gds
    if args.turn:
        # a column is long and narrow: show it turned, sensor end on the left
        turned = layout.create_cell(cell.name + "_turned")
        turned.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.R270)))
        shown = os.path.splitext(args.gds)[0] + "_turned.gds"
        layout.write(shown)
        cell = turned

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(shown, True)
    view.active_cellview().cell = view.cellview(index).layout().cell(cell.name)
    view.load_layer_props(args.layers)
    for node in view.each_layer():
        key = (node.source_layer, node.source_datatype)
        node.visible = key in SHOWN
    view.max_hier()
    view.zoom_fit()

    box = cell.dbbox()
    height = max(1, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
