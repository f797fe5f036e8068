"""Made doc/plots/ring_layout.png from build/gds/ring.gds: klayout -zz -r layout/plot.py"""
import pya

SOURCE = "build/gds/ring.gds"
IMAGE = "doc/plots/ring_layout.png"
LAYERS = [((64, 20), 0x9a9a9a, 1), ((65, 20), 0x2e8b3a, 0), ((65, 44), 0x6b4f2a, 0), ((66, 20), 0xd02020, 0),
          ((67, 20), 0x8a5ac8, 0), ((68, 20), 0x2a70d0, 0), ((69, 20), 0xd09020, 0), ((70, 20), 0x20a0a0, 0),
          ((71, 20), 0x6a2c8c, 0)]

view = pya.LayoutView()
view.load_layout(SOURCE, 0)
view.max_hier()
for (layer, datatype), colour, hollow in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = props.frame_color = colour
    props.dither_pattern = 1 if hollow else 0
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(IMAGE, 1400, 380)
