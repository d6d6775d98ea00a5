# Generates the layout pictures in doc/ (generated files) from build/layout/CELL.gds with KLayout: make png
# Only the layers that show the floor plan are drawn: well, diffusion, poly, resistor bodies, metal1 to metal3, via1
# and the MIM plates.
import pya

shown = {(31, 0), (1, 0), (5, 0), (128, 0), (8, 0), (19, 0), (10, 0), (30, 0), (36, 0)}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
node = view.begin_layers()
while not node.at_end():
    layer = node.current()
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
    node.next()
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1200, 700)
