# ------------------------------------------------------------------------------
# snapshot.py  PNG view of a layout with the kit's layer colours
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH        = 1400
ZOOM_COLUMNS = 7
PITCH        = 5.60
GAP          = 12


def render(view, box, width):
    height = int(width * box.height() / box.width())
    return view.get_pixels_with_options(width, height, 0, 0, 0.0, box), height


def main():
    gds, png = sys.argv[1], sys.argv[2]
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # whole line above, the row start with the first segment gate below
    whole = view.active_cellview().cell.dbbox()
    start = db.DBox(whole.left, whole.bottom, whole.left + ZOOM_COLUMNS * PITCH, whole.top)
    upper, upper_height = render(view, whole, WIDTH)
    lower, lower_height = render(view, start, WIDTH)

    # KLayout has no image paste, so the two views are copied pixel by pixel
    sheet = lay.PixelBuffer(WIDTH, upper_height + GAP + lower_height)
    sheet.fill(0xffffffff)
    for y in range(upper_height):
        for x in range(WIDTH):
            sheet.set_pixel(x, y, upper.pixel(x, y))
    for y in range(lower_height):
        for x in range(WIDTH):
            sheet.set_pixel(x, upper_height + GAP + y, lower.pixel(x, y))
    sheet.write_png(png)


if __name__ == "__main__":
    main()
