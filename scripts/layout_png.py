#!/usr/bin/env python3
"""Layout pictures of the drawn cells."""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour, frame colour
LAYERS = [
    ((64, 18), 0xd8d0f0, 0x8070c0),
    ((64, 20), 0xf0e6c8, 0xc0a060),
    ((65, 20), 0x60b060, 0x60b060),
    ((66, 20), 0xd04040, 0xd04040),
    ((68, 20), 0x4060d0, 0x4060d0),
    ((69, 20), 0xa0a0a0, 0x707070),
    ((70, 20), 0x40a0a0, 0x40a0a0),
]

WIDTH = 600


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (layer, datatype), fill, frame in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image(png, WIDTH, height)
    print(f"wrote {png} ({WIDTH} x {height} px)")


def main():
    for cell in sys.argv[1:]:
        render(f"build/gds/{cell}.gds", f"doc/{cell}.png")


if __name__ == "__main__":
    main()
