Cascoded mixer on sg13_hv
=========================

The hv mixer is the 1.2 V mixer's circuit built from sg13_hv devices, with a
common-gate cascode between each transconductor drain and the switching
quad. It runs straight from a lithium coin cell, at 3.0 V nominally and from
2.0 V at the end of the cell's life up to 3.3 V. The cascode follows the
transconductance stage of "2.45GHz CMOS Up-conversion Mixer & LO Buffer
Design" (Choi, Lee, Hyun, Park and Park), section II and Fig. 2, which adds
it to suppress the 2LO tone. Every transistor is an sg13_hv_nmos or an
sg13_hv_pmos, every resistor an rppd and every capacitor a cap_cmim.

Ports
-----

The ports are those of the 1.2 V mixer, so the two cells are placed alike.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 3.0 V, 2.0 to 3.3 V at the corners
   * - VSS
     - ground
     - ground and substrate
   * - IFP, IFN
     - input
     - IF at 350 MHz, differential, 200 ohm match inside the cell. The pins
       take their DC bias from inside the cell, so the source must be AC
       coupled.
   * - LOP, LON
     - input
     - LO at 2.1 GHz, 0.6 V peak differential, AC coupled. Each pin is
       biased through 5 kohm from VLO, 0.15 V below VDD.
   * - RFP, RFN
     - output
     - RF at 2.45 GHz, differential, with RL to VDD
   * - IBIAS
     - input
     - 10 uA reference current, sunk by the block

Circuit
-------

The transconductors XM1 and XM2 take the IF on their gates and carry the
reference mirrored by their finger count. The bleed PMOS XMP1 and XMP2 feed
their current into the transconductor drains DN1 and DN2, below the
cascodes, and take the IF on their gates through XC1 and XC2, so their gm
adds to the transconductors' (current reuse). The cascodes XMC1 and XMC2
carry what is left, from DN1 and DN2 to CN1 and CN2, the common sources of
the quad XM3 to XM6. RL (XR7, XR8) loads the outputs.

Every bias comes from IBIAS.

- VBN is the gate of the diode XMB1, which also biases the IF pins through
  the match resistors XR1 and XR2.
- VBP is the gate of the diode XMP3, fed by XMB2, and biases the bleed gates
  through XR3 and XR4.
- VCAS is a replica: XMP4 feeds the reference into XMCR, one finger at the
  cascodes' current density, whose source sits on XRCR. The cascodes'
  sources, DN1 and DN2, therefore sit near the drop across XRCR (0.45 V) at
  every supply, while their drains follow the supply.
- VLO is 0.15 V below VDD, the drop of the reference sunk by XMB3 through
  XRLO, so the quad's sources CN1 and CN2 follow the supply too.

DN1, DN2, CN1 and CN2 are the nets that the headroom rows read. The layout
must label them in the top cell, so that they keep their names after
extraction.

Design inputs
-------------

design/mixer_hv.tcl holds the design inputs, not sizes. ``corbleed size
design/mixer_hv.tcl`` reads its cell and sizes the block with its own file,
corbleed/lib/blocks/mixer_hv.tcl, and writes netlist/mixer_hv.spice.

.. list-table::
   :header-rows: 1

   * - Input
     - Meaning
   * - supply
     - nominal supply, and the low and high ends at which the headroom and
       the device rating are checked, in V
   * - budget
     - supply current at tt and the nominal supply in uA, which sets the
       number of transconductor fingers, each carrying the reference
   * - bleed_ratio
     - bleed current over transconductor current, which sets the number of
       bleed units
   * - lo_drive, output_load
     - LO at the pins in V peak differential, and the load on each output in
       fF, for the prediction
   * - transconductor_vds
     - drop across XRCR, which sets DN1 and DN2
   * - lo_drop
     - drop across XRLO, which sets VLO below VDD
   * - input, bleed, cascode, switch
     - gm/ID, length and fingers of each unit, and the units of the cascodes
       and switches
   * - match, gate_bias, lo_bias, load
     - rppd resistance in ohm and width in um
   * - cascode_bias, lo_reference
     - rppd width of XRCR and XRLO
   * - coupling, vbn_bypass, vbp_bypass, vlo_bypass, vcas_bypass
     - cap_cmim plates in um

The sizing finds each finger width in the hv tables at the predicted drain
voltage, then repeats at the new operating point until the sizes stop
changing. The hv tables are looked up only at their own lengths, so every
length of the design must be one of them.

Prediction
----------

The prediction solves the operating point with the LO at rest from the
tables, at tt and the nominal supply. The tables carry no body effect, so it
adds the threshold rise of an hv NMOS whose source sits above VSS, fitted
to operating points of a 20 um by 0.45 um device at tt. The conversion gain
follows the 1.2 V mixer's method, with the IF current of each side divided
at DN between the cascode's gm and the node's capacitance. The LO pin is two
switch gates at rest and the 5 kohm bias resistor. The LO feedthrough is
(4/pi) |ZL(2.1 GHz)| sqrt((gm_n dVT_n)^2 + (gm_p dVT_p)^2) at one sigma.

The operating point is then solved again at tt and ss at the low supply,
and at tt and ff at the high one. A design is refused when a cascode or a
transconductor is left less VDS than its saturation voltage, taken as
2/(gm/ID), at the low supply, or when any device sees more than 3.3 V at
the high supply.

``corbleed check-sizing design/mixer_hv.tcl`` simulates the netlist at tt:
an operating point at 3.0 V and at 2.0 V, an AC run of the LO pin and
benches/mixer_hv/gain.sp. The branch currents must agree within 10 %, the
gain within 1 dB and the headroom at 2.0 V within 50 mV. At the design
point of commit d39da6c:

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Simulated
   * - Transconductor XM1
     - 273.7 uA
     - 273.5 uA
   * - Bleed PMOS XMP1
     - 87.6 uA
     - 87.6 uA
   * - Cascode XMC1
     - 186.1 uA
     - 185.9 uA
   * - Conversion gain
     - 4.64 dB
     - 4.38 dB
   * - Cascode VDS at 2.0 V
     - 0.434 V
     - 0.433 V
   * - Transconductor VDS at 2.0 V
     - 0.446 V
     - 0.440 V
   * - LO pin
     - 49.0 fF in parallel with 5000 ohm
     - 47.4 fF in parallel with 4784 ohm
   * - Supply current
     - 590.0 uA
     - 589.7 uA

The LO pin is close to the 1.2 V mixer's (about 45 fF in parallel with
5 kohm), because the switches were sized for the LO buffer: four fingers of
3.5 um at 0.45 um, where a pair of 40 um would have put about 100 fF on each
pin. The predicted LO feedthrough is 1.63 mV at one sigma.

Testbenches
-----------

The benches are the 1.2 V mixer's at 3.0 V, with these additions.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Figures
     - Method
   * - benches/mixer_hv/dc.sp
     - ``idd_ua``, ``cascode_vds_mv``, ``transconductor_vds_mv``
     - operating point with the LO at rest. The headroom figures are the
       lesser of CN1 less DN1 and CN2 less DN2, and the lesser of DN1 and
       DN2.
   * - benches/mixer_hv/loft.sp
     - ``lo_mvpk``, ``lo2_mvpk``, ``lo2cm_mvpk``
     - the mixer's LO feedthrough bench, which also reads the 2LO line at
       4.2 GHz of the differential output and of its common mode
   * - benches/mixer_hv/chain.sp
     - ``cg_db``
     - the gain bench with the LO buffer driving the LO pins from LOIN at
       -10 dBm from 50 ohm, the buffer at its own supply vdd_lo (1.08, 1.2
       or 1.32 V by corner)

gain.sp, p1db.sp and s11.sp are the mixer's benches at 3.0 V. The
configuration signoff/mixer_hv.toml holds the cells mixer_hv and lobuf.

Layout
------

``make layout`` draws the block from build/netlist/mixer_hv.sizes.tcl, which
``corbleed size design/mixer_hv.tcl`` writes, so a change of size needs only a
rebuild. The scripts in layout/mixer_hv/ use the shared procedures of the
1.2 V mixer's layout and follow its floor plan, with the cascode pair added
between the bleed pair and the quad. The build writes
build/layout/mixer_hv.gds and its cells in build/layout/mixer_hv/.

From the bottom up, the block holds these groups:

- the match pair XR1 and XR2 at the axis, in a band with XC3 and XC4 on the
  left and the bias mirrors, XC5 and XC6 on the right
- the tracks of IBIAS, VBP, VLO, VCAS, NCR and VDD
- the input pair, interdigitated in three rows with a dummy at each row end,
  and XC1 and XC2 beside it
- the bleed pair in one n-well, interdigitated the same way
- the cascode pair, whose left half is the mirror image of its right half
  with XMC1 and XMC2 exchanged
- the quad, each switch split into two units of half its fingers so that each
  pair that shares a source has one centroid
- the LO bias pair and the loads, with the LO and RF ports above them

XRCR stands in the outer column on the left and XRLO in that on the right.
The routing of the two halves is mirrored about the axis. Each drain trunk
carries DN1 or DN2 from the input and bleed pairs to the cascode sources, and
continues on the same column as CN1 or CN2 from the cascode drains to the
quad. The four headroom nets are labelled on these trunks in the top cell. One
substrate ring on VSS encloses the core.

Every transistor is drawn with the thick-oxide device types of the kit's
Magic technology, and every tap strip, the ring included, with the
thick-oxide tap types. The thick-oxide marker that Magic writes into the GDS
therefore covers every hv device whole, and no marker edge crosses a device.
An n-well encloses each thick-oxide n-tap by 0.7 um, above the kit's 0.62 um.
The core, as LVS measures it on the GDS, is 184.02 by 150.63 um
(27719 um2).

Sign-off on the extracted layout
--------------------------------

``signoff run signoff/mixer_hv.toml`` runs the kit's DRC, LVS by Magic and
netgen, RC extraction, the LEF check and the benches on the extracted
netlist at the 17 corners and over the 40 samples at tt, then the four
planted faults. The run on commit 04d735d passed DRC, LVS (32 devices and 9
ports), extraction (956 fF of wiring), the LEF and every row but the chain
row, and caught every fault. It ended with SIGNOFF OPEN, because the chain
row waits for the LO buffer's layout.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst, extracted
     - Where
     - Margin
     - Worst on the schematic
   * - Supply current
     - at most 800 uA
     - 574.7 uA
     - ff, 85 C, 3.3 V
     - 225.3 uA
     - 595.9 uA
   * - Conversion gain
     - at least 0 dB
     - 0.72 dB
     - ss, 85 C, 2.0 V, rppd bcs, MIM wcs
     - 0.72 dB
     - 2.56 dB
   * - Output P1dB
     - at least 80 mV
     - 210.4 mV
     - the same corner
     - 130.4 mV
     - 260.8 mV
   * - LO feedthrough, worst of 40 samples
     - at most 6 mV
     - 2.72 mV
     - tt, sample 24
     - 3.28 mV
     - 3.30 mV
   * - IF \|S11\|
     - at most -10 dB
     - -13.96 dB
     - ff, 85 C, 2.0 V, rppd bcs, MIM wcs
     - 3.96 dB
     - -13.39 dB
   * - Core area
     - at most 40000 um2
     - 27719 um2
     - the GDS's bounding box
     - 12281 um2
     - not on the schematic
   * - Cascode headroom
     - at least 250 mV
     - 304.0 mV
     - ss, 85 C, 2.0 V, rppd wcs, MIM bcs
     - 54.0 mV
     - 309.8 mV
   * - Transconductor headroom
     - at least 250 mV
     - 397.2 mV
     - ss, 85 C, 2.0 V, rppd bcs, MIM wcs
     - 147.2 mV
     - 398.5 mV
   * - Chain conversion gain, open
     - at least 0 dB
     - 1.34 dB with the buffer's schematic
     - ss, 85 C, 2.0 V, rppd bcs, MIM wcs
     - 1.34 dB
     - 3.15 dB
   * - Guard ring
     - at least 1
     - 1
     - the GDS
     - met
     - not on the schematic
   * - LO pair capacitance difference
     - at most 100 %
     - 1.14 % of 12.72 fF
     - the extracted netlist
     - 98.9 %
     - not on the schematic
   * - RF pair capacitance difference
     - at most 10 %
     - 0.47 % of 10.53 fF
     - the extracted netlist
     - 9.5 %
     - not on the schematic
   * - LO-to-RF coupling difference
     - at most 0.13 fF
     - 0.0008 fF
     - the extracted netlist
     - 0.129 fF
     - not on the schematic

Extraction takes 1.7 dB of conversion gain at tt (2.70 against 4.38 dB)
and 1.84 dB at the worst corner, which leaves that row 0.72 dB. Each RF pin
carries 10.5 fF of wiring, and by the RF pair's 5.9 dB of gain per unit of
output capacitance (Layout checks, section "Pair symmetry of the hv
mixer") that accounts for about 1.0 dB. The headroom rows lose under 6 mV.
The worst supply current falls by 21 uA, and the LO feedthrough's worst
sample is 2.72 mV against 3.30 mV on the schematic, within the spread of 40
samples.

In that run the LO buffer had no layout yet, so the chain bench ran the
extracted hv mixer with the buffer's schematic, and the row was met at
1.34 dB. signoff/mixer_hv.toml now lays out both cells, and the chain bench
runs the extracted hv mixer beside the extracted buffer. In
``signoff run signoff/mixer_hv.toml`` on commit 0232fad, held to two cores,
the row reached -0.85 dB at ss, 85 C, 2.0 V with rppd at bcs and MIM at wcs,
and five of the 17 corners, each hot at the low supply, fell below 0 dB
(-0.65 dB at ss, 85 C, 2.0 V and -0.40 dB at tt, 85 C, 2.0 V). The best
corner gave 4.40 dB. The extracted buffer gives 0.42 to 0.49 V of LO at the
1.2 V mixer's pins against the 0.6 V that it is specified for, and its own
lo_amplitude row is open, so the row stays open in signoff/pending until the
buffer's amplitude is mended.

The four planted faults were each caught.

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
     - What the check printed
   * - hv_opened_switch_gate
     - LVS
     - 13 sg13_hv_nmos in the layout against 12 in the schematic, and a
       net with one gate
   * - hv_swapped_quad_drain
     - LVS
     - 13 sg13_hv_nmos in the layout against 12, with CN1 unmatched
   * - hv_deleted_guard_ring
     - guard_ring
     - 0 at every corner
   * - cascode_gate_vdd
     - cascode_headroom
     - 30.5 to 47.6 mV at the 17 corners, against at least 250 mV

The cascode gate tied to VDD is planted in the netlist writer, the committed
netlist and the layout alike, so LVS passes on the faulted copy and only the
headroom row catches it.

The clean-clone CI run of commit e98c454, which merged the hv tables' change
and left the hv netlist and GDS unchanged, signed off the same GDS again with
the same outcome. Its binding figures agree with those above within 0.1 %,
and the chain gain within 0.3 % (1.34 dB in both), except the worst LO
feedthrough, 2.77 mV (tt, sample 24) against 2.72 mV. Magic's RC extraction
does not give the same network on every run of the same GDS (the nets'
pieces are numbered differently, and single samples move by up to 0.46 mV),
so small figures such as the differential 2LO without mismatch differ by up
to 24 % between the two runs.

Results on the schematic
------------------------

``make mixer_hv-schematic`` runs every bench on the schematic at the 17
corners and over the 40 samples, and writes reports/mixer_hv-schematic.md,
which gives every row with its margin. On the schematic of commit
d39da6c every row is met.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - Where
   * - Supply current
     - at most 800 uA
     - 595.9 uA
     - ff, 85 C, 3.3 V
   * - Conversion gain
     - at least 0 dB
     - 2.56 dB
     - ss, 85 C, 2.0 V, rppd bcs, MIM wcs
   * - Output P1dB
     - at least 80 mV
     - 260.8 mV
     - the same corner
   * - LO feedthrough, worst of 40 samples
     - at most 6 mV
     - 3.30 mV
     - tt, sample 28
   * - IF \|S11\|
     - at most -10 dB
     - -13.39 dB
     - ff, -40 C, 3.3 V
   * - Cascode headroom
     - at least 250 mV
     - 309.8 mV
     - ss, 85 C, 2.0 V, rppd wcs, MIM bcs
   * - Transconductor headroom
     - at least 250 mV
     - 398.5 mV
     - ss, 85 C, 2.0 V, rppd bcs, MIM wcs
   * - Chain conversion gain
     - at least 0 dB
     - 3.15 dB
     - ss, 85 C, 2.0 V, rppd bcs, MIM wcs

The cascode headroom binds. Its worst corner has rppd at wcs, which lifts
DN1 and DN2 with the drop across XRCR and lowers VLO with the drop across
XRLO.

Beside the 1.2 V mixer, the hv mixer gives up gain and P1dB on the
schematic, and its LO feedthrough is higher, because an hv NMOS has nearly
twice the threshold mismatch per gate area. The 1.2 V mixer's figures are the
schematic columns of its datasheet (commit 443908c), at its own 13 corners
from 1.08 to 1.32 V.

.. list-table::
   :header-rows: 1

   * - Row
     - hv mixer, worst of 17 corners
     - 1.2 V mixer, worst of 13 corners
   * - Supply current
     - 595.9 uA
     - 629.8 uA
   * - Conversion gain
     - 2.56 dB
     - 4.17 dB
   * - Output P1dB
     - 260.8 mV
     - 304.7 mV
   * - LO feedthrough, worst of 40 samples
     - 3.30 mV
     - 2.60 mV
   * - IF \|S11\|
     - -13.39 dB
     - -12.20 dB

``make mixer_hv-cascode-study`` runs the same netlist with each cascode
replaced by a short from drain to source, outside CI, and
reports/mixer_hv-cascode.md compares the two runs of d39da6c. The cascode
cuts the common-mode 2LO at the outputs from 69.3 to 38.2 mV, and the RMS of
the differential 2LO over the 40 samples from 2.19 to 1.79 mV, for 0.6 to
0.9 dB of gain. The worst of the 40 differential 2LO samples is 5.21 mV with
the cascode and 4.97 mV without.

``make mixer_hv-cascode-extracted`` repeats the study on the extracted
netlist of the last whole sign-off run, and the report's last section
compares it with the run of 04d735d. After extraction the cascode cuts the
common-mode 2LO from 63.3 to 43.1 mV (median of 40 samples), but the
differential 2LO under mismatch is higher with it, 1.31 against 0.65 mV in
RMS over the 40 samples. Without mismatch the two differ by less than two
extractions of the same GDS differ from each other. Its cost in
gain is 0.13 to 0.63 dB at tt and the cold corners, and it gains up to
0.42 dB at the hot corners, where the gain row has its worst.

Only the chain row is open in signoff/pending, with its extracted figure.
``signoff run signoff/mixer_hv.toml`` runs it in ``make test`` with every
other row.
