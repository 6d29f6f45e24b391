# Picture of a built layout: klayout -zz -r layout/png.py -rd gds=GDS -rd png=PNG
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# only the layers a reader needs, drawn in the usual colours
shown = {
    (64, 18): 0x606060, (64, 20): 0xb0b000, (65, 20): 0x00a000, (65, 44): 0x008000,
    (66, 20): 0xd00000, (67, 20): 0x8040c0, (68, 20): 0x2060ff, (69, 20): 0xff00ff,
    (70, 20): 0x00c0c0, (71, 20): 0xff8000, (89, 44): 0x804000,
}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in shown
    if key in shown:
        props.fill_color = shown[key]
        props.frame_color = shown[key]
        props.dither_pattern = 5
    view.set_layer_properties(layer, props)
    layer.next()

# four pixels an um, with a small margin
box = view.active_cellview().cell.dbbox().enlarged(2, 2)
view.zoom_box(box)
view.save_image(png, int(box.width() * 4), int(box.height() * 4))
