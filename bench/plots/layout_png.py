import sys
import tempfile
from pathlib import Path

import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image
import matplotlib.pyplot as plt

LAYERS = [  # layer, datatype, colour, stipple
    (75, 20, 0xe8e8e8, 0), (64, 20, 0xc8e6c8, 0), (65, 20, 0x2e9e2e, 0), (65, 44, 0x7fcc7f, 0),
    (66, 20, 0xe03030, 0), (67, 20, 0x9060c0, 9), (68, 20, 0x3060ff, 5), (69, 20, 0xff9900, 6),
    (66, 44, 0x202020, 0), (67, 44, 0x202020, 0), (68, 44, 0x202020, 0),
    (70, 20, 0x00a0a0, 7), (89, 44, 0x805020, 0), (71, 20, 0x8a2be2, 8),
]
CAPTION_PIXELS = 30
DPI = 100


def render(gds, png, size=600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.6")
    view.set_config("text-color", "#000000")
    view.load_layout(str(gds), True)
    view.clear_layers()
    for layer, datatype, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}"
        props.fill_color = props.frame_color = 0xff000000 | colour
        props.dither_pattern = stipple
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    for layer in (68, 69, 70):
        labels = lay.LayerPropertiesNode()
        labels.source = f"{layer}/5"
        labels.frame_color = labels.fill_color = 0xff000000
        view.insert_layer(view.end_layers(), labels)
    view.max_hier()
    cell = view.cellview(0).cell.dbbox()
    box = cell.enlarged(0.5, 0.5)
    height = int(size * box.height() / box.width())
    view.save_image_with_options(str(png), size, height, 0, 0, 0, box, False)
    return cell.width(), cell.height()


def caption(picture, png, text):
    # The layout picture is placed pixel for pixel above a band that names its source.
    image = matplotlib.image.imread(picture)
    height, width = image.shape[:2]
    figure = plt.figure(figsize=(width / DPI, (height + CAPTION_PIXELS) / DPI), dpi=DPI)
    axis = figure.add_axes((0, CAPTION_PIXELS / (height + CAPTION_PIXELS), 1, height / (height + CAPTION_PIXELS)))
    axis.imshow(image, interpolation="nearest")
    axis.set_axis_off()
    figure.text(0.01, 2 / (height + CAPTION_PIXELS), text, fontsize=6.5, va="bottom", family="monospace")
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


if __name__ == "__main__":
    for name in sys.argv[1:] or ["level_shifter", "detector"]:
        gds = Path("build/layout") / f"{name}.gds"
        with tempfile.TemporaryDirectory() as folder:
            picture = Path(folder) / "layout.png"
            width, height = render(gds, picture)
            text = (f"{gds}, drawn by python3 layout/core.py build/layout; python3 bench/plots/layout_png.py\n"
                    f"drawn layout of {name}, {width:.2f} x {height:.2f} um")
            caption(picture, Path("doc/plots") / f"layout_{name}.png", text)
