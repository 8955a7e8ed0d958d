# Core layout picture
import pya

# layers shown, with their colours
COLOURS = {
    (1, 0): 0x40a040, (5, 0): 0xd04040, (31, 0): 0xa0a0ff, (8, 0): 0x4060d0, (10, 0): 0xc0a000,
    (30, 0): 0x00a0a0, (50, 0): 0xa000a0, (67, 0): 0x806040, (36, 0): 0x303030, (126, 0): 0xe08020,
}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# show the drawn layers only
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    colour = COLOURS.get((props.source_layer, props.source_datatype))
    props.visible = colour is not None
    if colour is not None:
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 2 if props.source_layer in (67, 126) else 1
    view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
view.save_image(png, 1200, 860)
print(f"picture: {png}")
