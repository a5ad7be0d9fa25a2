# ============================================================================
# render.py   PNG picture of a drawn cell
# ============================================================================
import sys

import klayout.lay as lay

COLOURS = {
    (64, 20): 0xc8c8ff, (65, 20): 0x40c040, (65, 44): 0x80e080, (66, 20): 0xe04040,
    (66, 13): 0x802020, (86, 20): 0xffb060, (67, 20): 0x9060c0, (68, 20): 0x4080ff,
    (69, 20): 0xff60ff, (70, 20): 0x30d0d0, (71, 20): 0xe0e040, (89, 44): 0x606060,
}


def render(gds, png, width=1000):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour in COLOURS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if layer in (68, 69, 70, 71) else 0
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])
