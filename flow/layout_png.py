# KLayout batch script: the routed GDS as a PNG
#   klayout -zz -r flow/layout_png.py -rd gds=GDS -rd png=PNG -rd lyp=LYP -rd width=PIXELS
import pya

# Metal1..Metal5 and the two top metals, drawing only: fill and the cells' insides would bury
# the routing at this scale.
METALS = {8, 10, 30, 50, 67, 126, 134}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = node.source_layer in METALS and node.source_datatype == 0
    layers.next()

view.zoom_fit()
view.save_image(png, int(width), int(width))
