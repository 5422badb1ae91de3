# Kit rules measured on the block

The figures below are those of `make rules` in the CI run on a clean clone of commit 1164a38, with an empty HOME. The script is layout/kit_rules.py, and doc/layout-checks.rst describes how it measures. The kit's DRC in the same run passed.

## LU.b

Every part of an N+ active area outside an n-well must lie within 20 um of a substrate tie.

| Figure | Value |
|---|---|
| worst N+ point | (-35.710, 54.160) um |
| nearest tie from it | (-35.710, 65.270) um, on the tap strip above |
| distance | 11.110 um |
| limit | 20.000 um |
| margin | 8.890 um |
| places within 0.01 um of the worst | 12 |

The worst points lie on the line y = 54.16 um across the twelve N+ areas of one row of the input pair, from x = -35.71 to 35.71 um. That line is halfway between the tap strip above, whose lower edge is at 65.27 um, and the tap strip below, whose upper edge is at 43.05 um. The script names the left end of the line, on the N+ area from (-35.71, 51.305) to (-30.65, 54.915) um, and counts the twelve areas as twelve places.

Test rules-6.2 measures the same point again in Magic, which reads the layout from its own cells. In the same CI run it printed 11.110 um for the script and 11.110 um for Magic. Run by hand on the layout of the same commit, the Magic probe (tests/cases/lub_magic.tcl) found the tie edges straight above and below the point at 11.110 um each, and no tie within 40 um to the left or right.

## Spacing beside wide lines

| Rule | Layer | Wide line, run | Limit | Worst space | Place (um) | Wide run facing it | Margin |
|---|---|---|---|---|---|---|---|
| M1.e | Metal1 | over 0.30 um, over 1 um | 0.220 um | 0.300 um | (-3.76, 1.20) to (0.56, 1.50) | 1.960 um | 0.080 um |
| M1.f | Metal1 | over 10 um, over 10 um | 0.600 um | none within 1.60 um | | | over 1.000 um |
| M2.e | Metal2 | over 0.39 um, over 1 um | 0.240 um | 0.610 um | (-2.53, 3.93) to (-0.67, 4.54) | 1.860 um | 0.370 um |
| M2.f | Metal2 | over 10 um, over 10 um | 0.600 um | none within 1.60 um | | | over 1.000 um |
| M3.e | Metal3 | over 0.39 um, over 1 um | 0.240 um | 0.300 um | (-37.96, 46.50) to (0.75, 46.80) | 36.310 um | 0.060 um |
| M3.f | Metal3 | over 10 um, over 10 um | 0.600 um | none within 1.60 um | | | over 1.000 um |
| M4.e | Metal4 | over 0.39 um, over 1 um | 0.240 um | 0.600 um | (-38.56, 41.50) to (-37.96, 65.92) | 23.520 um | 0.360 um |
| M4.f | Metal4 | over 10 um, over 10 um | 0.600 um | none within 1.60 um | | | over 1.000 um |
| M5.e | Metal5 | over 0.39 um, over 1 um | 0.240 um | none within 1.24 um | | | over 1.000 um |
| M5.f | Metal5 | over 10 um, over 10 um | 0.600 um | none within 1.60 um | | | over 1.000 um |
| TM2.bR | TopMetal2 | over 5 um, over 50 um | 5.000 um | no TopMetal2 drawn | | | |

The smallest margin is that of M3.e, 0.06 um, at y = 46.5 to 46.8 um, where two metal3 tracks run side by side over 36 um and at least one is wider than 0.39 um. The block draws no line wider than 10 um on Metal1 to Metal5, so the M1.f to M5.f rules find no space to measure.
