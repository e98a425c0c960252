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

# picture at the cell's own aspect, 1200 pixels on its longer side
box = view.active_cellview().cell.dbbox()
scale = 1200 / max(box.width(), box.height())
view.save_image(png, max(200, round(box.width() * scale)), max(200, round(box.height() * scale)))
