# GDS cases of the kit rule measurement

import os

import pya

# Widths of a narrow neighbour line in um
NARROW = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal2": 2.0}

LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
          "Metal3": (30, 0), "NWell": (31, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# Spacing rules beside wide lines: rule, layer, width, run and space in um
WIDE = {
    "M1.e": ("Metal1", 0.30, 1.0, 0.22),
    "M2.e": ("Metal2", 0.39, 1.0, 0.24),
    "M3.e": ("Metal3", 0.39, 1.0, 0.24),
    "M4.e": ("Metal4", 0.39, 1.0, 0.24),
    "M5.e": ("Metal5", 0.39, 1.0, 0.24),
    "M1.f": ("Metal1", 10.0, 10.0, 0.60),
    "M4.f": ("Metal4", 10.0, 10.0, 0.60),
    "TM2.bR": ("TopMetal2", 5.0, 50.0, 5.0),
}


# Paint a rectangle in um
def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))


# Paint a contacted substrate tie with its metal1
def tie(cell, x1, y1, x2, y2):
    rect(cell, "Activ", x1, y1, x2, y2)
    rect(cell, "pSD", x1, y1, x2, y2)
    rect(cell, "Metal1", x1, y1, x2, y2)
    rect(cell, "Cont", x1 + 0.2, y1 + 0.2, x1 + 0.36, y1 + 0.36)


# Start a case with one N+ area beside its tie, far from what the case adds
def start():
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("rules_case")
    tie(cell, -300.0, 0.0, -299.0, 1.0)
    rect(cell, "Activ", -298.0, 0.0, -297.0, 1.0)
    return layout, cell


# Draw a wide line and a narrow neighbour at a space over a parallel run
def pair(cell, layer, width, space, run):
    rect(cell, layer, 0.0, -1.0, width, run + 1.0)
    rect(cell, layer, width + space, 0.0, width + space + NARROW[layer], run)


# Every case with the verdict the rule gives it
def cases():
    found = []

    # LU.b: a tie strip with N+ to its right, the farthest point of it given
    for name, distance, verdict in (("lub_19.9", 19.9, "met"), ("lub_20.1", 20.1, "violated")):
        found.append((name, "LU.b", verdict, [("tie", -1.0, -10.0, 0.0, 10.0),
                                               ("nplus", distance - 0.5, -0.25, distance, 0.25)]))
    found.append(("lub_nwell", "LU.b", "met", [("tie", -1.0, -10.0, 0.0, 10.0),
                                                ("nplus", 4.5, -0.25, 5.0, 0.25),
                                                ("nplus", 24.5, -0.25, 25.0, 0.25),
                                                ("nwell", 23.0, -2.0, 27.0, 2.0)]))
    near = ("nplus", 7.5, -0.25, 8.0, 0.25)
    far = ("nplus", 11.5, 2.0, 12.0, 2.5)
    found.append(("lub_far_first", "LU.b", "met", [("tie", -1.0, -10.0, 0.0, 10.0), far, near]))
    found.append(("lub_near_first", "LU.b", "met", [("tie", -1.0, -10.0, 0.0, 10.0), near, far]))

    # Spacing beside wide lines: one quantity just under or over its limit
    for rule, (layer, width, run, space) in WIDE.items():
        wide, long, close = 2 * width, 2 * run, space - 0.01
        steps = [("space_under", wide, close, long, "violated"),
                 ("space_over", wide, space + 0.01, long, "met"),
                 ("width_under", width - 0.01, close, long, "met"),
                 ("width_over", width + 0.01, close, long, "violated"),
                 ("run_under", wide, close, run - 0.01, "met"),
                 ("run_over", wide, close, run + 0.01, "violated")]
        if rule not in ("M1.e", "M2.e", "M1.f", "TM2.bR"):
            steps = steps[:1]
        for step, w, s, r, verdict in steps:
            found.append(("%s_%s" % (rule.replace(".", ""), step), rule, verdict, [("pair", layer, w, s, r)]))

    # Worst space picked with unequal spaces in both orders
    for name, first, second in (("M2e_order_close_first", 0.23, 0.25), ("M2e_order_close_last", 0.25, 0.23)):
        found.append((name, "M2.e", "violated", [("pair", "Metal2", 1.0, first, 3.0),
                                                 ("shift", 0.0, 20.0, ("pair", "Metal2", 1.0, second, 3.0))]))
    return found


# Draw one case
def draw(folder, name, shapes):
    layout, cell = start()
    for shape in shapes:
        dy = 0.0
        if shape[0] == "shift":
            dy, shape = shape[2], shape[3]
        kind = shape[0]
        if kind == "tie":
            tie(cell, *shape[1:])
        elif kind == "nplus":
            rect(cell, "Activ", *shape[1:])
        elif kind == "nwell":
            rect(cell, "NWell", *shape[1:])
        elif kind == "pair":
            layer, width, space, run = shape[1:]
            child = layout.create_cell("pair")
            pair(child, layer, width, space, run)
            cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(0.0, dy)))
    layout.write(os.path.join(folder, name + ".gds"))


# Write the cases and the layouts that cannot be measured
folder = globals().get("out", ".")
os.makedirs(folder, exist_ok=True)
for name, rule, verdict, shapes in cases():
    draw(folder, name, shapes)
    print("case %s %s %s" % (name, rule, verdict))

layout, cell = start()
layout.delete_layer(layout.find_layer(*LAYERS["pSD"]))
layout.write(os.path.join(folder, "no_psd.gds"))
with open(os.path.join(folder, "lub_19.9.gds"), "rb") as handle:
    whole = handle.read()
with open(os.path.join(folder, "truncated.gds"), "wb") as handle:
    handle.write(whole[:len(whole) // 2])
