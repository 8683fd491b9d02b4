# Layout picture for the docs: drawn layers only, flattened, from the GDS
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.load_layout(gds, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# layers to show, with colours
shown = {
    (64, 20): "#c8e6c9",   # nwell
    (65, 20): "#a5d6a7",   # diffusion
    (66, 20): "#e53935",   # poly
    (67, 20): "#ab47bc",   # li
    (68, 20): "#1e88e5",   # metal1
    (69, 20): "#fb8c00",   # metal2
    (70, 20): "#00897b",   # metal3
    (71, 20): "#6d4c41",   # metal4
    (89, 44): "#fdd835",   # MIM
}
layout = view.cellview(0).layout()
props = view.begin_layers()
while not props.at_end():
    node = props.current()
    key = (node.source_layer, node.source_datatype)
    node.visible = key in shown
    if key in shown:
        node.fill_color = int(shown[key][1:], 16)
        node.frame_color = int(shown[key][1:], 16)
        node.dither_pattern = 0 if key in ((64, 20), (89, 44)) else 5
    props.next()

view.zoom_fit()
view.save_image(png, 1400, 1200)
