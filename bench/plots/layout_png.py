import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = [  # layer, datatype, colour, stipple
    (64, 20, 0x8fbc8f, 1), (75, 20, 0xdddddd, 1), (65, 20, 0x22aa22, 0), (65, 44, 0x66cc66, 0),
    (66, 20, 0xdd3333, 0), (67, 20, 0x9966cc, 5), (68, 20, 0x3366ff, 3), (69, 20, 0xff9900, 2),
    (66, 44, 0x000000, 0), (67, 44, 0x333333, 0), (68, 44, 0x663300, 0),
]


def render(gds, png, size=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.4")
    view.load_layout(str(gds), True)
    view.clear_layers()
    for layer, datatype, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}"
        props.fill_color = props.frame_color = 0xff000000 | colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    labels = lay.LayerPropertiesNode()
    labels.source = "*/5"
    labels.frame_color = 0x000000
    view.insert_layer(view.end_layers(), labels)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    width = size
    height = int(size * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    name = sys.argv[1] if len(sys.argv) > 1 else "level_shifter"
    root = Path(os.environ.get("ROOT", "."))
    render(root / "build/layout" / f"{name}.gds", root / "doc/plots" / f"layout_{name}.png")
