# Generates doc/core_layout.png, the datasheet's picture of the drawn core
import os
import sys
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layer_props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# load the layout with the kit's colours
view = lay.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(layer_props)
view.max_hier()

# hide the markers that only cover the drawing
hidden = {(189, 4), (52, 0), (128, 0), (111, 0), (28, 0)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    layer.next()

# draw on white, without grid or labels
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# write the picture at the layout's own aspect ratio
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
width = 640
height = int(round(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"core_layout: wrote {png}")
