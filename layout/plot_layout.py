# Run by KLayout: klayout -zz -r layout/plot_layout.py -rd gds=GDS -rd png=PNG -rd lyp=LYP
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 480)
