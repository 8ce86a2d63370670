# KLayout (klayout -zz -r picture.py -rd gds=... -rd top=... -rd png=... -rd lyp=...): a PNG of a
# routed block, every layer of the kit's layer properties, at a width of -rd width pixels.
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
w = int(width)
box = view.box()
h = max(1, int(w * box.height() / box.width()))
view.save_image(png, w, h)
