import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# GDS layer, colour and fill pattern, drawn in this order
LAYERS = [
    ((64, 18), 0x7f5f00, 9),   # deep n-well
    ((64, 20), 0x3f7f3f, 9),   # n-well
    ((65, 20), 0x3fbf3f, 0),   # diffusion
    ((65, 44), 0xbfbf3f, 0),   # tap
    ((66, 20), 0xbf3f3f, 0),   # poly
    ((67, 20), 0x9f5fbf, 1),   # li
    ((68, 20), 0x3f5fdf, 1),   # metal1
    ((69, 20), 0xdf7f3f, 1),   # metal2
    ((70, 20), 0x3fbfbf, 1),   # metal3
    ((89, 44), 0xdf3f9f, 5),   # MIM top plate
    ((71, 20), 0x9f9fdf, 1),   # metal4
    ((72, 20), 0xdfdf7f, 1),   # metal5
]


def main(gds, png, width=1600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    for (layer, datatype), colour, pattern in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        properties.transparent = False
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width()) + 1
    # doc/slice_array.png is generated here; rerun this after a layout change instead of editing it.
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/slice_array.gds"
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/slice_array.png"
    main(gds, png)
