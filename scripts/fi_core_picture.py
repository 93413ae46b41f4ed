# ============================================================================
# fi_core_picture.py   generates doc/fi_core.png from the drawn core
# ============================================================================
# Run as: klayout -zz -r scripts/fi_core_picture.py -rd gds=build/gds/fi_core.gds -rd png=doc/fi_core.png

import pya

GDS = globals().get("gds", "build/gds/fi_core.gds")
PNG = globals().get("png", "doc/fi_core.png")

# ----------------------------------------------------------------------------
# Layers shown, with colours
# ----------------------------------------------------------------------------

SHOWN = [
    ("NWell", 31, 0, 0x8080c0),
    ("Activ", 1, 0, 0x00c000),
    ("GatPoly", 5, 0, 0xd02020),
    ("PolyRes", 128, 0, 0xffa040),
    ("Metal1", 8, 0, 0x4060ff),
    ("Metal2", 10, 0, 0xc0c0c0),
    ("Metal3", 30, 0, 0xe0e040),
    ("Metal4", 50, 0, 0x40e0e0),
    ("Metal5", 67, 0, 0xe040e0),
]

view = pya.LayoutView()
view.load_layout(GDS, True)
view.max_hier()
view.clear_layers()
for name, layer, datatype, colour in SHOWN:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.zoom_fit()

# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------

view.save_image(PNG, 800, 1400)
print(f"wrote {PNG}")
