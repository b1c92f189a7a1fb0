"""Draw GDS top cells, side by side, to a small PNG with the kit's layer colours."""
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

GAP_UM = 10.0


def side_by_side(paths):
    """One layout with each file's top cell placed to the right of the last."""
    layout = db.Layout()
    top = layout.create_cell("core")
    x = 0.0
    for path in paths:
        part = db.Layout()
        part.read(path)
        cell = layout.create_cell(part.top_cell().name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    return layout


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: layout_png.py OUT.png LAYOUT.gds [LAYOUT.gds ...]")
    png, paths = sys.argv[1], sys.argv[2:]
    for path in paths:
        if not os.path.isfile(path):
            sys.exit(f"{path}: no such layout")
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    with tempfile.TemporaryDirectory() as folder:
        gds = paths[0]
        if len(paths) > 1:
            gds = os.path.join(folder, "core.gds")
            side_by_side(paths).write(gds)
        view = lay.LayoutView()
        view.load_layout(gds, True)
        if os.path.isfile(properties):
            view.load_layer_props(properties)
        view.max_hier()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.zoom_fit()

        # the longer side gets 900 pixels
        box = view.cellview(0).cell.dbbox()
        scale = 900 / max(box.width(), box.height())
        width = max(int(box.width() * scale), 200)
        height = max(int(box.height() * scale), 200)
        view.save_image(png, width, height)
    print(f"wrote {png} ({width} x {height})")


if __name__ == "__main__":
    main()
