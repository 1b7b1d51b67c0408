# KLayout batch script (klayout -zz -r flow/render_png.py -rd gds=G -rd out=P [-rd lyp=L]):
# a PNG of the GDS's top cell, every hierarchy level drawn, with the kit's layer colours.
import pya

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821  (set by -rd)
try:
    if lyp:  # noqa: F821
        view.load_layer_props(lyp)  # noqa: F821
except NameError:
    pass
view.max_hier()
view.zoom_fit()
view.save_image(out, 1600, 1600)  # noqa: F821
print("wrote %s" % out)  # noqa: F821
