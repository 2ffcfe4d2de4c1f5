# Render a drawn cell's GDS to a PNG with KLayout
#
#   $PYTHON_EXE layout/render.py GDS PNG

import sys
import klayout.db as db
import klayout.lay as lay

# the layers worth seeing, with their colours, drawn in this order
LAYERS = [((64, 20), 0xb0b0ff, "nwell"), ((65, 20), 0x40c040, "diff"), ((66, 20), 0xff4040, "poly"),
          ((66, 44), 0x202020, "licon"), ((67, 20), 0x4080ff, "li1"), ((67, 44), 0x000080, "mcon"),
          ((68, 20), 0xa040ff, "met1"), ((81, 4), 0x808080, "boundary")]

if len(sys.argv) != 3:
    sys.exit("usage: render.py GDS PNG")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(sys.argv[1], True)
view.max_hier()
for (layer, datatype), colour, name in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5 if name not in ("boundary", "nwell") else 1
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(sys.argv[2], 1600, 900)
print(f"render: {sys.argv[2]}")
