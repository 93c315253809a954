import os

import pya

gds = globals().get("gds", "build/layout/readout_cell.gds")
png = globals().get("png", "doc/layout.png")
width = int(globals().get("width", "800"))
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

# implants and markers would hide the metal, so only the well, the conductors and
# the mim layers are shown
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (72, 20), (89, 44), (97, 44)}
for layer in view.each_layer():
    props = layer.source_layer, layer.source_datatype
    layer.visible = props in shown

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

bbox = view.active_cellview().cell.dbbox()
height = int(width * bbox.height() / bbox.width()) if bbox.width() > 0 else width
# no oversampling, so that the hatched layers keep few colours and the file stays small
view.save_image_with_options(png, width, height, 0, 1, 0, bbox, False)
