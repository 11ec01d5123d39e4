import pya

# the PCells' own text, thick-oxide, heat and marker layers cover the drawing, so they are left out
HIDDEN = {(63, 0), (44, 0), (51, 0), (52, 0), (40, 0), (111, 0), (28, 0), (8, 2), (5, 2), (31, 2)}

view = pya.LayoutView()
view.load_layout('build/gds/gopeli_core.gds', True)
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if (props.source_layer, props.source_datatype) in HIDDEN:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()
view.zoom_fit()
view.save_image('doc/images/gopeli_core_layout.png', 1000, 800)
