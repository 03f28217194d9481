"""Render the drawn core to a small PNG with the kit's layer colours."""
import os
import sys

import klayout.lay as lay

WIDTH_PX = 300


def main(gds, png):
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(gds):
        sys.exit(f"{gds}: no such layout")
    if not os.path.isfile(properties):
        sys.exit(f"{properties}: no layer properties")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        sys.exit(f"{gds}: the top cell is empty")
    height_px = int(WIDTH_PX * box.height() / box.width())
    target = box.enlarged(1.0, 1.0)
    view.zoom_box(target)
    view.save_image_with_options(png, WIDTH_PX, height_px, 0, 0, 0, target, False)
    size = os.path.getsize(png)
    print(f"{png}: {WIDTH_PX} x {height_px} px, {size // 1024} kB")
    if size > 150 * 1024:
        sys.exit(f"{png}: larger than 150 kB")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
