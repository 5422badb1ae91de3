# Print the bounding box of a GDS file's top cell in um, without the pSD
# implant (14/0), which Magic writes 0.03 um beyond the substrate ring's
# Activ and which the LEF outline leaves out
#
#   klayout -b -r tests/cases/gds_outline.py -rd gds=FILE

import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cells()[0]
box = pya.DBox()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if (info.layer, info.datatype) != (14, 0):
        box += top.dbbox_per_layer(index)
print("%.3f %.3f %.3f %.3f" % (box.left, box.bottom, box.right, box.top))
