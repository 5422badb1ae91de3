LO buffer
=========

The LO buffer converts the radio's single-ended 2.1 GHz LO into the
differential LO that the mixer's switching quad needs. It follows the
three-stage buffer of "2.45GHz CMOS Up-conversion Mixer & LO Buffer Design"
(Choi, Lee, Hyun, Park and Park), section II and Fig. 3: three NMOS
differential pairs in cascade. The first pair takes LOIN on one gate and holds
the other at AC ground, so it converts to differential. The second restores
the symmetry, and the third switches its tail current into the mixer's LO
pins. Every load is an rppd resistor, because the kit has no inductor model,
so the paper's inductive third stage and its gain-boost inductor are left out.
Every device is an sg13_lv_nmos, an sg13_lv_pmos, an rppd or a cap_cmim.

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
   * - LOIN
     - input
     - LO at 2.1 GHz, single-ended, terminated in 50 ohm inside the cell
       (XRT to VSS) and coupled to the first gate through 600 fF
   * - LOP, LON
     - output
     - LO for the mixer's LOP and LON, coupled through 600 fF inside the
       cell. The mixer's own LO bias sets their DC level.
   * - IBIAS
     - input
     - 10 uA reference current, sunk by the block

Connect LOP and LON straight to the mixer's LO pins. The outputs carry no DC
bias of their own, so a load without a DC path leaves them floating.

Circuit
-------

Each pair has an rppd load to VDD on both drains and a tail of its own. The
stages are coupled through cap_cmim capacitors, and each gate is fed its bias
through a 20 kohm rppd. The first pair's other gate is held at AC ground by
2.4 pF, two plates of 1.2 pF. Small cross capacitors run from each gate of the
second and third pairs to the drain in phase with it (15 fF and 6.5 fF), and
return part of the Miller current of the gate-drain capacitance, so each
stage's node sees a lighter next gate.

Every bias comes from IBIAS. The reference flows into a diode-connected NMOS
(XMB0), which a second NMOS copies into a diode-connected PMOS (XMP0). PMOS
copies of it feed the three gate biases and the tail loop.

- Each stage's gate bias VB1 to VB3 is a replica of the stage's pair device,
  one finger at the pair's current density and carrying the reference, under
  an rppd lift. The pair's sources therefore sit about the lift above VSS,
  less the body effect, and the bias follows the pair's own gate-source
  voltage over process and temperature. The lifts are 0.20, 0.18 and 0.12 V.
  The third stage's is the lowest, because its drains swing the most, and at
  1.08 V and 85 C the bottom of the swing meets the pair's triode edge.
- The tails share one gate line, VTG, which a loop sets. XMPT drives four
  reference units into a replica of a third-stage pair device (XMRT), biased
  from VB3, whose source is the drain of XMTR, four fingers of the tail unit.
  VTG settles where XMTR carries the loop current at the third stage's tail
  voltage, so each tail carries its finger count of reference units even where
  the tail sits near the edge of saturation.

The first and second stages keep their tails in saturation. A tail in triode
passes common-mode signal, and the first stage's single-ended drive then turns
into phase error at the outputs: with wider tails (gm/ID 22) the phase error
reached 3.9 degrees on the schematic. The tails are sized at gm/ID 12, so the
pairs' sources carry little capacitance. While the design was chosen,
``signoff sim`` on the extracted layout gave 2.64 degrees at tt with tails at
gm/ID 17 and 0.74 degrees at gm/ID 12, with tail currents of 30, 44 and 72
units and the other inputs equal.

Design inputs
-------------

design/lobuf.tcl holds the design inputs, not sizes. ``corbleed size
design/lobuf.tcl`` reads its cell and sizes the buffer with the block's own
file, corbleed/lib/blocks/lobuf.tcl.

.. list-table::
   :header-rows: 1

   * - Input
     - Meaning
   * - budget
     - largest predicted supply current at tt in uA; a design that needs more
       is refused
   * - lo_power
     - LO at LOIN in dBm available from 50 ohm
   * - load
     - the cell whose LO pins the outputs drive, and its netlist
   * - stage1, stage2, stage3
     - tail current in reference units, gm/ID, length and fingers of each
       pair device, drop across each load, lift of the gate bias, load width
   * - tail, reference, mirror
     - gm/ID and length of the tail finger, of the NMOS reference pair and of
       the PMOS copies, each finger carrying one reference unit
   * - loop
     - reference units of the tail loop
   * - termination, gate_feed, lift_width
     - rppd resistances in ohm and widths in um
   * - capacitors
     - cap_cmim capacitances in fF; a capacitor larger than the 30 um plate
       is split into equal plates

The sizing finds each finger width in the device tables at the predicted
drain voltage. Each load takes its drop at the predicted tail current, so the
drop is that of the operating point, not of the nominal reference units. Each
gate replica carries the reference at its pair's density, and the loop's
replica pair carries the loop current at the third pair's density. The
sizing is repeated at the predicted operating point until the sizes stop
changing.

Prediction
----------

The prediction solves the bias loop from the tables: the reference, the PMOS
copies, each gate bias, the loop and each stage's tail, sources and drains.
It then works back from the mixer to LOIN at 2.1 GHz. The mixer's LO pin is
measured by an AC run of the load's netlist at tt, with both LO pins driven in
antiphase. Each stage's drain node is its load, the device's drain
capacitance, the cross capacitor and the next gate behind its coupling
capacitor, and each gate carries its Miller capacitance less what the cross
capacitor returns. The swing follows the chain forward: at each stage the
fundamental of the pair's differential drain current for its input amplitude,
over a quarter LO period in 24 points, times the node's impedance, times the
coupling to the next gate. The pair's sources settle where the pair carries
what the tail carries at their voltage, because the tail gives more current
when the switched pair lifts its drain.

Note that the tables carry no body effect, so the predicted sources sit 10 to
20 mV above the simulated ones.

``corbleed check-sizing design/lobuf.tcl`` sizes the buffer as ``size``
does, then simulates it at tt with the mixer's netlist as load: an operating
point for each tail current and benches/lobuf/drive.sp for the LO at the
mixer's pins. Each tail must agree within 10 % and the LO within 1 dB. At the
design point of commit e6c3e10:

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Simulated
   * - Tail of stage 1
     - 347.5 uA
     - 351.6 uA
   * - Tail of stage 2
     - 531.3 uA
     - 538.1 uA
   * - Tail of stage 3
     - 801.9 uA
     - 825.4 uA
   * - LO at the mixer's pins
     - 0.785 V
     - 0.774 V
   * - Supply current
     - 1774.5 uA
     - 1808.9 uA
   * - Mixer's LO pin, antiphase
     - 45.2 fF in parallel with 4975 ohm
     -

The prediction puts the stages' small-signal gains at 2.1 GHz at 4.9, 2.9
and 2.8, with poles at 3.3, 2.1 and 3.2 GHz. The third stage's node is
58.3 fF, of which about 42 fF is the mixer's pin seen through the output
capacitor. The prediction carries no wiring, which the extracted results
below show to be the larger part of each node.

Testbenches
-----------

Each bench holds the buffer and the mixer with supplies and references of
their own, LOIN driven at -10 dBm from 50 ohm, the mixer's IF source
terminated and 50 fF on each RF output.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Figures
     - Method
   * - benches/lobuf/dc.sp
     - ``idd_ua``
     - operating point, the buffer's supply and its reference
   * - benches/lobuf/drive.sp
     - ``lo_vpk``, ``imbalance_db``, ``phase_error_deg``
     - transient of 18 LO periods at 1/64 of the period, the last two
       projected on the 2.1 GHz line at LOP and at LON. The amplitude is the
       peak of LOP less LON, and the imbalance and the phase error from 180
       degrees are magnitudes. A record shorter than two periods prints no
       figure.
   * - benches/lobuf/s11.sp
     - ``s11_db``
     - AC at 2.1 GHz against 50 ohm
   * - benches/lobuf/chain.sp
     - ``cg_db``
     - the mixer's gain bench with the buffer in place of the ideal LO, at
       1/256 of the IF period
   * - benches/lobuf/loft.sp
     - ``lo_mvpk``
     - the mixer's LO feedthrough bench with the buffer, 20 LO periods at
       1/32 of the period

The phase error settles over about 15 LO periods, as the stages' bias shifts
under the drive through the gate feeds, so the drive bench reads its last two
of 18. tests/settled.test moves each read window one period later on the
schematic and requires the figures to move by less than 0.05 dB, 0.05 degrees
or 2 %.

Results
-------

``make lobuf-schematic`` runs every bench on the schematic at the 17 corners
and over the 40 samples and writes reports/lobuf-schematic.md, which gives
every row with its margin. On the schematic of commit c06b52a every row is
met. The amplitude's worst is 0.688 V, at ff, 85 C and 1.08 V with rppd at
wcs, and the supply current's 1950 uA at ff, 85 C and 1.32 V. ``make test``
runs ``signoff run signoff/lobuf.toml``, where both blocks are extracted from
their layouts.

Layout
------

layout/lobuf/ draws the block in Magic Tcl from build/netlist/lobuf.sizes.tcl,
with the drawing procedures that the mixer uses. From the bottom up, the
output capacitors XCOP and XCON sit on the axis between XCGND1 on the left and
XCIN with the termination on the right, then stages 3, 2 and 1 with their
loads, coupling capacitors and gate feeds beside them, the bias references
with the lifts and the bypass capacitors XCB2 and XCB3 beside them, the bias
tracks, and a row of XCGND2, XCTG, XCBP and XCB1. Each pair alternates its
units along one row with a dummy at each end, so that its two devices are
mirror images about the axis, and its drain and gate lanes cross at the axis.
The drain strips of the pairs and of the tails stay on metal1 and drop to
their lanes below the row on metal1, because a drain strip on metal2 beside
two source strips couples the node to the sources, which the device model does
not carry. The opposite-phase lanes of a pair are 2 um apart, and the first
tail row's source lane is 1.5 um clear of the gate lanes. LOP and LON leave
the output capacitors straight down to the bottom edge. One substrate ring on
VSS encloses the core.

.. list-table::
   :header-rows: 1

   * - Port
     - Label
   * - VDD
     - metal3, right edge
   * - VSS
     - metal1, left side of the guard ring
   * - LOIN, LOP, LON
     - metal4, bottom edge
   * - IBIAS
     - metal3, left edge

The block is 120.70 by 189.32 um inside its ring's outer edge, and signoff
reads 22972 um2. DRC and LVS pass, and the layout checks of the block are
described in doc/layout-checks.rst.

Extracted results
-----------------

The whole sign-off run on commit 299c454, whose design and layout are those
of e6c3e10, gave the figures below, with the extracted mixer as the load. DRC, LVS, the LEF check and both faults pass,
and the verdict is SIGNOFF OPEN, because the amplitude misses.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst, extracted
     - Where
     - Margin
   * - supply_current
     - at most 2000 uA
     - 1854.3 uA
     - ff_hot_high
     - +145.7 uA
   * - lo_amplitude
     - at least 0.6 V
     - 0.416 V
     - ff_hot_low_res_wcs_cap_bcs
     - -0.184 V
   * - lo_phase_error
     - at most 3 deg
     - 0.72 deg
     - ss_hot_low_res_wcs_cap_bcs
     - +2.28 deg
   * - lo_phase_error_mismatch
     - at most 3 deg
     - 0.99 deg
     - tt sample 11
     - +2.01 deg
   * - lo_amplitude_imbalance
     - at most 0.3 dB
     - 0.082 dB
     - ff_hot_low_res_bcs_cap_wcs
     - +0.218 dB
   * - lo_amplitude_imbalance_mismatch
     - at most 0.3 dB
     - 0.134 dB
     - tt sample 37
     - +0.166 dB
   * - lo_input_s11
     - at most -10 dB
     - -16.13 dB
     - ss_hot_low_res_wcs_cap_bcs
     - +6.13 dB
   * - core_area
     - at most 30000 um2
     - 22972 um2
     - the bounding box
     - +7028 um2
   * - chain_conversion_gain
     - at least 0 dB
     - 2.06 dB
     - ss_hot_low_res_bcs_cap_wcs
     - +2.06 dB
   * - chain_lo_feedthrough
     - at most 6 mV
     - 2.41 mV
     - tt sample 40
     - +3.59 mV
   * - guard_ring
     - at least 1
     - 1
     -
     -
   * - output_cap_symmetry
     - at most 1.6 fF
     - 0.022 fF
     -
     - +1.58 fF

Over the 40 samples at tt the phase error runs from 0.05 to 0.99 degrees,
with a median of 0.50 degrees.

The amplitude misses at every corner, from 0.416 V to 0.543 V, and is 0.488 V
at tt against 0.775 V on the schematic. The wiring capacitance of the stage
nodes takes most of the difference. On the extracted netlists of e6c3e10's
predecessor bfb5feb at tt, which differ only in tail currents, the drive bench
gave 0.493 V as extracted, 0.697 V with every wiring capacitor of the buffer
removed, and 0.736 V with its wiring resistance shorted as well. So even a
layout without wiring would leave the stages short of 0.6 V at the worst
corners, whose amplitude runs about 15 % below that at tt. The stages need more
gain and bandwidth than three rppd-loaded pairs give within the 2000 uA
limit, and that needs a change of the circuit, which has not been made.

The layout of bfb5feb and e6c3e10 took the drain strips off metal2 and the
tails to gm/ID 12. Against the layout and design of 32bacb3, the drain to
source coupling of each stage node fell from 5.4, 4.3 and 6.6 fF to 4.1, 3.2
and 3.8 fF, and the phase error at its worst corner fell from 3.77 to 0.72
degrees. ``make crossings`` on c3f8a20, whose design, layout and benches are
those of 299c454, ran the drive and chain benches at the six crossings that the 17
corners leave out (reports/crossings.md). The phase error, the imbalance and
the chain's gain are met at all six, so the imbalance miss of 32bacb3 at ss,
-40 C and 1.32 V with rppd and MIM at wcs is mended. The amplitude misses at
all six (0.407 to 0.557 V), as at the corners.
