# Device tables

The device tables of sg13_lv_nmos and sg13_lv_pmos were built and checked on commit db3e69d by `bash .ci/run` on a clean clone with an empty HOME, on a machine of 8 cores. That run built the netlist, the layout and all tables, ran 67 unit tests (all passed), ran `corbleed check-tables` (PASS), then ran the whole sign-off and drew the charts. Every figure below is from that run unless it names another.

    git clone main ci && cd ci && HOME=$(mktemp -d) bash .ci/run

## Tables

Each of the 10 tables (2 devices at 5 corners) holds 130140 rows: 5 finger widths, 9 lengths, 12 values of VDS and 241 of VGS. A table is about 11 MB, and the sweep outputs are deleted once their table is written.

| Part | Time |
|---|---|
| All tables and the mismatch summary, in `.ci/run` | 60.9 s |
| All tables and the mismatch summary, pinned to one core with `taskset -c 7`, on the same clone after the run | 63.5 s wall, 60.0 s user and 3.5 s system CPU |
| One device at one corner | 5.0 to 7.3 s, of which ngspice takes about 4 s |
| `corbleed check-tables` | about 19 s, mostly reading the 10 tables |

The budget for all tables on one core is 3 minutes.

## Probe points

Each probe is looked up at its gm/ID in the table of its corner, then simulated by a separate ngspice `.op` at the interpolated VGS, on a device of its own finger width and finger count. The limits are 3 % for gm/ID and 5 % for ID/W.

| Probe | Device | Corner | Wf (um) | Fingers | L (um) | VDS (V) | gm/ID target | VGS (V) | gm/ID error | ID/W error |
|---|---|---|---|---|---|---|---|---|---|---|
| input | sg13_lv_nmos | tt | 5 | 3 | 1.5 | 0.3 | 15 | 0.3128 | +0.01 % | +0.05 % |
| switch | sg13_lv_nmos | ss | 4 | 2 | 0.13 | 0.45 | 10 | 0.6606 | +0.15 % | -0.73 % |
| cold | sg13_lv_nmos | tt_cold | 3 | 1 | 0.35 | 0.65 | 20 | 0.3872 | +0.06 % | -0.03 % |
| hot | sg13_lv_nmos | tt_hot | 3.3 | 2 | 0.6 | 0.25 | 12 | 0.3409 | +0.40 % | +0.33 % |
| bleed | sg13_lv_pmos | tt | 3.3 | 2 | 1.0 | 0.9 | 12 | 0.4821 | -0.00 % | +0.20 % |
| fast | sg13_lv_pmos | ff | 3 | 4 | 0.25 | 0.55 | 16 | 0.4014 | +0.00 % | +0.01 % |
| slow | sg13_lv_pmos | ss | 5 | 4 | 2.0 | 0.3 | 8 | 0.6215 | +0.01 % | +0.01 % |
| pcold | sg13_lv_pmos | tt_cold | 2 | 1 | 0.7 | 1.05 | 18 | 0.4638 | +0.02 % | +0.04 % |

The worst gm/ID error is +0.40 % (hot) and the worst ID/W error is -0.73 % (switch, whose 4 um fingers lie between the swept 3 and 5 um).

### Finger width

A first build of the tables, uncommitted and run before db3e69d, swept one finger width of 5 um only. The same eight probes then missed at four points, all with finger widths other than 5 um. ID/W was off by +21.13 % at cold (3 um, one finger), +10.60 % at hot, +5.68 % at switch and -5.65 % at pcold, and gm/ID by -5.21 % at cold. The same probes on 5 um fingers agreed within 0.51 %, so the misses came from the finger width and not from the interpolation. The finger width was then made a dimension of the tables, and the eight probes were kept as they were.

The tables of the run show how large the effect is. At the same VGS, NMOS ID/W rises with the finger width, and PMOS ID/W falls slightly.

| Table and point | Wf 1 um | 2 um | 3 um | 5 um | 10 um |
|---|---|---|---|---|---|
| sg13_lv_nmos.tt_cold, L 0.35 um, VDS 0.6 V, VGS 0.38 V, ID/W in uA/um | 1.84 | 2.14 | 2.43 | 2.94 | 4.00 |
| sg13_lv_nmos.tt, L 0.13 um, VDS 0.6 V, VGS 0.6 V, ID/W in uA/um | 18.4 | 21.1 | 23.0 | 25.7 | 30.4 |
| sg13_lv_pmos.tt, L 1.0 um, VDS 0.9 V, VGS 0.5 V, ID/W in uA/um | 1.213 | 1.142 | 1.109 | 1.078 | 1.050 |

## Cross-checks

One grid point per device at tt (Wf 5 um, two fingers, L 0.5 um, VDS 0.6 V, VGS 0.6 V) is simulated again in one deck. fT is where the magnitude of the AC current gain falls to one, with the gate fed by an AC current and biased through a 1 GH inductor. Cgg, Cgd, Cdd and gds come from the admittances at 100 MHz with the gate, then the drain, driven by an AC voltage. VTH comes from the operating point.

| Figure | NMOS table | NMOS simulated | Error | PMOS table | PMOS simulated | Error | Limit |
|---|---|---|---|---|---|---|---|
| fT (GHz) | 7.238 | 7.901 | -8.39 % | 1.286 | 1.386 | -7.23 % | 15 % |
| Cgg/W (fF/um) | 4.488 | 4.488 | -0.00 % | 4.483 | 4.485 | -0.05 % | 3 % |
| Cgd/W (fF/um) | 0.5311 | 0.5311 | +0.00 % | 0.4427 | 0.4427 | +0.00 % | 3 % |
| Cdd/W (fF/um) | 0.7089 | 0.7118 | -0.40 % | 0.6018 | 0.6019 | -0.00 % | 3 % |
| gds/W (uS/um) | 8.559 | 8.559 | -0.00 % | 0.5288 | 0.5288 | -0.00 % | 3 % |
| VTH (V) | 0.2716 | 0.2716 | +0.00 % | 0.3646 | 0.3646 | -0.00 % | 3 % |

The table's fT is gm / (2 pi Cgg), and the AC current gain falls to one 7 to 8 % higher. The drain current also carries the drain-gate transcapacitance Cdg, so |h21| = 1 where (2 pi f)^2 (Cgg^2 - Cdg^2) = gm^2. In an earlier study run at L 0.13 um, whose deck was not committed, the crossing lay 12 % above gm / (2 pi Cgg), and a hand calculation with that formula, taking Cdg as the instance's cdg plus the drain overlap, gave 31.27 GHz against 31.29 GHz from the AC run. PSP reports the overlap capacitances apart from cgg, cgd and cdd, so the totals in the table add them, and the admittances confirm the totals.

## Mismatch

build/tables/mismatch.tbl holds the threshold mismatch from 40 pairs at each of two gate areas, at tt with the kit's mismatch models and seed 1. AVT is given per device, as sigma(dVTH) sqrt(W L) / sqrt(2).

| Device | Gate | sigma(dVTH) | AVT | Kit's AVT |
|---|---|---|---|---|
| sg13_lv_nmos | 1 um by 1 um | 6.351 mV | 4.491 mV um | 3.9 mV um |
| sg13_lv_nmos | 5 um by 2 um | 1.734 mV | 3.878 mV um | 3.9 mV um |
| sg13_lv_pmos | 1 um by 1 um | 3.584 mV | 2.534 mV um | 2.2 mV um |
| sg13_lv_pmos | 5 um by 2 um | 0.976 mV | 2.183 mV um | 2.2 mV um |

Pooled over both areas, the coefficient is 4.20 mV um for the NMOS (+7.6 % on the kit's) and 2.37 mV um for the PMOS (+7.5 %). A sample of 40 pairs estimates sigma to about 11 %, so check-tables allows 30 %, which still catches a coefficient given per pair instead of per device (41 % high).

## Planted faults

Both faults of the tables were caught in the sign-off run, which took 98.8 s for its four faults.

| Fault | Result |
|---|---|
| swapped_gm_gds | check-tables exited with 1 and printed 'MISS gm/ID'. Every probe's gm/ID target lay outside the swapped column, and gds/W missed at both cross-checks |
| missing_table | check-tables exited with 1 and printed 'is missing' for sg13_lv_pmos.ss.tbl, and the probe at that table missed |

## Sign-off in the same run

The last line was `SIGNOFF OPEN mixer (not signed off): 5 passed; open: spec; not applicable: lock, lef, goals`. The lock was not applicable because the clone lay outside the folder that holds the locked specification. DRC, LVS, extraction (653 fF of wiring), the rebuilt netlist and all four faults passed. The spec check was open only on conversion_gain and output_p1db, whose benches are not built.

| Row | Worst |
|---|---|
| supply_current | 606.4 uA |
| if_s11 | -12.70 dB |
| core_area | 17424 um2 |
| lo_feedthrough | 3.71 mV at tt |
| lo_feedthrough_corners | 4.65 mV |
| if_pin_bias (stretch) | 348.5 mV at tt |

The whole `.ci/run` took 7 min 3 s wall and 32 min of user CPU, of which the spec benches took 216 s wall.
