# Renders build/layout/tacora_sense.gds to a small PNG; run: make layout-picture
import pya

GDS = globals().get("gds", "build/layout/tacora_sense.gds")
PNG = globals().get("png", "doc/tacora_sense_layout.png")
LAYER_PROPERTIES = globals().get("lyp", "")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS, True)
if LAYER_PROPERTIES:
    view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()

# drawing layers only, filled, so that devices and wiring read at this scale
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (50, 0), (126, 0), (36, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in shown
    props.dither_pattern = 0 if key != (31, 0) else 1
    props.transparent = False
    layer.next()
view.zoom_fit()
view.save_image_with_options(PNG, 1400, 800, 0, 0, 0, pya.DBox(), False)
