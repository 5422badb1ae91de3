Layout checks
=============

Beside DRC and LVS, which ``signoff`` runs with the kit's decks, the mixer has
three checks of its own on the layout. The pair symmetry check reads the
RC-extracted netlist, and the guard ring check reads the GDS. Both run in
``signoff run`` as benches with rows of the project's own in
signoff/mixer.toml. The kit rule measurement reads the GDS in ``make rules``,
which ``make test`` runs before sign-off.

Pair symmetry
-------------

``corbleed symmetry`` reads every capacitor of the extracted netlist that
``signoff`` hands it. A net's pieces (``NET__*``) are joined by their name,
and a capacitor between two pieces of one net adds nothing. For each of LOP,
LON, RFP and RFN it sums the capacitance to ground and to every other net.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Row and limit
   * - ``lo_cap_ff``, ``rf_cap_ff``
     - mean of the pair's two totals, in fF
     - printed only
   * - ``lo_cap_mismatch_pct``
     - difference of LOP and LON over their mean
     - lo_cap_symmetry, at most 100 %
   * - ``rf_cap_mismatch_pct``
     - difference of RFP and RFN over their mean
     - rf_cap_symmetry, at most 7 %
   * - ``lo_rf_coupling_mismatch_ff``
     - LOP-to-RFP plus LON-to-RFN coupling less LOP-to-RFN plus LON-to-RFP
       coupling, in fF
     - lo_rf_coupling_symmetry, at most 0.15 fF

Each limit is the asymmetry that would add 0.5 mV of LO feedthrough or 0.1 dB
of gain between the two halves, whichever comes first. The sizes come from
``corbleed size design/mixer.tcl``: RL is 1501 ohm and each output carries
74.2 fF, so the output pole is at 1.43 GHz.

LO-to-RF coupling. Each LO pin swings 0.3 V peak. A coupling difference D
drives a differential current of 2 pi f D 0.3 V into the outputs, which see
RL in parallel with the output capacitance, 844 ohm at 2.1 GHz. 0.5 mV of LO
feedthrough needs D = 0.5 mV / (2 pi 2.1 GHz x 0.3 V x 844 ohm) = 0.15 fF.
On the schematic at tt, 0.15 fF from LOP to RFP gives 0.47 mV in the loft
bench (test symmetry-5.1).

RF pair. At 2.45 GHz the output is 1.71 times past its pole, so a relative
change of the output capacitance moves the gain of that half by 8.69 x
1.71^2 / (1 + 1.71^2) = 6.5 dB per unit. 0.1 dB needs 1.5 % of 74.2 fF, which
is 1.15 fF. The extracted RF pins carry 16.3 fF each, so the limit is 7 % of
their mean. On the schematic at tt, 1.15 fF more at RFP moves the halves of
the gain bench apart by 0.090 dB (test symmetry-5.2).

LO pair. The LO reaches the pins through the source's 10 pF, so a capacitance
difference between the pins splits their amplitudes unevenly. The difference
of the two pins is unchanged to first order and the rest is common to all four
switches, so neither criterion is reached. On the schematic at tt, 100 fF more
at LOP (ten times the pins' own 9.5 fF) moved the LO feedthrough by under
1 uV and the halves by under 0.001 dB (test symmetry-5.3). The same 100 fF
moved the LO feedthrough of three mismatch samples by at most 4 uV. The row
holds the mismatch at 100 % of the pair's mean, well inside what was
simulated, to catch a layout that leaves one LO line far longer than the
other.

On the layout of commit 0aace45, ``signoff sim signoff/mixer.toml symmetry``
printed:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ``lo_cap_ff``
     - 9.53 fF
   * - ``lo_cap_mismatch_pct``
     - 1.52 %
   * - ``rf_cap_ff``
     - 16.26 fF
   * - ``rf_cap_mismatch_pct``
     - 0.25 %
   * - ``lo_rf_coupling_mismatch_ff``
     - 0.0004 fF

The reader is checked against a wire whose capacitance is known by hand. Test
symmetry-4.1 draws a metal2 wire of 100 um by 0.5 um in Magic, extracts it
with the kit's rules and reads it back. 50 um2 at 18.180 aF/um2 and 201 um at
34.798 aF/um, the kit's unit capacitances of metal2 to substrate, give
7.903 fF, and the extraction reads 7.903 fF. Test symmetry-1.1 reads a
synthetic extracted netlist with known sums.

Pair symmetry of the hv mixer
-----------------------------

signoff/mixer_hv.toml runs ``corbleed symmetry -c mixer_hv``, which reads the
hv mixer's extracted netlist and takes its limits from the rows of that
configuration. The limits follow from the same criteria as above. The sizes
come from ``corbleed size design/mixer_hv.tcl``: RL is 1501 ohm and each
output carries 63.2 fF, so the output pole is at 1.677 GHz.

LO-to-RF coupling. RL in parallel with the output capacitance is 937 ohm at
2.1 GHz, and each LO pin swings 0.3 V peak, so 0.5 mV of LO feedthrough needs
D = 0.5 mV / (2 pi 2.1 GHz x 0.3 V x 937 ohm) = 0.135 fF. The limit is
0.13 fF. On the schematic at tt, 0.13 fF from LOP to RFP gives 0.470 mV in
the loft bench (test symmetry-6.1).

RF pair. At 2.45 GHz the output is 1.46 times past its pole, so a relative
change of the output capacitance moves the gain of that half by 8.69 x
1.46^2 / (1 + 1.46^2) = 5.9 dB per unit. 0.1 dB needs 1.7 % of 63.2 fF, which
is 1.07 fF. The extracted RF pins carry 10.5 fF each, so the limit is 10 % of
their mean. On the schematic at tt, 1.07 fF more at RFP moves the halves of
the gain bench apart by 0.099 dB (test symmetry-6.2).

LO pair. The reasoning of the 1.2 V mixer holds, because the LO reaches the
pins through the source's 10 pF in the same way. On the schematic at tt,
100 fF more at LOP moved the LO feedthrough by under 1 uV and the halves by
under 0.001 dB (test symmetry-6.3), so the row holds the mismatch at 100 % of
the pair's mean, as the mixer's does.

In the whole sign-off run of commit 04d735d, the hv mixer's extracted LO pins
carried 12.72 fF with 1.14 % between them, the RF pins 10.53 fF with 0.47 %,
and the LO-to-RF coupling difference was 0.0008 fF. The guard ring check
found the ring from (-91.74, 0.00) to (91.74, 150.09) um around 180 devices,
with VSS at (-91.59, 75.05) um, and the planted hv_deleted_guard_ring fault
gave ``guard_ring = 0``.

Guard ring
----------

LVS cannot see the substrate guard ring, because the substrate is VSS with or
without it. layout/guard_ring.py reads build/layout/mixer.gds with KLayout in
batch (``klayout -b -r layout/guard_ring.py -rd gds=PATH -rd netlist=PATH``)
and prints ``guard_ring`` as 1 only for a ring that meets every condition
below, with the ring it found or the first condition that failed on the line
before.

- The substrate tap (Activ under pSD, outside NWell and GatPoly) forms a
  closed loop.
- Every transistor gate (GatPoly over Activ), rppd body (PolyRes) and cmim
  plate (MIM) lies inside the loop.
- A contact lies within 1 um of every point of the loop, and metal1 covers
  all of it.
- The VSS label sits on the loop's metal1.
- The number of devices inside equals the number of kit devices in the
  extracted netlist, because the extraction writes one device for each gate
  area, rppd body and cmim plate.

A layout that is missing, is not GDS or has no top cell, and a netlist that
cannot be read, make the script exit 1. On the layout of commit 0aace45 it
found the ring from (-82.46, 0.00) to (82.46, 109.08) um around 157 devices
(144 gates, 8 rppd bodies and 5 cmim plates), with VSS at (-82.31, 54.54) um.
tests/ring.test checks a good ring, a ring with a gap, a device outside, the
VSS label elsewhere, a stretch of tap without metal1, a side without
contacts, a device count one more and one less than the netlist's, and the
unreadable files.

The planted fault deleted_guard_ring removes the ring's pSD diffusion and
contacts from layout/mixer/mixer.tcl and keeps its metal1. That metal1 carries VSS
to the taps of the input pair, the quad and the bias. A first version of the
fault removed the metal1 too. The faulted block then left those taps on no
net, Magic's resistance extraction failed, and ``signoff run`` counted the
fault as not caught by the guard ring row (clean-clone CI of commit a32e0ab).
With the present fault, ``signoff sim signoff/mixer.toml ring --corner tt``
on a faulted copy printed that the substrate tap forms no closed ring, 5 open
pieces, and ``guard_ring = 0``. The clean-clone CI run of commit 07d7226
counted the fault as caught.

Planted layout faults
---------------------

The two planted faults of the switching quad are caught by LVS. Each was also
applied to a copy of commit 0aace45's tree, its layout was built and
``signoff sim signoff/mixer.toml symmetry --corner tt`` was run on it.

.. list-table::
   :header-rows: 1

   * - Fault
     - Symmetry figures
     - Symmetry rows that fail
   * - opened_switch_gate
     - LO mismatch 10.2 %, RF mismatch 0.25 %, coupling difference 0.184 fF
     - lo_rf_coupling_symmetry
   * - swapped_quad_drain
     - LO mismatch 1.5 %, RF mismatch 33.1 %, coupling difference 0.356 fF
     - rf_cap_symmetry and lo_rf_coupling_symmetry

LO buffer
---------

The LO buffer has the same guard ring row as the mixer, read by the same
script from build/layout/lobuf.gds, and a symmetry row of its own on the two
output lines. Both run in ``signoff run signoff/lobuf.toml``.

``corbleed symmetry -c lobuf`` reads the buffer's extracted netlist as the
mixer's reader does, sums the capacitance of LOP and of LON to ground and to
every other net, and prints their mean as ``out_cap_ff`` and the magnitude of
their difference as ``out_cap_difference_ff``. The row output_cap_symmetry
holds the difference to at most 1.6 fF.

The limit is the difference that adds 0.5 degrees of phase error at the
mixer's LO pins. Each output line is the top plate of a 600 fF coupling
capacitor, whose bottom plate is the third stage's drain. ``corbleed size
design/lobuf.tcl`` gives that node as 59.6 fF and 776 ohm at 2.1 GHz, so
wRC is 0.61. A capacitance C on one line reaches the drain through the
divider of the coupling capacitor and the mixer's pin of about 48 fF, as
C (600 / 648)^2 = 0.86 C, and lags that side by w R 0.86 C / (1 + (wRC)^2).
For 10 fF this is 0.088 rad / 1.37 = 3.7 degrees. On the schematic at tt,
10 fF more at LOP moved the phase error of the drive bench from 0.46 to 3.43
degrees, 3.0 degrees, and the imbalance from 0.02 to 0.41 dB. Each fF is
therefore worth about 0.3 degrees and 0.04 dB, the phase limits first, and
0.5 degrees needs 1.6 fF. Test symmetry-7.1 puts 1.6 fF at LOP and then at
LON on the schematic at tt and requires each to move the phase error by
0.35 to 0.65 degrees. It moved it by 0.49 and 0.43 degrees.

On the layout of commit e9ea5ad, the extraction gave LOP 5.504 fF and LON
5.482 fF, a mean of 5.49 fF and a difference of 0.022 fF. The ring check
found the ring from (-60.35, 0.00) to (60.35, 184.92) um around 273 devices,
with VSS at (-60.20, 92.46) um.

Two layout faults are planted in the buffer. opened_tail_gate leaves the gate
lane of the first stage's tail mirror (XMT1) off its VTG trunks, so that the
tail gate floats, and LVS must catch it. missing_output_cap leaves the output
coupling capacitor XCOP out of the top cell, and the amplitude imbalance row
must catch it. On a faulted copy, ``signoff run signoff/lobuf.toml --only
lvs`` reported the floating gate net as unmatched, and ``signoff sim
signoff/lobuf.toml drive --corner tt`` read an imbalance of 25.4 dB. A fault
that both halves share, such as a wider load on both sides, is not planted,
because the design's symmetry hides it from the imbalance and phase rows.

PA driver
---------

The PA driver has the same guard ring row as the mixer, read by the same
script from build/layout/padriver.gds, and a symmetry row of its own on its
two inputs. Both run in ``signoff run signoff/padriver.toml``.

``corbleed symmetry -c padriver`` reads the driver's extracted netlist as the
mixer's reader does, sums the capacitance of INP and of INN to ground and to
every other net, and prints their mean as ``in_cap_ff`` and the magnitude of
their difference as ``in_cap_difference_ff``. The row input_cap_symmetry holds
the difference to at most 1.0 fF.

INP and INN load the mixer's RFP and RFN, so a difference between them moves
the mixer's output halves apart as the rf_cap_symmetry row above describes.
A capacitance C more on one output, with the mixer's load RL of 1501 ohm,
changes that half's gain by 8.69 x wRL x wRLC / (1 + (wRLC)^2) dB per farad
at 2.45 GHz, where wRL is 2.31e13 ohm/s. The factor wRLC / (1 + (wRLC)^2)
never exceeds one half, so each fF moves the half by at most 0.100 dB
whatever the output's own capacitance. 1.0 fF is therefore the difference
that can move the halves by 0.1 dB, the mixer's criterion. Test symmetry-8.7
runs benches/padriver/chain.sp on the schematic at tt with 1 fF more at INP
and requires the halves to move by more than 0.05 dB and at most 0.1 dB. It
moved them by 0.075 dB, from +0.212 to +0.137 dB on the schematic of commit
e86477a.

On the layout of commit 2fc6fb4, the extraction gave INP and INN a mean of
4.81 fF and a difference of 0.069 fF. The ring check found the ring from
(-55.49, 0.00) to (55.49, 162.03) um around 187 devices, with VSS at (-55.39,
86.14) um.

Two layout faults are planted in the driver. opened_gate_feed leaves the VB1
end of the gate feed XRGP off its track, so that the gate of XM1P takes no
bias, and LVS must catch it. input_stub runs an open stub of metal4 from the
lead of INP up beside its input capacitor, which LVS cannot see, and the
input symmetry row must catch it. On a faulted copy of commit 2fc6fb4,
``signoff extract signoff/padriver.toml padriver`` and ``corbleed symmetry -c
padriver`` on its netlist read a difference of 2.25 fF, and the sign-off run
of commit 2fc6fb4 counted both faults as caught. A doubled input device on one side was not planted: LVS
would catch it, but its gate sits behind the 220 fF input capacitor, and the
input capacitance row would read about 26 fF (an estimate from the
schematic's 14 fF), well inside its 50 fF.

Kit rules
---------

The kit's DRC, which ``signoff`` runs, only says whether a rule holds. Two of
its rules are also measured by layout/kit_rules.py, which reads
build/layout/mixer.gds with KLayout in batch
(``klayout -b -r layout/kit_rules.py -rd gds=PATH``) and prints the worst case
of each with its place and margin. ``make rules`` runs it on the block and
keeps its lines in build/layout/kit-rules.txt. reports/kit-rules.md gives the
figures of the block.

.. list-table::
   :header-rows: 1

   * - Rule
     - Layers
     - Wide line, run
     - Limit
   * - LU.b, farthest N+ active outside an n-well from a substrate tie
     - Activ, pSD, NWell, Cont
     -
     - at most 20 um
   * - M1.e, space beside a wide line
     - Metal1
     - over 0.3 um, over 1 um
     - at least 0.22 um
   * - M2.e to M5.e, space beside a wide line
     - Metal2 to Metal5
     - over 0.39 um, over 1 um
     - at least 0.24 um
   * - M1.f to M5.f, space beside a very wide line
     - Metal1 to Metal5
     - over 10 um, over 10 um
     - at least 0.6 um
   * - TM2.bR, space beside a wide line
     - TopMetal2
     - over 5 um, over 50 um
     - at least 5 um

For LU.b, N+ active is Activ outside pSD, the nSD block and NWell, and a
substrate tie is Activ under pSD outside NWell that holds a contact. The
script grows the ties by a disc and halves the radius until it finds the
largest one that still leaves some N+ uncovered, to 1 nm. The polygon that
stands in for the disc has 128 points and is drawn around it. What is left
uncovered holds the worst points, and the distance of each to the nearest tie
edge is then measured exactly. Unlike the kit's deck, which flags an N+ area
only when no part of it lies within 20 um of a tie, this measures every part
of the area.

For the spacing rules, a line is wide where an opening of the metal by the
width leaves it. A space counts when the part of the wide outline that faces
the other edge is longer than the run. The script looks up to 1 um past each
limit, so a rule with no such space within that reach is reported with a
margin of over 1 um. A metal that the layout does not draw is named as having
nothing to measure.

The script exits 1 on a violation, and on a layout that is missing, is not
GDS, is cut short, has no top cell, or holds no shape on Activ, pSD, Cont or
Metal1. tests/cases/rules_cases.py writes 35 small layouts, each with the
verdict its rule gives it: an N+ area 19.9 um and 20.1 um from a tie, one
inside an n-well, two N+ areas and two spaces in both orders, a space, a
width and a run just under and just over the limits of M1.e, M2.e, M1.f and
TM2.bR, and a space just under the limit of M3.e, M4.e, M5.e and M4.f.
tests/rules.test runs the script on each. Test
rules-6.2 measures the block's worst LU.b point again in Magic, which reads
the layout from its own cells and finds the nearest tie straight up, down,
left and right of the point (tests/cases/lub_magic.tcl). The two distances
must agree within 0.05 um.

