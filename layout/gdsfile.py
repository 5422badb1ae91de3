# GDS reading for the layout checks

import sys

import pya

# GDS layers of SG13G2
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD block": (7, 21),
    "Metal1": (8, 0),
    "Metal1 text": (8, 25),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "PolyRes": (128, 0),
    "TopMetal2": (134, 0),
}


# Stop on an input that cannot be read
def refuse(tool, message):
    print("%s: error: %s" % (tool, message), file=sys.stderr)
    sys.exit(1)


# Read a GDS file with exactly one top cell
def read(tool, path):
    if not path:
        refuse(tool, "no layout given, run with -rd gds=PATH")
    try:
        with open(path, "rb") as handle:
            head = handle.read(4)
    except OSError as problem:
        refuse(tool, "cannot read %s: %s" % (path, problem.strerror))
    if head != b"\x00\x06\x00\x02":
        refuse(tool, "%s is not a GDS file" % path)
    layout = pya.Layout()
    try:
        layout.read(path)
    except Exception as problem:
        refuse(tool, "cannot read %s as GDS: %s" % (path, problem))
    tops = layout.top_cells()
    if not tops:
        refuse(tool, "%s has no top cell" % path)
    if len(tops) > 1:
        refuse(tool, "%s has %d top cells, not one" % (path, len(tops)))
    return layout, tops[0]


# Collect the shapes of one named layer under the top cell
def shapes(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index))


# Format a box in um
def where(box, dbu):
    b = box.to_dtype(dbu)
    return "(%.2f, %.2f) to (%.2f, %.2f)" % (b.left, b.bottom, b.right, b.top)
