# klayout -zz -r doc/layout.py: writes doc/layout_vco.png from build/layout/vco.gds (make layout first)
import os
import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
pdk = os.environ["PDK_ROOT"]

view = pya.LayoutView()
view.load_layout(os.path.join(root, "build/layout/vco.gds"), 0)
view.load_layer_props(os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
# the outline's hatch would cover the whole block
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    if props.source_layer == 235 and props.source_datatype == 4:
        props.visible = False
        view.set_layer_properties(it, props)
    it.next()
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(root, "doc/layout_vco.png"), 900, 700)
