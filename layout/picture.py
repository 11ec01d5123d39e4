import pya

view = pya.LayoutView()
view.load_layout('build/gds/gopeli_core.gds', True)
view.max_hier()
view.zoom_fit()
view.save_image('doc/images/gopeli_core_layout.png', 1000, 800)
