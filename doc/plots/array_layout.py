# usage: klayout -zz -r doc/plots/array_layout.py -rd gds=GDS -rd png=PNG -rd run=RUN
import os
import pya

lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()

layout = view.cellview(0).layout()
top = view.cellview(0).cell
box = top.dbbox()
area = box.width() * box.height()

# caption under the cell, as a ruler with its text and no ticks
caption = pya.Annotation()
caption.p1 = pya.DPoint(box.left, box.bottom - 4)
caption.p2 = pya.DPoint(box.right, box.bottom - 4)
caption.fmt = "%s  %.1f x %.1f um, %.0f um2  (%s)" % (top.name, box.width(), box.height(), area, run)
caption.style = pya.Annotation.StyleLine
caption.outline = pya.Annotation.OutlineDiag
view.insert_annotation(caption)

view.zoom_box(pya.DBox(box.left - 4, box.bottom - 10, box.right + 4, box.top + 4))
view.save_image(png, 700, int(700 * (box.height() + 14) / (box.width() + 8)))
