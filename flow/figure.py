#------------------------------------------------------------------------------
# figure.py  picture of the routed counter for the docs
#------------------------------------------------------------------------------
# klayout -n sg13g2 -zz -r flow/figure.py -rd gds=GDS -rd png=PNG
import pya

# Only the metals are drawn, because the fill cells' shapes would cover
# every empty row and hide the routing.
SHOWN = {f"{name}.drawing" for name in
         ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")}

view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
view.set_config("background-color", "#ffffff")
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = node.name in SHOWN
    layers.next()

view.zoom_fit()
view.save_image(png, 700, 700)
