# ring layout plot: the GDS in the kit's colours, devices to Metal3 (klayout -zz -r, -rd gds= png=)
import os
import klayout.lay as lay

tech = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(tech)
view.max_hier()

# devices, first three metals and the MIMs only, so the rows stay readable
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (31, 0), (14, 0), (30, 0), (36, 0)}
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    it.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 900)
print(f"wrote {png}")
