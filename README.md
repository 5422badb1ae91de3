# corbleed

corbleed is a double-balanced Gilbert up-conversion mixer with PMOS current-reuse bleeding, for a coin-cell 2.45 GHz transmitter on IHP SG13G2, together with the Tcl tool that sizes it and writes its netlist. The mixer takes a 350 MHz IF and a 2.1 GHz LO and delivers the upper sideband at 2.45 GHz to a differential resistive load, from a 1.2 V supply. The topology follows section II and Fig. 2 of "2.45GHz CMOS Up-conversion Mixer & LO Buffer Design" (Choi, Lee, Hyun, Park and Park), without its cascode, inductors and output balun.

## The mixer

The transconductors M1 and M2 are NMOS devices with grounded sources, driven at their gates by the IF pins. The bleed devices MP1 and MP2 feed part of the transconductor current from VDD, so less of it flows through the switching quad. Their gates are coupled to the IF pin on their own side through MIM capacitors (current reuse), so they add to the transconductance. The cross-coupled quad M3 to M6 commutates the two currents at the LO rate into the rppd loads. Every device is an sg13_lv_nmos, sg13_lv_pmos, rppd or cap_cmim of the kit, and no ideal element is part of the cell.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.2 V supply |
| VSS | ground | ground and substrate |
| IFP, IFN | input | IF, 350 MHz, differential, matched to 200 ohm. Biased inside the block at VBN, so they must be AC coupled from outside, with at least 100 pF per pin |
| LOP, LON | input | LO, 2.1 GHz, 0.6 V peak differential, biased inside the block, AC coupled from outside |
| RFP, RFN | output | RF, 2.45 GHz, differential, resistive loads to VDD |
| IBIAS | input | 10 uA reference current sunk by the block |

Note that a DC path from an IF pin to another potential overrides the bias of M1 and M2. A 200 ohm balun with a grounded centre tap, connected straight to the pins, pulls VBN to ground, and the block then draws only the reference current and gives no gain. The coupling capacitors of 100 pF per pin are part of every IF testbench, so the match and the bias are measured as you would connect the block.

The bias is derived from IBIAS. The reference flows into the diode-connected NMOS at VBN, which sets the current of M1 and M2 through the two 100 ohm match resistors. A copy of it feeds the diode-connected PMOS at VBP, which the bleed devices mirror through large rppd resistors. A second PMOS copy feeds a stack of a replica switch on a diode-connected NMOS, which sets the LO common mode VLO one switch gate-source voltage above VBN. The switch sources then sit near VBN at every corner, which keeps M1 and M2 in saturation.

## The LO buffer

The LO buffer (cell lobuf) turns a single-ended LO at LOIN into the differential LO that drives the mixer's LO pins, with three NMOS differential pairs in cascade as in Fig. 3 of the paper. design/lobuf.tcl holds its design inputs, `corbleed size design/lobuf.tcl` sizes it against the mixer's LO pin and writes netlist/lobuf.spice, and signoff/lobuf.toml signs it off with the mixer as its load. doc/lobuf.rst describes it, and reports/lobuf-schematic.md gives every row on the schematic. Its layout is drawn by the Magic Tcl scripts in layout/lobuf/, and signoff/lobuf.toml signs it off extracted, with the extracted mixer as its load. After extraction the LO amplitude misses its limit at every corner (0.416 V at worst against 0.6 V, in the sign-off run on 299c454), so that row stays open in signoff/pending with its figure and cause. Every other row is met, and both faults are caught.

## The PA driver

The PA driver (cell padriver) turns the mixer's differential 2.45 GHz output into a single-ended 50 ohm port. A small NMOS differential pair takes RFP and RFN and drives the common-drain common-source balun of the paper's Fig. 2 (M5 and M6 with the series resistor at the source of M5), which drives OUT through a coupling capacitor. The pair keeps each mixer output's load at 46 fF or less on the extracted layout, within the 50 fF that the mixer's rows assume. design/padriver.tcl holds its design inputs, `corbleed size design/padriver.tcl` sizes it and writes netlist/padriver.spice with the predicted current of each stage against the budget, layout/padriver/ draws it, and signoff/padriver.toml signs it off on the extracted layout with the extracted mixer as its source. doc/padriver.rst describes it and its sign-off, and reports/padriver-schematic.md gives every row on the schematic. On the extracted layout of commit 4ceda70 the driver meets every row at the 17 corners: the chain gain by 0.13 dB, the output compression point by 0.22 dB (-9.78 dBm) and the supply current by 60 uA (2940 uA). On the schematic the same design draws 3112 uA at ff, 85 C, 1.32 V, over the 3000 uA that the extracted row holds, because the layout's wiring lowers the balun's current.

## The cascoded mixer on sg13_hv

The hv mixer (cell mixer_hv) is the mixer's circuit built from sg13_hv devices, with a common-gate cascode between each transconductor drain and the quad, as in Fig. 2 of the paper. It runs straight from the coin cell, at 3.0 V nominally and from 2.0 to 3.3 V, within the same 800 uA. design/mixer_hv.tcl holds its design inputs, `corbleed size design/mixer_hv.tcl` sizes it from the hv tables and writes netlist/mixer_hv.spice, and signoff/mixer_hv.toml signs it off with the LO buffer driving its LO pins in the chain row. layout/mixer_hv/ draws it from the sizes with the mixer's drawing procedures, and its rows are signed off on the extracted layout. doc/mixer_hv.rst describes it and gives every row before and after extraction, doc/datasheet-mixer_hv.md is its datasheet, reports/mixer_hv-schematic.md gives every row on the schematic, and reports/mixer_hv-cascode.md what the cascode changes. Every row is met on the extracted netlist except the chain row, which reaches only -0.85 dB with the extracted LO buffer driving (commit 0232fad), because the buffer's own amplitude row is open, and stays in signoff/pending.

## Sizing

design/mixer.tcl holds the design inputs, not sizes. `corbleed size design/mixer.tcl` turns them into every device size, predicts the operating point, the gain and the LO feedthrough from the device tables, and writes build/netlist/mixer.spice and the sizes for the layout scripts (build/netlist/mixer.sizes.tcl). `corbleed size` reads the design file's `cell` and hands the inputs to that block's sizing, which its own file in corbleed/lib/blocks/ registers. A cell that no block registers is refused with a message that names the blocks.

| Input | Meaning |
|---|---|
| budget | supply current in uA, with the 10 uA reference and its two 1:1 copies (the VBP diode and the VLO feed) |
| bleed_ratio | bleed PMOS current over input NMOS current, from 0 up to but not including 1 |
| reuse | on couples each PMOS gate to its IF pin, off bypasses it to VDD |
| lo_drive | LO at the pins in V peak differential |
| output_load | load on each output in fF |
| input, bleed, switch | gm/ID in 1/V at the operating point with the LO at rest, length in um, fingers per unit, and for the switch the number of units |
| match, gate_bias, lo_bias, load | resistance in ohm and width in um of each rppd bar (two match resistors in series make the 200 ohm differential IF match, and load is RL) |
| coupling, vbn_bypass, vbp_bypass, vlo_bypass | cap_cmim plate width and length in um |

Every input finger mirrors the reference once, so the budget sets the number of input fingers. The bleed PMOS units each mirror the VBP diode, and their number is the bleed ratio times the input current over the current of one unit, rounded. The gm/ID target of each group then sets its finger width, found in the tables at the predicted VDS. The bias diodes take the finger width and length of the group they mirror. Each rppd length comes from the kit's sheet and head resistance. The sizing is repeated at the predicted operating point until the sizes stop changing.

At a bleed ratio of 0 % the bleed PMOS, their coupling capacitors and their gate resistors are left out of the netlist, and the bleed current is reported as absent. The PMOS diode at VBP stays, because it also feeds the VLO branch. With reuse off, each coupling capacitor runs from its PMOS gate to VDD.

The prediction solves the bias loop from the tables: VBN from the reference, VBP from its copy, VLO from the replica stack, and the switch source voltage where the switches carry the input current less the bleed current. It then follows one side over an LO cycle at the LO drive. At each point the switch pair's common source settles where the pair carries what the transconductors deliver, which gives the steered fraction, the transconductance and the drain capacitance of the two switches on each output. The conversion gain is the fundamental of the steered transconductance times |ZL| at 2.45 GHz, with ZL formed by RL and the output load plus the mean switch drain capacitance. The transconductance includes the drain-gate transcapacitance at the IF, because the input NMOS runs near its fT at 350 MHz. The LO feedthrough is (4/pi) |ZL(2.1 GHz)| sqrt((gm_n dVT_n)^2 + (gm_p dVT_p)^2) at one sigma, with each pair's dVT from the mismatch coefficient of build/tables/mismatch.tbl.

`corbleed check-sizing design/mixer.tcl` sizes the design as `size` does, then simulates the written netlist at tt and 1.2 V: an operating point with the bench's sources at rest, and benches/mixer/gain.sp. Each of the six branch currents (XM1, XM2, XMP1, XMP2, XM3 and XM4 together, XM5 and XM6 together) must agree with the prediction within 10 %, and the conversion gain within 1 dB. It exits 1 on any miss, on an ngspice run whose log holds an error or lacks a vector, and on a missing bench.

`make sweep` runs `corbleed sweep design/mixer.tcl`, which sizes and checks the design at bleed ratios of 0 to 60 % in steps of 10 %, with reuse on and off, and writes reports/bleed-sweep.md. It stays out of CI.

## Layout

The layout is drawn by the Magic Tcl scripts in layout/mixer/, one for each device group and one for the top, with the drawing procedures that every block shares in layout/ (draw.tcl, resistors.tcl and capacitors.tcl), from the kit's device generators and with the sizes that `corbleed size` writes. The layout is drawn for the block with bleeding and reuse on, and refuses sizes without them. The two halves are mirrored about the block's vertical axis. From the bottom up, the block holds the IF ports and the match pair on the axis beside the bias mirrors and the bypass capacitors, the interdigitated input pair with the coupling capacitors on either side, the interdigitated bleed pair in its n-well, the common-centroid switching quad, and the loads and LO bias resistors with the RF and LO ports at the top edge. Both pairs have dummy devices at both ends of every row, and one p-tap guard ring on VSS encloses the core. A post-step (layout/finish_gds.tcl) adds the EXTBlock layer over every rppd body, which Magic does not write, and fixes the GDS dates so that the file is the same on every build.

The specification, with its corners and limits, is signoff/mixer.limits.toml. The design review table is doc/design_review.rst, and the datasheet, with every figure before and after extraction, is doc/datasheet.md. The figures of the first whole sign-off run are in reports/first-signoff.md, and those of the device tables in reports/device-tables.md. reports/bleed-sweep.md holds the bleed sweep, reports/crossings.md the corner crossing study, reports/ci-time.md the time of each bench in a CI run on two cores, and reports/kit-rules.md the kit rules that the project measures itself.

## Using it

You need Tcl 8.6 with tcllib, ngspice, Magic, netgen, KLayout, xschem, OpenVAF, gnuplot, the IHP SG13G2 PDK under PDK_ROOT, and `signoff`.

`make test` is the test command, and CI runs it from a clean tree. It builds the tables, the netlists, the layout, the LEF and the model, then runs its stages side by side, as many at once as `nproc` gives cores (set JOBS to change that). The stages are the sign-off run of each block, one for each unit test file, check-tables, check-sizing of each block, noise-check, the kit rules, the model check and the charts. Each keeps its log in build/stages/NAME.log. The run ends with one line for each stage in a fixed order, with its verdict, its CPU and wall time and the last line of its log, then the open items of signoff/pending. A stage that fails, crashes or leaves no verdict fails `make test`. reports/ci-time.md gives the time of each stage against its budget.

    make               # size the mixer, write its netlist, draw the layout and build the device tables
    make test          # build, then run every stage side by side: the unit tests, the table, sizing and noise checks, the kit rules, sign-off, the model check and the charts
    make check-tables  # compare the device tables with separate ngspice runs
    make check-sizing  # compare the sizing's prediction with ngspice at tt
    make noise-check   # compare the trnoise sources with .noise, the LO held at DC
    make rules         # measure the kit rules LU.b and the spacing beside wide lines on the block
    make model         # compile the Verilog-A model views/mixer.va with OpenVAF
    make model-check   # compare the model with the last whole sign-off run at tt
    make model-fit     # fit the model's parameters to the last whole sign-off run
    make lef           # write the LEF abstracts of the mixer, the LO buffer, the PA driver and the hv mixer with Magic to build/lef/, committed as views/mixer.lef, views/lobuf.lef, views/padriver.lef and views/mixer_hv.lef
    make datasheet     # run the benches on the schematic and write doc/datasheet.md, doc/datasheet-lobuf.md, doc/datasheet-padriver.md and doc/datasheet-mixer_hv.md with the last whole sign-off runs (outside CI)
    make -j6 noise-study  # run the noise study and write reports/noise-figure.md
    make sweep         # run the bleed sweep and write reports/bleed-sweep.md
    make lobuf-schematic  # run the LO buffer's benches on the schematic and write reports/lobuf-schematic.md
    make padriver-schematic  # run the PA driver's benches on the schematic and write reports/padriver-schematic.md
    make mixer_hv-schematic  # run the hv mixer's benches on the schematic and write reports/mixer_hv-schematic.md
    make mixer_hv-cascode-study  # run the hv mixer with its cascodes shorted, for the report's comparison
    make mixer_hv-cascode-extracted  # the same on the extracted netlist of the last whole sign-off run
    make crossings     # run the corner crossing studies of the mixer, the LO buffer and the PA driver and write reports/crossings.md
    make charts        # draw the gm/ID charts of the device tables

`make test` fails on any unit test that fails, except a listed miss of tests/misses.txt, which it prints with its reason.

The netlist is committed as netlist/mixer.spice, and sign-off holds it equal to build/netlist/mixer.spice. A design file with a missing or unknown input, a value that is not a number in its range, a gm/ID target that the tables cannot reach, or a kit that is not installed is refused with a message that names it, and the old netlist is left as it was.

    corbleed/corbleed size DESIGN [-t FOLDER] [-o FILE]
    corbleed/corbleed check-sizing DESIGN [-t FOLDER] [-b BENCH] [-o FILE]
    corbleed/corbleed sweep DESIGN [-t FOLDER] [-b BENCH] [-o FILE]
    corbleed/corbleed crossings [-c CONFIG] [-v VALUES] [-b CONFIG] [-w VALUES] [-d CONFIG] [-e VALUES] [-o FILE]
    corbleed/corbleed schematic-report -c CONFIG [-v VALUES] [-t TITLE] [-r COMMIT] [-o FILE]
    corbleed/corbleed noise [-n NETLIST] [-e HEADER] [-o FOLDER] [-s SAMPLES]
    corbleed/corbleed noise-check [-n NETLIST] [-o FOLDER] [-s SAMPLES]
    corbleed/corbleed noise-report [-f FOLDER] [-c LOG] [-r COMMIT] [-o FILE]
    corbleed/corbleed symmetry [-n NETLIST] [-c CELL]
    corbleed/corbleed model-fit [-v VALUES] [-n NETLIST] [-m MODEL] [-r RUN]
    corbleed/corbleed model-compile [-m MODEL] [-o OSDI]
    corbleed/corbleed model-check [-m OSDI] [-v VALUES] [-n NETLIST] [-b FOLDER] [-o FOLDER]
    corbleed/corbleed datasheet [-c CELL] [-s FOLDER] [-w FOLDER] [-r COMMIT] [-o FILE]
    corbleed/corbleed tables [-o FOLDER]
    corbleed/corbleed check-tables [-t FOLDER] [-p FILE] [-m FILE] [-d TABLES]
    corbleed/corbleed charts [-t FOLDER] [-o FOLDER]

## Device tables

`corbleed tables` characterises sg13_lv_nmos and sg13_lv_pmos for the 1.2 V blocks, and sg13_hv_nmos and sg13_hv_pmos for the cascoded mixer that runs from the coin cell. For each device and corner it starts one batch ngspice run with one thread, in a run folder of its own under build/tables/run, as many side by side as `nproc` gives cores, with the kit's models loaded as `signoff` loads them. The device has two fingers, and its source and bulk are grounded. Every length and finger width of the device's grid below is swept, at each VDS of its grid.

| Quantity | sg13_lv_nmos, sg13_lv_pmos | sg13_hv_nmos, sg13_hv_pmos |
|---|---|---|
| Corner | tt, ss and ff at 27 C, tt_cold (tt at -40 C), tt_hot (tt at 85 C) | the same |
| Length | 0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.5 and 2.0 um | 0.45 (NMOS) or 0.4 (PMOS), 0.6, 1.0, 1.5 and 2.0 um |
| Finger width | 0.25, 0.5, 1, 2, 3, 5 and 10 um | 0.5, 1, 2, 5 and 10 um |
| VGS | 0 to 1.2 V in 5 mV steps | 0 to 3.3 V in 10 mV steps |
| VDS | 0.1 to 1.2 V in 0.1 V steps | 0.1 to 3.3 V in 0.2 V steps |
| Mismatch sample bias, VGS and VDS | 0.6 V | 1.5 V |

The hv grids start at the kit's least length of each device and reach the coin cell's 3.3 V on coarser steps. Note that the lookup interpolates linearly between VDS values 0.2 V apart, so a VDS near 0.1 V on an hv device is looked up where the curves bend most.

The finger width is a dimension of its own because the kit's model gives an NMOS current per width that rises with the finger width, by more than a factor of two from 1 um to 10 um fingers in weak inversion at -40 C. reports/device-tables.md gives the figures.

Each table, build/tables/DEVICE.CORNER.tbl, has a comment line, a header line that names each column with its unit, one row per sweep point and a last line that gives the number of rows. The small-signal values come from the PSP instance's own operating-point quantities. The gds/W of the hv devices is their terminal conductance, as described below. The capacitances are totals, so Cgg/W includes both overlaps, Cgd/W the drain overlap and Cdd/W the drain overlap and junction. Cdg/W is the drain's transcapacitance to the gate with the drain overlap, so that a gate voltage v at frequency f gives a drain current (gm - j 2 pi f Cdg) v. PMOS voltages and currents are given as magnitudes.

| Column | Unit | Meaning |
|---|---|---|
| Wf | um | finger width |
| L | um | gate length |
| VDS, VGS | V | bias |
| ID/W | uA/um | drain current per width |
| gm/ID | 1/V | transconductance efficiency |
| fT | GHz | gm / (2 pi Cgg) |
| gds/W | uS/um | output conductance per width |
| Cgg/W, Cgd/W, Cdd/W | fF/um | gate, gate-drain and drain capacitance per width |
| Cdg/W | fF/um | drain-gate transcapacitance per width |
| VTH | V | threshold voltage |

The lookup in Tcl (`tables::lookup FOLDER DEVICE CORNER Wf L VDS gm/ID`) finds the gate voltage where gm/ID equals the target on the strong-inversion side of each curve's peak, and interpolates linearly in finger width, length and VDS within one table. A request outside the table is an error, never an extrapolation. A table that is missing, garbled or cut short, or that holds a word or an infinite value, is refused with a message that names the file and line.

build/tables/mismatch.tbl gives each device's threshold mismatch coefficient from 40 pairs at each of two gate areas (1 um by 1 um and 5 um by 2 um), drawn with the kit's mismatch models at tt with seed 1, beside the kit's own parameter from the mismatch library of the device's family.

`corbleed check-tables` reads every table, checks each row against itself and compares every table with separate ngspice runs. It prints each point's table value, simulated value and error, and the worst error of each figure. It exits 1 on any miss that is not listed, and on a table that is missing or unreadable.

| Comparison | Points | Tolerance |
|---|---|---|
| fT against gm/ID times ID/W over 2 pi Cgg/W from the same row | every row of every table | 1 % |
| gm/ID, from a separate `.op` at the interpolated VGS on a device of its own width and finger count | the probe points in tests/cases/table_probes.tcl, at least one per table and five per hv device | 3 % |
| ID/W, likewise | the same | 5 % |
| fT, where the AC current gain of the device falls to one | one grid point per table | 15 % |
| Cgg/W, Cgd/W, Cdd/W and Cdg/W, from the admittances of an AC run at 100 MHz | the same | 3 % |
| gds/W, from the real part of the drain admittance at 1 MHz | the same | 3 % |
| VTH, from a separate `.op` | the same | 3 % |
| Threshold mismatch coefficient, pooled over both areas | each device | 30 % of the kit's |

The row check costs no simulation and catches a scaled fT, gm/ID, ID/W or Cgg/W anywhere on the grid. The clean tables meet it within 0.002 %, the rounding of their six digits. Cgd/W, Cdd/W, Cdg/W, gds/W and VTH are compared only at the one cross-check point of each table, so a column scaled as a whole fails there, but a fault confined to part of the grid can pass. `-d sg13_lv_pmos.tt_hot` limits the check to the named tables (comma-separated) and leaves out the mismatch summary, which it says in its output.

Note that the current gain falls to one about 8 % above gm / (2 pi Cgg), because the drain current also carries the drain-gate transcapacitance. The fT tolerance allows for this, and still catches a factor of two.

The conductance is read at 1 MHz because at 100 MHz the real part of the drain admittance also holds the drain's capacitance to the bulk in series with PSP's bulk resistances, which grows with the square of frequency. On sg13_hv_pmos at ff (10 um fingers, 2 um long, VDS 2.1 V, VGS 0.9 V), where the conductance is only 0.041 uS, the real part read 10.5 % above the table's gds/W at 100 MHz and 1.94 times it at 300 MHz, while at 1 MHz it equals PSP's gds. At 1 MHz every cross-check point meets the table within 0.12 %.

The hv devices differ from the lv ones in four ways that the check shows.

- Their threshold bends so much with length that a probe between two lengths of the grid missed ID/W by up to 15 % (0.5 um, between 0.45 and 0.6 um). The lookup therefore refuses an hv length that is not on the grid, and every hv probe sits on one.
- PSP leaves the gate-bulk overlap out of cgg, and only sg13_hv_nmos has one worth counting. Its tables add the overlap of every finger to Cgg/W and fT, because without it Cgg/W read up to 13 % below the AC run.
- Impact ionisation drives a current from drain to bulk, which flows through PSP's bulk resistances and lifts the internal bulk. The drain current rises with it through gmb, and PSP's gds leaves this out. On sg13_hv_nmos at 3.3 V and -40 C (2 um by 0.6 um, VGS 1.3 V), gds read 9.49 uS against 10.55 uS in the AC run and in the drain current's difference over 10 mV of VDS. The hv tables therefore give the terminal conductance, described below.
- PSP's operating-point cdd and cdg split the channel charge between the drain and the other terminals otherwise than the charges that the model applies to its terminals. At the three cross-check points that miss, Cgg/W matches the AC run within 0.05 %, so the gate's total charge is right, while Cdd/W and Cdg/W miss by 4 to 7 %. A transient with a 5 mV sine at 100 MHz on the gate gave a Cdg of 7.554 fF against 7.549 fF in the AC run (sg13_hv_nmos at tt, 10 um by 0.45 um, VDS 1.5 V, VGS 0.9 V), where the operating point with the drain overlap gives 7.086 fF. The AC run gives the same Cdg at 1 MHz, 100 MHz and 1 GHz within 0.01 %, so no gate or bulk resistance causes the offset. The lv devices show the same offset within their tolerance (sg13_lv_nmos Cdg/W up to -1.7 %, sg13_lv_pmos within 0.2 %). No term was found that the operating-point quantities could add to correct it, so Cdd/W and Cdg/W keep their formulas.

The terminal conductance is found in the same sweep. A twin of the device sits 10 mV lower in VDS, and the rise of PSP's internal bulk voltage (vsb) over that step, times gmb, is added to gds. Where no current flows to the bulk, the column equals gds. Where the bulk current is large the column rises above gds by up to 16 % (sg13_hv_nmos at tt_cold, 10 um fingers, 0.6 um long, VDS 3.3 V), and by at most 1.6 % on sg13_hv_pmos. At the cross-check point of sg13_hv_nmos at tt_cold the column lies within 0.2 % of the drain current's central difference over 10 mV, where PSP's gds misses by 10 %. The twin adds 11 to 17 s of CPU time to building all tables (159 and 165 s in two runs against 148 s, on two cores). The lv tables and the mismatch summary are the same as before, byte for byte, and the other columns of the hv tables are the same to their sixth digit.

tests/cases/table_misses.txt lists the points that still miss, each with its figure, its error and its reason. A listed miss is printed with its reason and does not fail the check, as long as its error stays within half a percentage point of the listed one. The check fails on a listed miss whose error moves further, on a listed point that passes (the list is then stale), on a listed error within the figure's tolerance, and on a missing or garbled list. `make check-tables` on 239cbd8 gave these listed misses and passed. Each is counted a miss of the table, because the AC run gives what a circuit sees, and the transient at hvncross agreed with it.

| Point | Device, corner | Figure | Error |
|---|---|---|---|
| hvncross | sg13_hv_nmos, tt | Cdd/W | -4.96 % |
| hvncross | sg13_hv_nmos, tt | Cdg/W | -6.14 % |
| hvncoldx | sg13_hv_nmos, tt_cold | Cdd/W | -4.06 % |
| hvncoldx | sg13_hv_nmos, tt_cold | Cdg/W | +6.72 % |
| hvpcoldx | sg13_hv_pmos, tt_cold | Cdg/W | +5.63 % |

`make charts` draws build/charts/DEVICE.CORNER.png with gnuplot, for every table. Each chart plots ID/W and fT against gm/ID for every length, at a finger width of 5 um and VDS of 0.6 V (lv) or 1.5 V (hv).

## Sign-off

The block is judged by `signoff`, a sign-off tool that this project needs and does not contain. `make test` runs `signoff run signoff/mixer.toml`, which runs the kit's KLayout DRC, LVS by Magic and netgen, RC extraction, the testbenches in benches/mixer/ on the extracted netlist at every corner and over 40 mismatch samples, and compares the committed views with the ones just built. Its reports are in build/signoff/mixer/.

Only a last line of SIGNOFF PASS means that the block is signed off. SIGNOFF OPEN means that every check that failed is listed in signoff/pending with its reason, and `make test` prints that list on every run. SIGNOFF FAIL and SIGNOFF ERROR make `make test` fail.

| Testbench | Figure | Method |
|---|---|---|
| benches/mixer/dc.sp | `idd_ua` | operating point, current from the supply and the 10 uA reference |
| benches/mixer/s11.sp | `s11_db` | AC at 350 MHz against 200 ohm differential, through the coupling capacitors |
| benches/mixer/loft.sp | `lo_mvpk` | LO only, two whole LO periods after settling, read at the exact 2.1 GHz bin |
| benches/mixer/gain.sp | `cg_db`, `lo2_mvpk`, `image_dbc` | IF at -30 dBm with the LO, two whole IF periods after settling, read at the exact 350 MHz, 2.45 GHz, 4.2 GHz and 1.75 GHz bins |
| benches/mixer/p1db.sp | `op1db_mvpk`, `ip1db_dbm` | IF stepped from -30 to 0 dBm in ten levels at whole IF periods in one transient, each level read as in the gain bench over two IF periods after one of settling, and the 1 dB point interpolated in dB between the two levels around it |
| benches/mixer/ip3.sp | `oip3_mvpk` | two IF tones at 315 and 385 MHz with the LO, at -35 and then -25 dBm each, a record of one 35 MHz period after a settle of six, read at the exact 2.415 and 2.485 GHz tone bins and the 2.345 and 2.555 GHz product bins |
| layout/guard_ring.py | `guard_ring` | the geometry of build/layout/mixer.gds, read by KLayout, 1 for a guard ring that meets every condition below and 0 otherwise; the method is in doc/layout-checks.rst |
| `corbleed noise` | `nf_ssb_db` | trnoise sources sized by `.noise` at 16 frozen LO phases, four records of 16384 samples at 1/128 of the IF period run side by side with the LO running and the IF source at rest, averaged, output density from 2.15 to 2.75 GHz over 4kTR times the squared gain from the source's EMF; method in doc/noise-figure.rst |
| `corbleed symmetry` | `lo_cap_mismatch_pct`, `rf_cap_mismatch_pct`, `lo_rf_coupling_mismatch_ff` | the extracted capacitors summed for LOP, LON, RFP and RFN to ground and to every other net, the difference of each pair over its mean, and the difference of the straight and crossed LO-to-RF couplings; the limits and their derivation are in doc/layout-checks.rst |

`make test` also runs `signoff run signoff/lobuf.toml` for the LO buffer, with the extracted mixer as its load. Its benches are in benches/lobuf/ and described in doc/lobuf.rst. The same guard ring script reads build/layout/lobuf.gds, and `corbleed symmetry -c lobuf` prints `out_cap_difference_ff`, the difference of the extracted capacitance of LOP and LON, which the row output_cap_symmetry holds to 1.6 fF.

A p1db sweep whose gain never falls by 1 dB below its value at -30 dBm prints no `op1db_mvpk`, only the reason in its log, so the row output_p1db fails rather than reading the last level.

The intercept is that of the lower level, averaged over the products below and above the tones. `oip3_mvpk` is printed only where both products rise at 2.7 to 3.3 dB per dB of input and the intercepts at the two levels agree within 1 dB. Otherwise the bench says why and prints no intercept. The tones start at a null of their beat, so they leave almost no offset on the 100 pF coupling capacitors, and the settle of 171 ns lets the bleed bias recover from the start of the LO.

The transient testbenches must read a settled record. Each of them is run on the schematic at tt, and again with its read window one IF period later, and each figure must move by less than 0.05 dB, or 2 % for a figure in mV. tests/settled.test does this for gain and loft, with one mismatch sample so that the LO and 2LO lines stand clear of the numerical floor, and tests/benches.test for p1db and ip3.

LVS cannot see the substrate guard ring, because the substrate is VSS with or without it, so the guard_ring row reads the layout. The ring must be one closed loop of substrate tap (Activ under pSD, outside the n-well) that encloses every transistor gate, rppd body and cmim plate. It must have a contact within 1 um of every point and metal1 over its whole area, and the VSS label must sit on that metal1. The check prints the ring it found or the condition that failed, with coordinates, before its figure. A layout that is missing, is not GDS or has no top cell makes it exit 1. The number of devices inside the ring must also equal the number of kit devices in the extracted netlist that `signoff` hands the bench, which holds the layout that was read to the circuit that was signed off.

`make crossings` runs dc, gain and s11 on the extracted block at the corners that the specification's ranges allow beyond its 13 corners, with `signoff sim signoff/crossings.toml`. These are slow and cold (ss, -40 C, 1.08 V and 1.32 V), fast and hot at the low supply (ff, 85 C, 1.08 V), and rppd and MIM each at their bcs and wcs corners against ss at 1.08 V and ff at 1.32 V at both temperatures. It also runs the LO buffer's drive and chain benches with `signoff sim signoff/lobuf_crossings.toml`, and every bench of the PA driver with `signoff sim signoff/padriver_crossings.toml`, each on its extracted layout at the six corners that its 17 corners leave out: ss at -40 C at either supply and ff at 85 C and 1.08 V, with rppd and MIM both at bcs or both at wcs. `corbleed crossings` then writes reports/crossings.md, with every figure and its margin and a part for each block. The study stays out of CI.

Sign-off also plants each fault of tests/faults/ in a copy of the project and requires it to be caught.

| Fault | Planted in | Caught by |
|---|---|---|
| opened_switch_gate | layout/mixer/quad.tcl | LVS |
| swapped_quad_drain | layout/mixer/quad.tcl | LVS |
| swapped_gm_gds | the table writer, which swaps the gm/ID and gds/W columns | `corbleed check-tables`, on gm/ID |
| missing_table | the table build, which removes the table of sg13_lv_pmos at ss | `corbleed check-tables`, on the missing table |
| tripled_bleed_width | the netlist writer, which triples the bleed PMOS width after the prediction | `corbleed check-sizing`, on the bleed current |
| deleted_guard_ring | layout/mixer/mixer.tcl, which draws the guard ring's metal1 without its pSD diffusion and contacts | the guard_ring row |
| opened_tail_gate | layout/lobuf/stage.tcl, which leaves the gate lane of the first stage's tail mirror off its VTG trunks | LVS of the LO buffer |
| missing_output_cap | layout/lobuf/lobuf.tcl, which leaves the output coupling capacitor XCOP out | the LO buffer's lo_amplitude_imbalance row |

The supply current cannot catch the tripled bleed width, because the input mirrors fix the total and the extra PMOS current only starves the switches.

## Repository

| Folder | What it holds |
|---|---|
| corbleed/ | the Tcl tool |
| design/ | the design inputs |
| netlist/ | the committed netlist, generated from the design inputs |
| layout/ | the drawing procedures that every block shares, the GDS post-step, the LEF script and the layout checks, with each block's own Magic Tcl scripts in layout/NAME/ |
| benches/ | the ngspice testbenches, each block's in benches/NAME/ |
| signoff/ | the sign-off configuration, the copy of the specification and the list of open items |
| tests/ | the unit tests, with their cases in tests/cases/, the files they take from sign-off runs in tests/fixtures/, their planted faults in tests/faults/ and the test cases that fail and stay in, each with its reason, in tests/misses.txt |
| doc/ | the datasheet, the design review table, the noise figure's method, the layout checks and the views |
| views/ | the xschem symbols of the mixer, the LO buffer, the PA driver and the hv mixer and their check, the LEF abstracts and the Verilog-A model, described in doc/views.rst and doc/lef.rst |
| reports/ | reports of sign-off runs, of the device tables, of the bleed sweep and of the noise study |
