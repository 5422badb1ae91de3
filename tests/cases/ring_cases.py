# GDS cases of the guard ring check

import os
import sys

import pya

# Ring outline and width in um
SIZE = 20.0
WIDTH = 1.2

# Contact cut and pitch of the tap in um
CUT = 0.16
PITCH = 0.36


# Paint a rectangle in um
def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(pya.DBox(x1, y1, x2, y2))


# Paint a tap strip: Activ under pSD with contacts and metal1
def tap(cell, x1, y1, x2, y2, metal=True, contacts=True):
    rect(cell, (1, 0), x1, y1, x2, y2)
    rect(cell, (14, 0), x1, y1, x2, y2)
    if metal:
        rect(cell, (8, 0), x1, y1, x2, y2)
    if not contacts:
        return
    x = x1 + 0.2
    while x + CUT <= x2 - 0.2:
        y = y1 + 0.2
        while y + CUT <= y2 - 0.2:
            rect(cell, (6, 0), x, y, x + CUT, y + CUT)
            y += PITCH
        x += PITCH


# Put a label on metal1 text
def label(cell, text, x, y):
    cell.shapes(cell.layout().layer(8, 25)).insert(pya.DText(text, pya.DTrans(x, y)))


# Draw one case
#
# The fault names one change from the good ring: gap, outside, label,
# uncovered or uncontacted.
def case(folder, name, fault=None):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ring_" + name)
    inner = SIZE - WIDTH

    # Draw the bottom strip, split in two for a gap
    if fault == "gap":
        tap(cell, 0, 0, 9.0, WIDTH)
        tap(cell, 11.0, 0, SIZE, WIDTH)
    else:
        tap(cell, 0, 0, SIZE, WIDTH)

    # Draw the top strip, with metal1 over its left part only when uncovered
    if fault == "uncovered":
        tap(cell, 0, inner, SIZE, SIZE, metal=False)
        rect(cell, (8, 0), 0, inner, 12.0, SIZE)
    else:
        tap(cell, 0, inner, SIZE, SIZE)

    # Draw the sides, the right one bare when uncontacted
    tap(cell, 0, 0, WIDTH, SIZE)
    tap(cell, inner, 0, SIZE, SIZE, contacts=(fault != "uncontacted"))

    # Draw a transistor gate
    rect(cell, (1, 0), 4.0, 4.0, 7.0, 6.0)
    rect(cell, (5, 0), 5.4, 3.6, 5.6, 6.4)

    # Draw a cmim plate, beyond the ring when outside
    if fault == "outside":
        rect(cell, (36, 0), 24.0, 5.0, 29.0, 10.0)
    else:
        rect(cell, (36, 0), 10.0, 10.0, 15.0, 15.0)

    # Label VSS on the ring, or on a separate metal1 patch
    if fault == "label":
        rect(cell, (8, 0), 3.0, 15.0, 4.0, 16.0)
        label(cell, "VSS", 3.5, 15.5)
    else:
        label(cell, "VSS", WIDTH / 2.0, SIZE / 2.0)

    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    print("ring_cases: wrote " + path)


# Write the cases
folder = globals().get("out")
if not folder:
    print("ring_cases: error: no folder given, run with -rd out=FOLDER", file=sys.stderr)
    sys.exit(1)
os.makedirs(folder, exist_ok=True)
case(folder, "good")
for fault in ["gap", "outside", "label", "uncovered", "uncontacted"]:
    case(folder, fault, fault)

# Write a layout without cells
empty = os.path.join(folder, "empty.gds")
pya.Layout().write(empty)
print("ring_cases: wrote " + empty)
