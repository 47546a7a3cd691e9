# =============================================================================
# layout_png.py          picture of a drawn cell for the datasheet
# =============================================================================
# Run by klayout -zz -r scripts/layout_png.py -rd gds=FILE -rd png=FILE
# -rd lyp=FILE; the kit's layer properties give the colours.

import pya

WIDTH = 900

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# keep the picture readable: implants, markers and fill stay hidden
hidden = {"nsdm", "psdm", "hvi", "lvtn", "hvtp", "npc", "areaid", "pwell",
          "text", "label", "pin", "boundary", "dnwell", "rpm", "urpm"}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    name = props.name.lower()
    if any(word in name for word in hidden):
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

box = view.cellview(0).cell.dbbox().enlarged(2, 2)
height = int(WIDTH * box.height() / box.width())
view.resize(WIDTH, height)
view.zoom_box(box)
view.save_image(png, WIDTH, height)
print(f"wrote {png}, {WIDTH} x {height} pixels")
