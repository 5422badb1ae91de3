# Kit rules LU.b and the spacing beside wide lines

import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gdsfile import read, refuse, shapes, where

TOOL = "kit_rules"

# LU.b: farthest N+ active outside an n-well from a substrate tie, in um
TIE_DISTANCE_UM = 20.0

# Spacing beside wide lines: rule, layer, width and parallel run that a line
# must pass, and the space it needs, in um
WIDE_RULES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.60),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.60),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.60),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# Look this far past each space limit for the worst case that passes
WINDOW_UM = 1.0

# Points of the polygon that stands in for a disc in the distance search.
# It is drawn around the disc, so the search never misses a covered point,
# and the worst distance is then measured exactly from its point.
DISC_POINTS = 128

# Layers every block of the kit draws
REQUIRED = ("Activ", "pSD", "Cont", "Metal1")


# Polygon around a disc of radius r in database units
def disc(r):
    scale = r / math.cos(math.pi / DISC_POINTS)
    return pya.Polygon([pya.Point(int(math.ceil(scale * math.cos(2 * math.pi * i / DISC_POINTS))),
                                  int(math.ceil(scale * math.sin(2 * math.pi * i / DISC_POINTS))))
                        for i in range(DISC_POINTS)])


# Distance from a point to the nearest edge, with the nearest point
def nearest(x, y, edges):
    best = None
    for edge in edges:
        x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
        dx, dy = x2 - x1, y2 - y1
        length = dx * dx + dy * dy
        t = 0.0 if length == 0 else max(0.0, min(1.0, ((x - x1) * dx + (y - y1) * dy) / length))
        px, py = x1 + t * dx, y1 + t * dy
        d = math.hypot(x - px, y - py)
        if best is None or d < best[0]:
            best = (d, px, py)
    return best


# Measure LU.b
#
# The farthest distance is found by halving: the ties are grown by a disc
# until they cover every N+ area, and what is left at the last uncovered
# radius holds the worst points. Each is then measured exactly.
def tie_distance(layout, top):
    dbu = layout.dbu
    nwell = shapes(layout, top, "NWell")
    activ = shapes(layout, top, "Activ")
    psd = shapes(layout, top, "pSD")
    nplus = (activ - psd - shapes(layout, top, "nSD block") - nwell).merged()
    ties = ((activ & psd) - nwell).merged().interacting(shapes(layout, top, "Cont"))
    if nplus.is_empty():
        print("LU.b: no N+ active outside an n-well, nothing to measure")
        return True
    if ties.is_empty():
        print("LU.b: N+ active within %s, but no contacted substrate tie, limit %.3f um"
              % (where(nplus.bbox(), dbu), TIE_DISTANCE_UM))
        return False

    # Bracket the worst distance, keeping what is left at the last uncovered radius
    low, high = 0, int(round(1.0 / dbu))
    rest = nplus
    while True:
        left = nplus - ties.minkowski_sum(disc(high))
        if left.is_empty():
            break
        low, high, rest = high, 2 * high, left
    while high - low > 1:
        middle = (low + high) // 2
        left = nplus - ties.minkowski_sum(disc(middle))
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left

    # Measure each worst point exactly, and the farthest corner of each piece
    edges = list(ties.edges().each())
    points = []
    corners = []
    for polygon in rest.each():
        measured = []
        for point in [polygon.bbox().center()] + list(polygon.each_point_hull()):
            d, px, py = nearest(point.x, point.y, edges)
            measured.append((-d, point.x, point.y, px, py))
        points.extend(measured)
        corners.append(min(m[0] for m in measured[1:]))
    points.sort()
    d, x, y, px, py = points[0]
    distance = -d * dbu
    passed = distance <= TIE_DISTANCE_UM
    places = sum(1 for corner in corners if corner - d < 0.01 / dbu)
    print("LU.b: worst N+ point (%.3f, %.3f) lies %.3f um from the substrate tie at (%.3f, %.3f), "
          "limit %.3f um, margin %.3f um, %d %s within 0.01 um of it%s"
          % (x * dbu, y * dbu, distance, px * dbu, py * dbu, TIE_DISTANCE_UM,
             TIE_DISTANCE_UM - distance, places, "place" if places == 1 else "places",
             "" if passed else ", violated"))
    return passed


# Part of an edge that faces another edge, or None
def facing(edge, other):
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    length = math.hypot(dx, dy)
    if length == 0:
        return edge
    ts = [((p.x - edge.p1.x) * dx + (p.y - edge.p1.y) * dy) / length for p in (other.p1, other.p2)]
    start, end = max(0.0, min(ts)), min(length, max(ts))
    if end <= start:
        return None
    return pya.Edge(pya.Point(int(round(edge.p1.x + dx * start / length)), int(round(edge.p1.y + dy * start / length))),
                    pya.Point(int(round(edge.p1.x + dx * end / length)), int(round(edge.p1.y + dy * end / length))))


# Measure one spacing rule beside wide lines
#
# A line is wide where an opening by the width leaves it, so a wide stretch
# is a part of the metal's outline that the opened metal shares. A space
# counts when the stretch of wide outline facing the other edge is longer
# than the run.
def wide_spacing(layout, top, rule, layer, width, run, space):
    dbu = layout.dbu
    metal = shapes(layout, top, layer).merged()
    if metal.is_empty():
        print("%s: no %s in the layout, nothing to measure" % (rule, layer))
        return True
    half = int(round(width / 2 / dbu))
    wide_edges = metal.sized(-half).sized(half).edges()
    run_dbu = int(round(run / dbu))
    reach = int(round((space + WINDOW_UM) / dbu))
    pairs = metal.space_check(reach, False, pya.Region.Euclidian, None, run_dbu + 1, None)
    worst = None
    for pair in pairs.each():
        stretches = []
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            part = facing(edge, other)
            if part is not None:
                stretches.append((pya.Edges([part]) & wide_edges).length())
        if stretches and max(stretches) > run_dbu:
            key = (pair.distance(), pair.bbox().left, pair.bbox().bottom)
            if worst is None or key < worst[0]:
                worst = (key, pair, max(stretches))
    if worst is None:
        print("%s: no %s line wider than %.2f um lies within %.2f um of another over more than %.2f um, "
              "limit %.3f um, margin over %.3f um"
              % (rule, layer, width, space + WINDOW_UM, run, space, WINDOW_UM))
        return True
    (distance, _, _), pair, stretch = worst
    measured = distance * dbu
    passed = distance >= int(round(space / dbu))
    print("%s: worst space %.3f um on %s at %s beside a line wider than %.2f um over %.3f um, "
          "limit %.3f um, margin %.3f um%s"
          % (rule, measured, layer, where(pair.bbox(), dbu), width, stretch * dbu, space,
             measured - space, "" if passed else ", violated"))
    return passed


# Read the layout
layout, top = read(TOOL, globals().get("gds"))
for name in REQUIRED:
    if shapes(layout, top, name).is_empty():
        refuse(TOOL, "%s holds no shape on %s, so the rules cannot be measured" % (globals()["gds"], name))

# Measure every rule
passed = [tie_distance(layout, top)]
for rule in WIDE_RULES:
    passed.append(wide_spacing(layout, top, *rule))
failed = passed.count(False)
print("kit rules: %d of %d met" % (len(passed) - failed, len(passed)))
sys.exit(1 if failed else 0)
