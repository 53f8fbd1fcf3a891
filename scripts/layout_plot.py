import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ("64/20", "#c8e6c9", "nwell"),
    ("65/20", "#4caf50", "diffusion"),
    ("66/20", "#e53935", "poly"),
    ("67/20", "#8e24aa", "li"),
    ("68/20", "#1e88e5", "metal1"),
    ("69/20", "#ec407a", "metal2"),
    ("70/20", "#26a69a", "metal3"),
    ("89/44", "#ffb300", "capacitor"),
    ("71/20", "#8d6e63", "metal4"),
]


def plot(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for source, colour, name in LAYERS:
        node = lay.LayerProperties()
        node.source = source
        node.name = name
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 0 if name in ("nwell", "metal3") else 2
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).cell.dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: layout_plot.py LAYOUT.gds OUT.png")
    plot(sys.argv[1], sys.argv[2], 1400)
    print(f"generated {sys.argv[2]} from {sys.argv[1]} by scripts/layout_plot.py")
