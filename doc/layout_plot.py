# ----------------------------------------------------------------------
# layout_plot.py  layout picture of a drawn cell
# ----------------------------------------------------------------------
# Runs inside KLayout (klayout -zz -r), whose -rd options set gds, lyp,
# png and label, the caption naming the build. Magic's plot needs a display
# for the kit's layer styles, so KLayout renders the picture instead.

import os
import pya

SHOWN = ("nwell", "diff", "tap", "poly", "rpm", "li1",
         "met1", "met2", "met3", "met4", "met5", "capm", "cap2m")
LABELS = (".label", ".pin")
MAX_BYTES = 150000
SIZES = (1600, 1280, 1024, 800)
MARGIN = 0.04

# layout and the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.remove_unused_layers()
view.max_hier()

# Implants, markers and cuts are hidden, because at this scale they only
# cover the devices with noise.
node = view.begin_layers()
while not node.at_end():
    layer = node.current()
    name = layer.name.split(" ")[0]
    purpose = name[name.find("."):]
    layer.visible = name.split(".")[0] in SHOWN and (purpose == ".drawing" or purpose in LABELS)
    node.next()

view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("ruler-color", "#ffffff")

# frame with a margin
cell = view.cellview(0).cell
bbox = cell.dbbox()
if bbox.empty():
    raise RuntimeError("%s: cell %s is empty" % (gds, cell.name))
pad = MARGIN * max(bbox.width(), bbox.height())
frame = bbox.enlarged(pad, pad)

# scale bar near a fifth of the width, lower left
span = bbox.width() / 5
step = 1.0
while step * 10 <= span:
    step *= 10
length = max(s for s in (step, 2 * step, 5 * step) if s <= max(span, step))
bar = pya.Annotation()
bar.p1 = pya.DPoint(bbox.left, bbox.bottom - pad / 2)
bar.p2 = pya.DPoint(bbox.left + length, bbox.bottom - pad / 2)
bar.fmt = "%g um" % length
bar.style = pya.Annotation.StyleRuler
bar.outline = pya.Annotation.OutlineDiag
view.insert_annotation(bar)

# caption above the cell, drawn as a ruler with no ticks
caption = pya.Annotation()
caption.p1 = pya.DPoint(bbox.left, bbox.top + pad / 2)
caption.p2 = pya.DPoint(bbox.right, bbox.top + pad / 2)
caption.fmt = label
caption.style = pya.Annotation.StyleLine
caption.outline = pya.Annotation.OutlineDiag
view.insert_annotation(caption)

# largest picture that stays under the size limit
aspect = frame.width() / frame.height()
for size in SIZES:
    width = size if aspect >= 1 else max(1, round(size * aspect))
    height = size if aspect < 1 else max(1, round(size / aspect))
    view.save_image_with_options(png, width, height, 0, 0, 0, frame, False)
    if os.path.getsize(png) <= MAX_BYTES:
        print("%s: %d x %d, %d bytes" % (png, width, height, os.path.getsize(png)))
        break
else:
    os.remove(png)
    raise RuntimeError("%s: over %d bytes even at %d px" % (png, MAX_BYTES, SIZES[-1]))
