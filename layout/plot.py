"""Writes doc/img/stack_layout.png, a plot of build/layout/stack.gds."""
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else 'build/layout/stack.gds'
png = sys.argv[2] if len(sys.argv) > 2 else 'doc/img/stack_layout.png'
width = 1000

# GDS layer, datatype, colour, stipple, from the bottom up
LAYERS = [
    (64, 18, 0x9999ff, 0),   # deep n-well
    (64, 20, 0xccccff, 0),   # n-well
    (65, 20, 0x33aa33, 0),   # diffusion
    (66, 20, 0xdd2222, 0),   # poly
    (86, 20, 0xffaa00, 0),   # poly resistor implant
    (67, 20, 0xaa66cc, 5),   # li
    (68, 20, 0x3366ff, 5),   # met1
    (69, 20, 0xff66cc, 5),   # met2
    (70, 20, 0x00bbbb, 5),   # met3
    (71, 20, 0x888800, 5),   # met4
    (72, 20, 0x666666, 9),   # met5
]

view = lay.LayoutView()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.load_layout(gds, False)
view.clear_layers()
for layer, datatype, colour, stipple in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = '%d/%d@1' % (layer, datatype)
    node.fill_color = 0xff000000 | colour
    node.frame_color = 0xff000000 | colour
    node.dither_pattern = stipple
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
box = view.box()
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
