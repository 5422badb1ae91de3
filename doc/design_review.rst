Design review table
===================

The block is a double-balanced Gilbert up-conversion mixer with PMOS current-reuse bleeding on IHP SG13G2, with grounded-source NMOS transconductors, PMOS bleed devices coupled to the IF pins, a cross-coupled switching quad and rppd loads. The Tcl tool ``corbleed`` characterises the kit's transistors, sizes the mixer from a current budget, a bleed ratio and gm/ID targets, and writes its netlist, and ``signoff`` judges the block after RC extraction at 13 corners and over 40 mismatch samples.

Each finding of the design review of the architecture (R1 to R7) and each case of the second review of the plan is a row below. Rows R1, R4, R5 and R6 give the figures of the whole sign-off run on the sized block, made by ``bash .ci/run`` on a clean clone of commit 181e830 with an empty HOME, and those of the bleed sweep in reports/bleed-sweep.md. The other rows give those of the run on commit db3e69d, recorded in reports/device-tables.md, on the hand-sized block that came before.

.. list-table::
   :header-rows: 1
   :widths: 24 8 34 34

   * - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1. LO feedthrough misses at the starting point: an input NMOS of 20 um2 puts the worst of 40 samples at 11 to 16 mV against 6 mV.
     - high
     - The pairs are sized for 3 sigma at most 6 mV. ``corbleed size`` predicts the one-sigma LO feedthrough from the mismatch coefficients of the device tables. A first sizing at gm/ID 12.5 and 1.5 um (218 um2 of gate) put the worst sample at 6.15 mV at ff_cold_high, so the input NMOS now run at gm/ID 10 and 2 um, with 217 um2 of gate and a fifth less gm. Each bleed PMOS has 51 um2.
     - Sign-off rows lo_feedthrough, 2.88 mV worst of 40 at tt, and lo_feedthrough_corners, 3.59 mV worst at ff_cold_high. ``corbleed size`` predicts 1.24 mV at one sigma and 3.73 mV at three, where the 40 samples at tt have an RMS of 1.39 mV. Unit test sizing-4.1 holds the prediction to the hand formula.
   * - R2. Sign-off cannot finish inside CI: a p1db ladder, ip3 and noise at every corner and 40 samples need 92 to 163 CPU minutes.
     - high
     - The loft record is 5 LO periods at 1/64 of the period, the noise and OIP3 rows run at tt only as the specification narrows them, and every stage is budgeted by runs times seconds.
     - The timed whole run on db3e69d (reports/device-tables.md), and the CI run on 181e830, which took 7 min 58 s on this machine with 33 min of CPU and runs the gain bench at 13 corners. The p1db bench is one transient with the IF stepped at whole IF periods, and the ip3 bench runs at tt only. reports/ci-time.md gives the time of each bench in the CI run on two cores. The noise bench runs once at tt. On the extracted netlist it took 17 min 42 s of one core in ``signoff sim signoff/mixer.toml noise --corner tt`` on commit da4794c, for 65536 samples with about 1150 trnoise sources.
   * - R3. The guard ring check cannot see the ring, because substrate taps are wires in the extracted netlist.
     - medium
     - A ring check that reads the layout geometry, and an LO-to-RF coupling comparison on the extracted netlist.
     - The guard_ring row reads the ring from the GDS (layout/guard_ring.py), and the planted fault deleted_guard_ring, which removes the ring, must fail it in every ``signoff run``. tests/ring.test fails a ring with a gap. The rows lo_cap_symmetry, rf_cap_symmetry and lo_rf_coupling_symmetry compare the extracted pairs and each LO pin's coupling to each RF pin. doc/layout-checks.rst gives the limits and what the layout faults fail.
   * - R4. A tripled bleed width cannot fail the supply current, because the NMOS mirrors fix the total.
     - medium
     - A command fault on ``corbleed check-sizing``, which compares the bleed and switch pair currents with predictions from the design inputs. The patch goes into the netlist writer after the prediction.
     - Fault tripled_bleed_width, caught by check-sizing on the bleed current. Run by hand on a copy, it made the bleed current 259.5 uA against 91.2 uA predicted and starved the switch pairs to 46.9 uA.
   * - R5. The tables cannot carry a 1 dB gain prediction without the switch drain capacitance.
     - medium
     - The tables hold Cgg, Cgd, Cdd and the drain-gate transcapacitance Cdg per width, overlap and junction parts included, at lengths from 0.13 to 2 um. The gain prediction takes the output pole from RL, the load and the two switch drains of each output averaged over the LO cycle, and the transconductance at the IF with its Cdg part, because the input NMOS runs near its fT at 350 MHz.
     - ``corbleed check-sizing`` at the design point and every point of the bleed sweep (reports/bleed-sweep.md), where the simulated gain lies from 0.39 dB under the prediction at 0 % to 0.88 dB over it at 60 % with reuse off. The error grows with the bleed ratio, as the switch current falls, so a sweep past 60 % would likely miss. Without the Cdg part and the LO cycle, a first sizing (gm/ID 12.5 at 1.5 um) missed at the design point by 1.26 dB. Unit test sizing-7.2 holds the predicted output capacitance at rest to an AC run.
   * - R6. The bleed sweep end points break the tool, and ngspice can print an error and exit 0.
     - high
     - An ngspice run fails when its log holds an error or an expected output is missing, whatever its exit status. At 0 % the bleed PMOS, their capacitors and gate resistors are left out and the bleed current is reported as absent. The PMOS diode at VBP stays, because it also feeds the VLO branch. Each branch current is compared on its own.
     - Unit tests tables-4.1 to tables-4.4, sizing-2.4 and sizing-2.5 (the end points), sizing-5.6 (an absent branch) and sizing-5.12 (a missing vector), and both end points of reports/bleed-sweep.md.
   * - R7. Magic writes rppd without the EXTBlock layer, so every resistor fails the kit's DRC.
     - high
     - layout/finish_gds.tcl adds EXTBlock over every rppd body, and every resistor is drawn with bar 0.
     - Sign-off checks drc and lvs, passed in the run on db3e69d, and both layout faults (opened_switch_gate, swapped_quad_drain) built through the same post-step.
   * - Second review, case 1. LO feedthrough is sampled at tt only, but its limit binds at all 13 corners.
     - high
     - The project's row lo_feedthrough_corners draws the same 40 samples at each of the 13 corners.
     - Sign-off row lo_feedthrough_corners, 4.65 mV worst at ff_cold_high in the run on db3e69d.
   * - Second review, case 2. A DC-coupled IF source overrides the mixer's bias, so the block draws only the reference and gives no gain.
     - high
     - The port table says that IFP and IFN are biased inside and must be AC coupled with at least 100 pF per pin, and every IF testbench has those capacitors.
     - The project's stretch row if_pin_bias, 348.5 mV at tt in the run on db3e69d, and the operating point of the case, given below the table.

Case 2 was shown by an operating point at tt on the schematic of the first hand netlist (6 um input fingers, commit 7532456), with a 200 ohm grounded centre-tap source connected straight to the pins. VBN fell to 1 mV, M1 carried 43 nA, and the block drew only the 10 uA reference.

Note that the cold-corner sigma of case 1 puts three sigma at about 5.9 mV against the 6 mV limit, so the margin of the LO feedthrough rests on the 40 fixed samples more than on the distribution. Larger input devices would cost IF match, whose worst corner is at -12.7 dB.

Later release
-------------

The review of the later release (R8 to R12) read the plan of the LO buffer, the PA driver and the hv mixer, and their draft specifications, beside the whole architecture. Each finding below names the test or run that shows it, or the issue of the release that will.

.. list-table::
   :header-rows: 1
   :widths: 24 8 34 34

   * - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R8. The hv mixer loads the LO buffer with about 100 fF on each LO pin, twice the 1.2 V mixer's pin that the buffer was proven on, and no row measured the buffer driving it.
     - high
     - The hv mixer's specification has the chain row chain_conversion_gain, with the buffer driving from LOIN at -10 dBm at its own supply (corner parameter vdd_lo), and the hv switches are to be sized for the buffer's load.
     - The chain row of signoff/mixer_hv.toml. The hv switches are four fingers of 3.5 um at 0.45 um, which put 47.4 fF in parallel with 4784 ohm on each LO pin in check-sizing's AC run at tt, against about 45 fF on the 1.2 V mixer's pin. reports/mixer_hv-schematic.md (commit d39da6c): the chain gain with the buffer at its own supply is at least 3.15 dB at the 17 corners (ss, 85 C, 2.0 V, rppd bcs). In the whole sign-off run of commit 04d735d, with the extracted hv mixer and the buffer's schematic, the chain gain is at least 1.34 dB at the same corner. With the extracted buffer beside the extracted hv mixer, in the sign-off run on commit 0232fad, it is -0.85 dB there and below 0 dB at five corners, each hot at 2.0 V, because the extracted buffer drives only 0.42 to 0.49 V of LO. The row stays open in signoff/pending with that figure.
   * - R9. The buffer's amplitude row ignored the passive corners, and rppd at bcs takes about 0.9 dB from a limiting stage whose swing is its tail current times its load.
     - high
     - Every new block's specification has four passive crossings at the low supply and 85 C. Each stage has a gate bias of its own, a replica of its pair device under an rppd lift, and the tails share a loop that holds them at their reference units. The lifts were lowered to 0.20, 0.18 and 0.12 V and the tails set to 20, 36 and 76 units, so the third stage keeps its headroom at the low supply where rppd is at wcs.
     - reports/lobuf-schematic.md (commit c06b52a): the amplitude's worst on the schematic is 0.688 V at ff, 85 C, 1.08 V with rppd at wcs and MIM at bcs, 1.2 dB over 0.6 V. On commit 1841859 it was 0.689 V there, against 0.629 V for the feasibility design, and 0.659 V with the extracted mixer as load. With the buffer extracted too (doc/lobuf.rst, run on 32bacb3), its worst was 0.347 V at tt_hot_low, because the wiring of the stage nodes takes about 5 dB, and the phase error reached 3.77 degrees at the corners and 4.00 over the samples. On e6c3e10 (sign-off run on 299c454), with the drain strips off metal2, narrower tails and more tail current, the phase error is at most 0.72 degrees at the corners and 0.99 over the samples, and the amplitude's worst is 0.416 V at ff_hot_low_res_wcs_cap_bcs. With the wiring capacitors removed the extracted buffer gives 0.697 V at tt, so the amplitude row stays open in signoff/pending until the circuit changes.
   * - R10. A cascode biased into triode or tied to VDD recovers about 1 dB of gain and passes every binding row of the hv mixer.
     - medium
     - Two binding rows hold the least DC drain-source voltage of the cascodes and of the transconductors to 250 mV with the LO at rest, read from nets labelled in the top cell.
     - The cascode_headroom and transconductor_headroom rows of signoff/mixer_hv.toml, read from DN1, DN2, CN1 and CN2. reports/mixer_hv-schematic.md (commit d39da6c): at least 309.8 mV and 398.5 mV on the schematic. tests/faults/cascode_gate_vdd.patch ties both cascode gates to VDD, and mixer_hv-3.3 in tests/mixer_hv.test reads 33 mV of cascode headroom with it at tt and 3.0 V. reports/mixer_hv-cascode.md shows the cascode's cost of 0.6 to 0.9 dB of gain. In the whole sign-off run of commit 04d735d the extracted headroom is at least 304.0 mV for the cascodes and 397.2 mV for the transconductors, and the fault entry cascode_gate_vdd, planted in the netlist writer, the netlist and the layout so that LVS passes, was caught by cascode_headroom at 30.5 to 47.6 mV.
   * - R11. The hv corners at 2.7 and 3.3 V miss the coin cell's life down to 2.0 V, where the four-device stack has the least headroom.
     - high
     - The hv mixer's low corners are at 2.0 V and its high corners at 3.3 V, with 3.0 V at tt.
     - reports/mixer_hv-schematic.md (commit d39da6c): every mixer_hv row is met at the ten 2.0 V corners on the schematic, where the gain, the chain gain, P1dB and both headroom rows have their worst. ``corbleed size`` refuses a design that leaves a cascode or a transconductor less than its saturation voltage at 2.0 V (mixer_hv-5.6). In the whole sign-off run of commit 04d735d every mixer_hv row but the chain row is met on the extracted netlist at the 17 corners, and the gain, P1dB, IF match, chain gain and both headroom rows again have their worst at 2.0 V.
   * - R12. CI cannot hold four blocks as planned: the mixer alone took 30 min on eight cores, mostly one core at a time, and the three new configurations add 45 to 80 CPU-minutes against about 100 on two cores.
     - high
     - Every stage has a CPU budget. ``make test`` runs its stages side by side (the sign-off, each unit test file, the checks, the kit rules, the model check and the charts), each with its own log and a verdict line. The loft, gain and ip3 benches solve with KLU, the noise transient runs as four records side by side, the table faults rebuild only the table they damage, and the datasheet's schematic runs left CI. No row, sample or corner was dropped.
     - reports/ci-time.md: the mixer's sign-off took 29.9 CPU-minutes against 45.4 before (runs on ab9f839 and d93e2d6), and the shared stages 7 to 9 against their 12. A clean-clone CI run held to two cores took 26 min 37 s on e34197d (31 min 22 s on 894151d, with other runs on the rest of the machine), and one on eight cores took 11 min 48 s on 21e5421. On two cores the sign-off took 41.4 CPU-minutes, 1.4 over its budget. The LO buffer's extracted sign-off took 58.2 CPU-minutes with its faults on 32bacb3, against its budget of 18. With coarser bench steps, each checked against the finer run, it took 20.2 CPU-minutes on bfb5feb and 25.4 on e6c3e10 with the drive bench at 1/48 of the LO period, and 32.4 on 299c454 with the drive bench back at 1/64, each held to two cores while other work loaded the machine, so it is still over its budget. The PA driver's first extracted sign-off took 13.1 CPU-minutes on commit 2fc6fb4, 3.1 over its budget of 10. The hv mixer's first extracted sign-off took 18.3 CPU-minutes against its 20, held to two cores on 04d735d. A clean-clone CI run of e98c454 on two cores, with the hv mixer's layout and the LO buffer on its schematic, took 93.4 CPU-minutes in 47 min 33 s, with the hv mixer's sign-off at 19.6 CPU-minutes, the mixer's at 45.1 and the shared stages at 16.1 against their 12. With the four blocks, clean-clone CI runs took 133.5 CPU-minutes in 19 min 23 s on eight cores (c4603ea) and 134.0 in 24 min 25 s on six (fa0c97b), every stage passing, so the whole run cannot end within 60 minutes on two cores, and every sign-off is over its budget there (mixer 43.3, LO buffer 34.0, PA driver 14.3, hv mixer 25.2, shared stages 16.7 CPU-minutes). The finding stays open.
   * - R9, PA driver. A stage whose gain and swing follow its rppd load moves with the passive corners, and the driver's pair has rppd loads.
     - high
     - The driver's specification has the four passive crossings. The pair's gate bias is a replica of its device under an rppd lift, and its tail mirrors IBIAS finger for finger, so its current holds at every corner. The balun's current is set by a replica of XM6, not by a resistor.
     - reports/padriver-schematic.md (commit 2fc6fb4): every padriver row is met on the schematic at the 17 corners. The compression point binds at -7.92 dBm against -10 dBm, at ff, 85 C, 1.08 V with rppd at wcs, and the chain gain is least at 4.30 dB, at ss, 85 C, 1.08 V with rppd at bcs. With loads that dropped 0.50 V the compression point was -8.96 dBm at the same corner (commit 70a4c75). On the extracted layout of commit 2fc6fb4 (PA driver, section Sign-off) both rows missed: -10.43 dBm and -1.78 dB. Commit 4ceda70 meets both on the extracted layout at the 17 corners, with a lower VSS resistance at the balun and a pair of 120 tail units at gm/ID 8.6: -9.78 dBm and 0.13 dB, both at ss, 85 C, 1.08 V. reports/crossings.md gives the driver at the six crossings that its corners leave out.
   * - Noted for the designers. The PA driver's 3000 uA leaves little for a first stage beside a 2 mA balun.
     - medium
     - The balun takes 1.75 mA and the pair 0.94 mA at tt, with 41 uA of bias. ``corbleed size`` prints each stage's current against the budget of 2800 uA and refuses a design whose predicted supply current exceeds it, and refuses a pair whose predicted input capacitance exceeds the design's input limit of 40 fF.
     - The supply_current row, 2940 uA on the extracted layout at ff, 85 C, 1.32 V (commit 4ceda70), 60 uA inside the limit. The pair's tail was raised from 80 to 120 units for the extracted chain gain, and the schematic of the same commit draws 3112 uA at that corner, so the row is met only with the layout's resistance in the balun's path. check-sizing of the driver in every ``make test`` holds each branch current within 10 % and each input capacitance within 10 % of the prediction. Unit tests padriver-6.4 and padriver-6.5 refuse a pair of about 59 fF and size one of about 49 fF, and padriver-6.6 refuses a balun current that the budget cannot hold.
