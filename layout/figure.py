#------------------------------------------------------------------------------
# figure.py  picture of a drawn cell for the docs
#------------------------------------------------------------------------------
# klayout -n sg13g2 -zz -r layout/figure.py -rd gds=GDS -rd png=PNG
import pya

view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 1000)
