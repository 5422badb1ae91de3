# Substrate guard ring check

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gdsfile import LAYERS, read, shapes, where
import gdsfile

# Kit devices of the extracted netlist
DEVICE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim")

# Require a contact within 1 um of every point of the ring, so that no
# stretch of it is left without a tie to its metal1
REACH_UM = 1.0


# Stop on an input that cannot be read
def refuse(message):
    gdsfile.refuse("guard_ring", message)


# Print the result with its reason
def result(passed, reason):
    print(reason)
    print("guard_ring = %d" % (1 if passed else 0))
    sys.exit(0)


# Read the layout
layout, top = read("guard_ring", globals().get("gds"))
dbu = layout.dbu

# Count the kit devices of the extracted netlist, read before any verdict
extracted = None
netlist = globals().get("netlist")
if netlist:
    try:
        with open(netlist) as handle:
            lines = handle.read().splitlines()
    except OSError as problem:
        refuse("cannot read %s: %s" % (netlist, problem.strerror))
    inside = False
    extracted = 0
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == top.name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            models = [word for word in words[1:] if "=" not in word]
            if models and models[-1] in DEVICE_MODELS:
                extracted += 1
    if extracted == 0:
        refuse("%s holds no device of %s" % (netlist, top.name))

# Find the substrate tap and the devices
#
# The kit draws an rppd body on PolyRes alone, with GatPoly only under its
# two heads, so PolyRes is the body.
nwell = shapes(layout, top, "NWell")
gatpoly = shapes(layout, top, "GatPoly")
activ = shapes(layout, top, "Activ")
tap = (activ & shapes(layout, top, "pSD")) - nwell - gatpoly
devices = {
    "transistor gate": (gatpoly & activ) - shapes(layout, top, "PolyRes"),
    "rppd body": shapes(layout, top, "PolyRes").merged(),
    "cmim plate": shapes(layout, top, "MIM").merged(),
}
count = sum(region.count() for region in devices.values())
if count == 0:
    result(False, "no transistor gate, rppd body or cmim plate in %s" % top.name)

# Pick the closed loop of tap that encloses the most devices
best = None
for polygon in tap.each_merged():
    if polygon.holes() == 0:
        continue
    outline = pya.Region(pya.Polygon(list(polygon.each_point_hull())))
    enclosed = sum(region.inside(outline).count() for region in devices.values())
    if best is None or (enclosed, outline.area()) > best[0]:
        best = ((enclosed, outline.area()), polygon, outline)
if best is None:
    pieces = tap.merged()
    result(False, "the substrate tap forms no closed ring, %d open %s within %s"
           % (pieces.count(), "piece" if pieces.count() == 1 else "pieces", where(pieces.bbox(), dbu)))
(enclosed, _), polygon, outline = best
ring = pya.Region(polygon)
span = where(ring.bbox(), dbu)

# Check the contacts along the ring
contacts = shapes(layout, top, "Cont") & ring
bare = ring - contacts.sized(int(round(REACH_UM / dbu)))
if not bare.is_empty():
    result(False, "ring %s has no contact within %.1f um of %s"
           % (span, REACH_UM, where(bare.bbox(), dbu)))

# Check the metal1 over the ring
metal1 = shapes(layout, top, "Metal1")
uncovered = ring - metal1
if not uncovered.is_empty():
    result(False, "ring %s lacks metal1 over %s" % (span, where(uncovered.bbox(), dbu)))

# Check every device lies inside
outside = [(kind, polygon) for kind, region in devices.items()
           for polygon in region.not_inside(outline).each()]
if outside:
    kind, polygon = outside[0]
    result(False, "ring %s leaves %d of %d devices outside, the first a %s at %s"
           % (span, len(outside), count, kind, where(polygon.bbox(), dbu)))

# Check the VSS label on the ring metal1
index = layout.find_layer(*LAYERS["Metal1 text"])
labels = pya.Texts() if index is None else pya.Texts(top.begin_shapes_rec(index)).with_text("VSS", False)
found = labels.interacting(metal1.interacting(ring))
if found.is_empty():
    places = ", ".join("(%.2f, %.2f)" % (t.x * dbu, t.y * dbu) for t in labels.each())
    result(False, "ring %s carries no VSS label on its metal1 (VSS labels on metal1: %s)"
           % (span, places or "none"))

# Compare the enclosed devices with the extracted netlist
#
# The extraction writes one device for each gate area, rppd body and cmim
# plate, so the two counts must agree. This holds the layout that was read to
# the circuit that was signed off.
if extracted is not None and extracted != enclosed:
    result(False, "ring %s encloses %d devices of the layout, but the extracted netlist holds %d"
           % (span, enclosed, extracted))

# Report the ring
label = next(iter(found.each()))
result(True, "ring %s encloses %d devices, is contacted and covered by metal1, and carries VSS at (%.2f, %.2f)"
       % (span, enclosed, label.x * dbu, label.y * dbu))
