# CI time

These figures come from one run of `bash .ci/run` on a clean clone of commit a76ab50, with an empty HOME, held to two cores of this machine with `taskset -c 0,1`. The run ended with SIGNOFF PASS, with 151 of 151 unit tests passing, after 24 min 30 s of wall time and 44 min 11 s of user CPU time.

| Stage | Wall time on two cores |
|---|---|
| Device tables, ten ngspice runs | 66 s |
| Unit tests | 72 s |
| Whole sign-off benches (spec) | 1160 s |
| Planted faults | 121 s |
| DRC, LVS and extraction | 18 s |

The CPU time of each bench was measured after the run. Three of its run folders per bench (tt, ss_hot_low and ff_cold_high, or three mismatch samples for loft) were run again on the extracted netlist, one at a time on one free core. Their mean user time was then multiplied by the number of runs that sign-off makes. The sum, 35 min, fits the 19 min of wall time that the spec stage took on two cores.

| Bench | Runs | CPU time of one run | CPU time of all runs |
|---|---|---|---|
| dc | 13 corners | 0.9 s | 12 s |
| s11 | 13 corners | 1.0 s | 12 s |
| gain | 13 corners | 12.2 s | 158 s |
| p1db | 13 corners | 22.2 s | 288 s |
| ip3 | tt | 328 s | 328 s |
| loft | 40 samples at 13 corners | 2.6 s | 1331 s |

The whole run stays under 40 min on two cores, so no record was shortened. The ip3 bench is the longest single run, at 5.5 min of one core on the extracted netlist against 12 s on the schematic. The loft bench takes 60 % of the benches' CPU time, because the project's row lo_feedthrough_corners draws its 40 samples at all 13 corners.

## With the noise bench

A second run of `bash .ci/run` on a clean clone of commit 0aace45, with an empty HOME and held to two cores with `taskset -c 0,1`, ended with SIGNOFF PASS after 35 min 43 s of wall time and 62 min 50 s of user CPU time. Its spec stage took 1619 s and its planted faults 106 s. It adds the noise bench, the static noise check and the noise unit tests to the run above. The other cores of the machine were busy with other runs at the time, so the wall time is an upper bound.

The noise bench makes one run at tt. Its three ngspice runs, run again from the run folder of the CI run of commit 2d81cba on one free core, took this much user time:

| Run | CPU time |
|---|---|
| sizing, .noise and AC at 9 LO levels | 29 s |
| tone | 2 s |
| noise transient, 65536 samples | 874 s |

The noise transient is the longest single run of the sign-off, at 14.6 min of one core, so it sets the least wall time of the spec stage on any number of cores.
