import sys

import klayout.db as db
import klayout.lay as lay

# $PYTHON_EXE layout/png.py LAYOUT.gds IMAGE.png
source, image = sys.argv[1], sys.argv[2]

# LAYERS SHOWN: GDS layer, datatype, fill colour, stipple
SHOWN = [
    (31, 0, 0xA0C8A0, 1),  # NWell
    (1, 0, 0x20A020, 0),  # Activ
    (14, 0, 0xC8A000, 2),  # pSD
    (5, 0, 0xD02020, 0),  # GatPoly
    (8, 0, 0x2040D0, 1),  # Metal1
    (10, 0, 0xB040C0, 1),  # Metal2
    (30, 0, 0x30B0B0, 1),  # Metal3
    (36, 0, 0xE08040, 2),  # MIM
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
index = view.load_layout(source)
view.clear_layers()
for layer, datatype, colour, stipple in SHOWN:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    view.insert_layer(view.end_layers(), props)
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image_with_options(image, 1600, 700, 0, 0, 0, db.DBox(), False)
