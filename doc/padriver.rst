PA driver
=========

The PA driver takes the mixer's differential 2.45 GHz output and drives a
single-ended 50 ohm port. Its output stage is the common-drain common-source
balun of "2.45GHz CMOS Up-conversion Mixer & LO Buffer Design" (Choi, Lee,
Hyun, Park and Park), section II and Fig. 2 (M5 and M6, with a series
resistor at the source of M5). A small NMOS differential pair in front of the
balun keeps the load on each mixer output far below the 50 fF that the
mixer's rows assume, and gives the gain that the balun alone lacks. Every
device is an sg13_lv_nmos, an sg13_lv_pmos, an rppd or a cap_cmim, and the
cell holds no inductor, because the kit has no inductor model.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 1.2 V, 1.08 to 1.32 V at the corners
   * - VSS
     - ground
     - ground and substrate
   * - INP, INN
     - input
     - RF at 2.45 GHz, differential, from the mixer's RFP and RFN, coupled
       to the pair's gates through 220 fF inside the cell
   * - OUT
     - output
     - RF at 2.45 GHz, single-ended, for a 50 ohm load, coupled through
       5.4 pF inside the cell
   * - IBIAS
     - input
     - 10 uA reference current, sunk by the block

Connect INP to the mixer's RFP and INN to its RFN. The mixer's rppd loads set
the DC level of its outputs, and the driver's coupling capacitors block it.
OUT carries no DC path of its own.

Circuit
-------

The input pair XM1P and XM1N has an rppd load on each drain and a tail XMT of
120 reference units, 1.12 mA. Its gates are fed their bias VB1 through 20 kohm
rppd bars. VB1 is a replica of one pair device at the pair's current density,
carrying the reference, under an rppd lift of 0.2 V, so the pair's sources
sit about the lift above VSS at every corner. The tail takes the finger of
the reference diode XMB0, so it mirrors IBIAS finger for finger.

The balun takes the pair's drains through 940 fF couplings. DP, the drain in
phase with INP, drives the gate of the follower XM5, whose drain is at VDD and
whose gate is fed from VDD through 20 kohm. DN drives the gate of the
common-source device XM6, fed from VB2 through 20 kohm. Both paths then push
the output node X the same way: when INP rises, XM5 sources more current into
X and XM6 sinks less. XM5 and XM6 are drawn alike and carry the same current,
1.75 mA at tt, which XM6's replica XMR2 sets from a PMOS copy of the
reference. The source resistor XRS of 10 ohm between XM5 and X is the paper's
series resistor. It is kept small, because the gate of XM5 already receives
the larger swing (DN carries the Miller load of XM6's gate), and a larger
resistor only lowers the gain and the compression point.

Every bias comes from IBIAS. The reference flows into XMB0, which XMBP
copies into the PMOS diode XMP0. PMOS copies of it feed VB1 (XMP1) and VB2
(XMP2). VBP, VB1, VB2 and IBIAS each have a 600 fF bypass.

Design inputs
-------------

design/padriver.tcl holds the design inputs, not sizes. ``corbleed size
design/padriver.tcl`` reads its cell and sizes the driver with the block's
own file, corbleed/lib/blocks/padriver.tcl.

.. list-table::
   :header-rows: 1

   * - Input
     - Meaning
   * - budget
     - largest predicted supply current at tt in uA; a design that needs more
       is refused
   * - input_limit
     - largest predicted input capacitance of INP or INN in fF; a design
       that needs more is refused. It is 40 fF, so 10 fF of the 50 fF limit
       are left for the layout.
   * - pair
     - tail in reference units, gm/ID, length and fingers of each pair
       device, drop across each load, lift of the gate bias, load width
   * - balun
     - current of XM6 in reference units, its gm/ID, length and fingers
   * - reference, mirror
     - gm/ID and length of the NMOS reference finger and of the PMOS copies
   * - source_resistor, gate_feed, lift_width
     - rppd resistances in ohm and widths in um
   * - capacitors
     - cap_cmim capacitances in fF; a capacitor larger than the 30 um plate
       is split into equal plates

The sizing finds each finger width in the device tables at the predicted
drain voltage. Each load takes its drop at the tail's half. The pair's
replica carries the reference at the pair's density. XM6 works at a lower VDS
than its replica, so the replica is widened by the excess of the predicted
current over the target until the two agree. The sizing is repeated at the
predicted operating point until the sizes stop changing.

Prediction
----------

The prediction solves the bias from the tables, then the small-signal circuit
at 2.45 GHz for a differential input of 1 V. Each input gate is its Cgg less
Cgd times the ratio of its drain to its gate, behind the input capacitor and
beside the end capacitance of its rppd feed (from the kit's model of rppd).
Each pair drain carries its load, Cdd and the next gate behind its coupling
capacitor. XM5's gate carries Cgs against its source and XM6's gate Cgd
against X. The source node of XM5 and the node X are then solved as two node
equations, with the output capacitor and 50 ohm at X. The Miller shares are
repeated with the last voltages until they settle. S22 comes from the
impedance at OUT with the balun's gates at AC ground.

Note that the tables carry no body effect. The follower's body transconductance
is taken as 0.09 of its gm, the share that PSP gives at its source voltage at
tt, and the predicted X sits about 50 mV above the simulated one.

``corbleed check-sizing design/padriver.tcl`` sizes the driver as ``size``
does, then simulates it at tt: an operating point for the branch currents and
benches/padriver/zin.sp for the gain and the input capacitance. Each current
and each input capacitance must agree within 10 %, and the gain within 1 dB.
At the design point of commit 4ceda70:

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Simulated
   * - Tail XMT
     - 1117.2 uA
     - 1107.5 uA
   * - Each pair device
     - 558.6 uA
     - 553.7 uA
   * - Balun, XM5 and XM6
     - 1745.0 uA
     - 1697.1 uA
   * - Gain from the differential input to 50 ohm
     - -2.90 dB
     - -2.75 dB
   * - Input capacitance of INP
     - 32.7 fF
     - 31.3 fF
   * - Input capacitance of INN
     - 38.8 fF
     - 38.1 fF
   * - OUT S22
     - -14.8 dB
     - -15.5 dB
   * - Supply current
     - 2904.4 uA
     - 2846.7 uA

``corbleed size`` gives each stage's current against the budget of 2920 uA:
42 uA for the reference and the gate biases, 1117 uA for the pair and
1745 uA for the balun. The simulated S22 is that of the s22 bench at tt in
reports/padriver-schematic.md. INN's capacitance is the larger. Its device
drains into DP, which drives the follower's light gate and swings further
than DN, which carries XM6's gate, so its Cgd takes a larger Miller share.

The tail was 80 units (0.75 mA) up to commit e86477a and 100 units at a
gm/ID of 6.2 up to commit 2fc6fb4. The extracted layout loads each pair drain
with about 35 fF more than the schematic (see Sign-off), so the pair now runs
at 120 units and a gm/ID of 8.6, and the budget is 2920 uA. The higher gm/ID
lowers the pair's input compression point, because the pair's overdrive sets
it. The lift was lowered from 0.3 to 0.2 V to give the pair's drains more
headroom, which raised the output compression point on trial runs by about
0.3 dB.

Testbenches
-----------

The dc, zin, s22 and p1db benches hold the driver alone with ideal sources at
its inputs. The chain bench is the mixer's gain bench with the driver in
place of the two 50 fF loads, the mixer and the driver each with a supply and
a reference of its own.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Figures
     - Method
   * - benches/padriver/dc.sp
     - ``idd_ua``
     - operating point, the driver's supply and its reference
   * - benches/padriver/zin.sp
     - ``cin_ff``, ``cinp_ff``, ``cinn_ff``, ``gain_db``
     - AC at 2.45 GHz with INP and INN driven in antiphase. Each side's
       capacitance is the imaginary part of its admittance over 2 pi f, and
       ``cin_ff`` is the larger.
   * - benches/padriver/s22.sp
     - ``s22_db``
     - AC at 2.45 GHz against 50 ohm, inputs at AC ground
   * - benches/padriver/p1db.sp
     - ``op1db_dbm``, ``ip1db_dbv``
     - one transient with the differential input stepped over ten levels
       from -40 to -3 dBV peak, each held for 6 periods of settle and 2 of
       record at 64 steps a period. The first level 1 dB below the gain of
       the first is interpolated in dB. A sweep that never compresses prints
       no figure.
   * - benches/padriver/chain.sp
     - ``gain_db``, ``image_dbc``, ``lo2_dbc``
     - the mixer's gain bench, IF -30 dBm available from 200 ohm
       differential. The gain is the power at 2.45 GHz in 50 ohm over 1 uW.

Note that the p1db bench reads the compression point low. Under a large tone
the pair's drains shift their mean, the coupling capacitor passes the shift to
XM6's gate, and the gate returns to VB2 through its 20 kohm feed over about
20 ns. Until then XM6 carries less current. At tt on the schematic of commit
80a0e49 the bench reads -6.58 dBm, and settles of 100 and 200 periods read
-6.26 and -6.23 dBm. A settle that
long would take about 8 times the CPU time, so the short settle stays, and the
row is read up to about 0.5 dB low, never high. tests/settled.test holds the
difference between 0 and 0.7 dB on the schematic, and holds the chain
bench's figures when its read window moves one IF period later.

Results on the schematic
------------------------

``make padriver-schematic`` runs every bench on the schematic at the 17
corners and writes reports/padriver-schematic.md. On the schematic of commit
4ceda70 every row is met except the supply current:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Margin
   * - Supply current
     - at most 3000 uA
     - 3112 uA
     - ff, 85 C, 1.32 V
     - -112 uA, over
   * - Input capacitance, the larger side
     - at most 50 fF
     - 40.6 fF
     - ff, -40 C, 1.08 V
     - 9.4 fF
   * - OUT \|S22\|
     - at most -10 dB
     - -13.4 dB
     - ss, 85 C, 1.08 V, rppd wcs, MIM bcs
     - 3.44 dB
   * - Output 1 dB compression
     - at least -10 dBm
     - -7.69 dBm
     - ss, 85 C, 1.08 V, rppd wcs, MIM bcs
     - 2.31 dB
   * - Chain power gain
     - at least 0 dB
     - 5.40 dB
     - ss, 85 C, 1.08 V, rppd bcs, MIM wcs
     - 5.40 dB

Note that the binding rows hold on the extracted netlist, where the supply
current is 2940 uA at the same corner (see Sign-off). The extracted wiring of
XM6's source and of XRS lowers the balun's current by about 170 uA, so the
supply row is met only with the layout's resistance. On commit 2fc6fb4 the
schematic drew 2909 uA at that corner.

The compression point of the schematic of commit 2fc6fb4 was lowest at 1.08 V
and 85 C with rppd at wcs, where the pair's loads drop the most and its
drains come nearest its triode edge. A drop of 0.50 V put it at -8.96 dBm
(commit 70a4c75), so the drop is 0.45 V.

Layout
------

layout/padriver/ draws the driver in Magic Tcl from the sizes that
``corbleed size design/padriver.tcl`` writes (build/netlist/padriver.sizes.tcl),
with the drawing procedures that every block shares. ``make layout`` builds
build/layout/padriver.gds beside the mixer's, and ``make lef`` writes its LEF
abstract (LEF abstract, section PA driver). On commit 4ceda70 the ring
measures 110.98 by 164.75 um (18284 um2), and the extraction reads the area
as 18345 um2.

The inputs enter at the bottom edge, the side that faces the mixer's RF pins
when the driver sits above the mixer, and OUT leaves at the top. The drawing
is mirrored about the vertical axis wherever the circuit allows. From the
bottom up:

.. list-table::
   :header-rows: 1

   * - Group
     - Script
     - Contents
   * - Inputs
     - padriver.tcl
     - XCIP and XCIN on each side of the axis, their bottom plates on leads of
       equal length down to INP and INN, and their top plates on risers to the
       gate lanes
   * - Input stage
     - stage.tcl
     - the pair as six units of one finger, XM1P and XM1N alternating with a
       dummy at each end, its gate lanes crossing at the axis so that GP
       leaves on the left and GN on the right, its drain lanes above the row,
       and the tail XMT in five rows of 24 fingers. The cell is placed upside
       down, so the gate lanes face the inputs and the drain lanes the balun.
   * - Gate feeds, loads
     - padriver.tcl
     - XRGP and XRGN hang from the gate lanes beside the stage, and XRLN and
       XRLP stand on the drain lanes, their VDD ends on one strap
   * - Coupling capacitors
     - padriver.tcl
     - XC6 left and XC5 right above the stage, bottom plates on risers from
       the drain lanes, top plates on risers to the balun's gate lanes
   * - Balun
     - balun.tcl
     - XM6 left and XM5 right in one row over a tap strip, XRS above them as
       five parallel bars, and the feeds XRG6 and XRG5 outside the output
       capacitors
   * - Outputs
     - padriver.tcl
     - XCO1 to XCO4 in two columns, their bottom plates joined on metal5 to X
       and their top plates joined on TopMetal1 to OUT
   * - References
     - bias.tcl
     - XMR1, XMR2, XMB0 with XMBP, and the PMOS row XMP1, XMP0 and XMP2, each
       row with dummies, left of XC6, with XRB1 above them. The bypass
       capacitors sit beside and below the stage.

VDD, IBIAS, VB1 and VB2 run on metal4 buses inside the ring on the left, and
VDD on one on the right. One substrate ring on VSS encloses the core, lined
with metal1 on its sides. The ports are labelled on their metal at the edge:
INP and INN on metal4 at the bottom, OUT on TopMetal1 at the top, VDD on
metal3 at the right, IBIAS on metal3 at the left, and VSS at the left on the
ring's metal1 and on the TopMetal1 strap of the balun's source current above
it, as two shapes of one port.

Some parts are drawn against the resistance that the RC extraction reads, not
only the layout rules:

- XM6's source current leaves on its lane of metal3 and on a TopMetal1 strap
  above it to the ring. The strap widens to 5.6 um over the ring and drops
  onto it through via arrays 4.6 um tall on every level. With one via stack
  there (commit 2fc6fb4), the extraction read 5.9 ohm from XM6's source
  strips to the port, 5.2 ohm of it in the drop to the ring, which took about
  230 uA from the balun. On commit 4ceda70 it reads 2.3 ohm, with the current
  shared equally between the strips. The extraction takes the port's
  reference on the ring's metal1, so the drop still counts. With the port
  labelled on the strap alone it read 1.5 ohm (commit 5b22ac3), but the ring
  then carried no VSS label, which the guard ring check needs.
- X and S5 reach XRS on wide risers with via arrays, and each strip of XRS
  takes stubs straight down to the lane below it. Drawn as one bar of 20 um,
  XRS read 9 and 5 ohm between its ends and their wiring, against its own
  10 ohm, so it is drawn as five bars of 4 um in parallel, which LVS merges
  into the netlist's one.
- OUT runs on TopMetal1, because the 50 ohm port takes the output current
  through it.

Sign-off
--------

``signoff run signoff/padriver.toml`` checks DRC and LVS of the driver and
of the mixer, extracts both with "rc" parasitics, runs every bench on the
extracted netlists at the 17 corners, and reads the guard ring and the input
symmetry from the layout and the extracted netlist (Layout checks, section
PA driver).
The chain bench takes the extracted mixer as the driver's source. The run
of commit 4ceda70 passed DRC, LVS, the LEF and the rebuilt views, caught
both planted faults, and met every row at the 17 corners:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Extracted worst
     - Corner
     - Margin
   * - Supply current
     - at most 3000 uA
     - 2940 uA
     - ff, 85 C, 1.32 V
     - 60 uA
   * - Input capacitance, the larger side
     - at most 50 fF
     - 45.8 fF
     - ff, -40 C, 1.08 V
     - 4.2 fF
   * - OUT \|S22\|
     - at most -10 dB
     - -10.95 dB
     - ss, 85 C, 1.08 V, rppd wcs, MIM bcs
     - 0.95 dB
   * - Output 1 dB compression
     - at least -10 dBm
     - -9.78 dBm
     - ss, 85 C, 1.08 V, rppd wcs, MIM bcs
     - 0.22 dB
   * - Chain power gain
     - at least 0 dB
     - 0.13 dB
     - ss, 85 C, 1.08 V, rppd bcs, MIM wcs
     - 0.13 dB
   * - Core area
     - at most 20000 um2
     - 18345 um2
     -
     - 1655 um2
   * - Guard ring
     - 1
     - 1
     -
     - met
   * - Difference of INP and INN
     - at most 1.0 fF
     - 0 fF to the printed precision
     -
     - 1.0 fF

The stretch rows read a 2LO level of -12.4 to -8.1 dBc and an image of +2.7
to +3.0 dBc over the corners. ``corbleed datasheet -c padriver`` (in
``make datasheet``) gives every row before and after extraction in
doc/datasheet-padriver.md.

``make crossings`` also runs the driver's benches at the six corners of
signoff/padriver_crossings.toml, which the 17 corners leave out, and
reports/crossings.md gives them. On commit 093c30e, whose driver is that of
4ceda70, every driver row was met at all six. The least margins were 0.36 dB
of compression point (-9.64 dBm at ss, -40 C, 1.08 V with rppd and MIM at
bcs), 0.45 dB of chain gain (ff, 85 C, 1.08 V at bcs), 263 uA of supply
current and 4.5 fF of input capacitance. On commit 2fc6fb4 the compression
point and the chain gain had missed there as they did at the 17 corners.

On commit 2fc6fb4 the output compression point (-10.43 dBm at ff, 85 C,
1.08 V, rppd wcs, MIM bcs) and the chain gain (-1.78 dB at ss, 85 C, 1.08 V,
rppd bcs, MIM wcs) missed. The extraction costs the driver 3.6 dB of gain at tt. An AC run of
benches/padriver/zin.sp at tt on the schematic and on the extracted netlist
of commit 2fc6fb4, printing the internal nodes, gave the loss stage by stage:

.. list-table::
   :header-rows: 1

   * - From, to
     - Loss
     - Cause
   * - Inputs to the pair's drains
     - 2.5 dB
     - The drain lanes, loads, risers and the coupling capacitors' bottom
       plates add about 18 fF to each drain, and the balun's gate, which sits
       behind 940 fF, about 18 fF more. The drains' pole falls near 2.45 GHz.
   * - Drains to S5
     - 0.6 dB
     - G5's riser, lane and feed load the coupling
   * - S5 to X
     - 0.2 dB
     - 26.6 mV across XRS and its wiring at rest, against 17.0 mV on the
       schematic
   * - X to OUT
     - 0.4 dB
     - the output capacitors' bottom plates, 61 fF from X to the substrate

An operating point of the same two netlists at tt gave a supply current of
2423 uA against 2650 uA. The extraction put XM6's sources 9.2 mV above the
VSS port, which took about 230 uA from the balun and cost the compression
point.

Commits 5b22ac3 and 4ceda70 close both rows. Runs of ``signoff sim`` on the
extracted layouts at the worst corners gave, step by step (the gain at ss,
85 C, 1.08 V, rppd bcs, MIM wcs, and the least compression point of the
corners run):

.. list-table::
   :header-rows: 1

   * - Change
     - Chain gain
     - Output compression
   * - As drawn on commit 2fc6fb4
     - -1.78 dB
     - -10.43 dBm
   * - Via arrays between the VSS strap and the ring
     - -1.56 dB
     - -10.19 dBm
   * - The VSS port on the strap alone
     - -1.38 dB
     - -10.05 dBm
   * - Pair gm/ID 8.0
     - -0.05 dB
     - -11.00 dBm
   * - Pair gm/ID 7.0, tail 110 units
     - -0.28 dB
     - -10.14 dBm
   * - The same with balun gm/ID 8.0
     - -0.17 dB
     - -10.71 dBm
   * - Pair gm/ID 7.0, tail 110 units, lift 0.25 V
     - -0.38 dB
     - -9.80 dBm
   * - Pair gm/ID 8.2, tail 110 units, lift 0.2 V (commit 5b22ac3)
     - +0.07 dB
     - -9.85 dBm
   * - A VSS label on the ring's metal1, which the guard ring row needs
     - -0.14 dB
     - -9.88 dBm
   * - Via arrays 4.6 um tall
     - -0.06 dB
     - -9.81 dBm
   * - Pair gm/ID 8.6
     - +0.00 dB
     - -9.89 dBm
   * - Tail 120 units (commit 4ceda70)
     - +0.13 dB
     - -9.79 dBm

The balun at gm/ID 8.0 also took S22 to -10.45 dB, so it was not kept. A trial
at pair gm/ID 9.0 with a lift of 0.18 V was stopped after Magic's extraction
had run for 10 minutes without an end. The capacitance on the pair's drains
is not cut by the layout. The coupling capacitors' bottom plates add about
9 fF to each drain, and moving them to the gate side would only move that
charge to the balun's gate, behind 940 fF. Both rows pass with little margin,
and the supply current keeps 60 uA.

The chain beside the paper
--------------------------

The paper's Table 2 gives its mixer with its output balun, at 3 V and with
on-chip inductors, from -30 dBm of IF at 350 MHz. The chain here is the
mixer of this project with the driver, at 1.2 V without inductors, from the
runs of commit 2fc6fb4 on the schematic and on the extracted layouts.

.. list-table::
   :header-rows: 1

   * - Figure
     - Paper, simulated
     - Paper, measured
     - This chain at tt, schematic
     - This chain at tt, extracted
     - Worst corner, extracted
   * - Current of the output stage
     - 4.52 mA
     - 4.9 mA
     - 2.65 mA, bias and pair included
     - 2.42 mA
     - 2.67 mA
   * - Conversion gain to 50 ohm
     - 11.85 dB
     - 12.17 dB
     - 8.89 dB
     - 2.35 dB
     - -1.78 dB
   * - Image at 1.75 GHz against the wanted tone
     - -6.95 dBc
     - -6.67 dBc
     - +1.50 dBc
     - +2.96 dBc
     - +3.08 dBc

The paper's image figures are its image power less its RF power. The image
here stands above the wanted tone, because the mixer's output pole lies near
1.5 GHz without an inductive load, so its gain at 1.75 GHz exceeds that at
2.45 GHz, and the driver passes both alike. The driver's output compression
point (-5.9 dBm at tt on the schematic, -8.9 dBm extracted) is that of the driver alone, and the paper's
P1dB(out) of +1.15 dBm is that of its whole mixer at 3 V, so the two are not
compared.
