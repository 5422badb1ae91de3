# Design review table

Each finding of the design review of the architecture, and each case of the second review of the plan, is listed here with the test or run that shows it, or with the part of the work where it is still open. The figures come from the whole sign-off run in reports/first-signoff.md (commit 7532456).

## Findings of the first review

| Finding | Fix | Shown by | State |
|---|---|---|---|
| R1. LO feedthrough misses at the starting point | Input NMOS of 225 um2 of gate each, bleed PMOS of 59.4 um2 each | The 40-sample lo_feedthrough row on the extracted netlist, 3.71 mV worst at tt against 6 mV | Shown. The printed one-sigma and three-sigma prediction of `corbleed size` is open until the sizing step |
| R2. Sign-off cannot finish inside CI | The loft record is 5 LO periods at a fixed step of 1/64 of the period. The noise and OIP3 rows are narrowed to tt by the specification | The timed whole run, 765 s wall and about 25 minutes of CPU on two cores, with 560 loft runs of about 2.8 s | Shown for the benches built so far. The gain, p1db, noise and ip3 benches are not built |
| R3. The guard ring check cannot see the ring | A ring check on the layout geometry | | Open, with the symmetry check and the deleted guard ring fault (pending rows corbleed:symmetry and corbleed:fault:deleted_guard_ring) |
| R4. The tripled bleed width cannot fail the supply current | A command fault on `corbleed check-sizing` | | Open until the sizing step (pending row corbleed:fault:tripled_bleed_width) |
| R5. The tables cannot carry a 1 dB gain prediction | Cgg, Cgd and Cdd per width in the tables, lengths to 2 um | | Open until the device tables and the sizing step |
| R6. The bleed sweep end points break the tool | The PMOS branch left out at 0 %, failed ngspice logs treated as failures | | Open until the device tables and the sizing step |
| R7. Magic's GDS lacks EXTBlock on rppd | layout/finish_gds.tcl adds EXTBlock over every rppd body, and every resistor is drawn with bar 0 | DRC and LVS passing on the whole block in the run, with every rppd recognised by the kit's decks | Shown |

## Cases of the second review

| Case | Shortest run | Result | State |
|---|---|---|---|
| 1. LO feedthrough is sampled at tt only, but its limit binds at all 13 corners | 40 samples at each of the 13 corners on the schematic, then on the extracted netlist | The case held. On the extracted netlist the worst of 40 is 3.71 mV at tt and 4.65 mV at ff_cold_high, and the sample sigma rises from 1.55 mV to 1.97 mV in the cold | Fixed. The project's row lo_feedthrough_corners draws the 40 samples at every corner on every sign-off run, and the input pair was chosen on the schematic from 40 samples at tt and at three cold corners, then narrowed to 5 um fingers for the IF match |
| 2. A DC-coupled IF source overrides the mixer's bias | Operating point at tt on the schematic of the first hand netlist (6 um input fingers), with a 200 ohm grounded centre-tap source connected straight to the pins | The case held. VBN fell to 1 mV, M1 carried 43 nA, and the block drew only the 10 uA reference | Fixed. The port table says that IFP and IFN are biased inside and must be AC coupled with at least 100 pF per pin, every IF bench has those capacitors, and the project's stretch row if_pin_bias prints the pins' DC level with the source attached |

The cold-corner sigma of case 1 puts three sigma at about 5.9 mV against the 6 mV limit, so the margin of the LO feedthrough rests on the 40 fixed samples rather than on the distribution. Larger input devices would cost IF match, whose worst corner is at -12.7 dB.
