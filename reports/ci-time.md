# CI time

CI must end within 60 minutes with every block on a machine that may have only two cores, which leaves about 100 CPU-minutes for the whole run. Each stage of `make test` therefore has a budget of CPU time, and `make test` prints the CPU time and the wall time of every stage in its last lines (from bash's `time` around the stage, children included).

## Stages against their budgets

The CPU time of each stage comes from the CI runs named below, each `bash .ci/run` on a clean clone with an empty HOME. The run on d93e2d6 was made stage by stage under `/usr/bin/time`, before the repair. The others print their own times. Other work ran on the same machine during every run, and its load raised the CPU time of the same stage by up to 30 % from run to run (the sign-off took 1795 s of CPU in the run on ab9f839 and 2332 s in the run on 21e5421). The budgets are those of the architecture's section on the sign-off of several blocks.

| Stage | Budget | d93e2d6, 8 cores | ab9f839, 8 cores | 894151d, 2 cores | 21e5421, 8 cores | e34197d, 2 cores |
|---|---|---|---|---|---|---|
| Build: tables, netlist, layout, LEF, model | | 49 s | not timed | 47 s | 63 s | 42 s |
| Unit tests, every file | | 252 s | 263 s | 296 s | 337 s | 254 s |
| check-tables, check-sizing, noise-check, kit rules, model check, charts | | 124 s | 133 s | 150 s | 156 s | 167 s |
| Tables, unit tests, the tool's checks and the kit rules, in all | 12 min | 7.1 min | 6.6 min and the build | 8.2 min | 9.3 min | 7.7 min |
| Mixer sign-off, faults included | 40 min | 45.4 min | 29.9 min | 37.3 min | 38.9 min | 41.4 min |
| The datasheet's schematic runs | out of CI | 3.8 min | not run | not run | not run | not run |
| Whole run, CPU | | 56.2 min | 37.5 min | 45.6 min | 48.2 min | 49.2 min |
| Whole run, wall | | 21.6 min | 13.7 min | 31.4 min | 11.8 min | 26.6 min |

The run on ab9f839 ran the four noise records one after another, because nproc under signoff counted one core (signoff sets OMP_NUM_THREADS to 1), so its wall time is that of the noise bench run whole. Later runs count the cores without OMP_NUM_THREADS.

The runs on 894151d and e34197d were held to two cores with `taskset -c 0,1`. The first took 31 min 22 s while other runs used the remaining six cores, 1.4 min over the 30 minutes that the budget asks of two cores. The second took 26 min 37 s with the rest of the machine nearly idle. On two cores the same stages took up to 38 % more CPU time than in the quiet run on eight (the sign-off 41.4 against 29.9 CPU-minutes), so the mixer's sign-off meets its budget of 40 CPU-minutes in a quiet run and exceeds it by 1.4 minutes in the run on two cores.

## Device tables with the hv devices

The stage figures above come from runs before the hv devices joined the tables. The table below gives the parts of the stage "Tables, unit tests, the tool's checks and the kit rules" that the hv tables' terminal conductance and the list of table misses change. Each was run once on 2c78f6c, before the change, and once on 239cbd8, under `/usr/bin/time` with `taskset -c 4,5` while other work used the remaining cores.

| Step | 2c78f6c, CPU | 2c78f6c, wall | 239cbd8, CPU | 239cbd8, wall |
|---|---|---|---|---|
| `corbleed tables`, every table and the mismatch summary | 148 s | 114 s | 165 s | 116 s |
| `corbleed check-tables` | 58 s (7 misses) | 58 s | 58 s (pass) | 58 s |
| tests/tables.test | 107 s (72 tests) | 107 s | 131 s (87 tests) | 131 s |

Earlier runs of the same code during the change took 159 s for the tables and 143 s for tests/tables.test, so the load of the other work moves these figures by about 10 %. The change adds 30 to 50 s of CPU time to the stage, 11 to 17 s of it for the twin instance in the hv sweeps and the rest for the new tests. `make check-sizing` took 35 s of CPU time for the three blocks during the change. Whether the whole stage stays within its 12 CPU-minutes with the hv tables is not shown by these runs, because no whole CI run has been timed since the hv tables were added.

## Benches of the mixer's sign-off

The CPU time of every ngspice run of the sign-off was logged in the run on ab9f839 (an ngspice wrapper around `/usr/bin/time` on the PATH, for that measurement only). The times before the repair are the span of each run folder's files in the run on d93e2d6, on eight busy cores.

| Bench | Runs | Before | After | What changed |
|---|---|---|---|---|
| loft | 40 samples at 13 corners | 1241 s | 585 s | KLU, 1.1 s a run against 2.4 s |
| noise | 1 at tt | 676 s | 616 s | four records of 16384 samples side by side, in place of one of 65536 |
| p1db | 13 corners | 237 s | 221 s | none (KLU already) |
| ip3 | 1 at tt | 252 s | 117 s | KLU |
| gain | 13 corners | 158 s | 83 s | KLU |
| dc, s11 | 13 corners each | 22 s | 15 s | none |

KLU gave the same figures as the default solver to seven digits or more on the extracted netlist at tt (loft, gain and ip3). Every figure of the sign-off table of the run on ab9f839 lies within 0.08 % of that of the run on d93e2d6, except the noise figure, which draws new noise in every run (14.302 dB against 14.294 dB). The settled-record tests (tests/settled.test for gain and loft, tests/benches.test for p1db and ip3) passed in each run.

The planted faults took 36 to 43 s of wall time in the later runs, against 85 s. The two table faults now rebuild only the table that they damage, because the fault copy keeps the clean build's other tables.

## The noise records

Split into four records, the noise figure keeps its record length (65536 samples, 1463 ns, 876 bins from 2.15 to 2.75 GHz) and its step. Five runs of `corbleed noise` on the extracted netlist of the run on ab9f839 gave 13.89, 14.30, 14.21, 13.99 and 14.34 dB, a spread of 0.45 dB (limit 0.5 dB) about a mean of 14.14 dB. The five runs of the single record on 2d81cba (reports/noise-figure.md) gave 14.09 to 14.39 dB. The four records of one run take the time of one quarter of the record on a machine with four free cores, so the noise bench no longer holds the spec stage on eight cores.

## LO buffer sign-off

The buffer's extracted sign-off was timed with `/usr/bin/time -v` around `signoff run signoff/lobuf.toml`. The CPU time is user and system time of the run and its children. Each run extracts the buffer and the mixer with "rc", simulates every bench on both extracted netlists and runs both faults.

| Run | What it held | CPU | Wall | Budget |
|---|---|---|---|---|
| First, on the layout of e9ea5ad, three cores | every row but output_cap_symmetry, no LEF and no faults | 63.1 min | 28.1 min | 18 min |
| Second, on 32bacb3, three cores | every row, the LEF and both faults | 58.2 min | 26.7 min | 18 min |
| Third, on bfb5feb, two cores (`taskset -c 0,1`) | every row, the LEF and both faults | 20.2 min | 11.5 min | 18 min |
| Fourth, on e6c3e10, two cores (`taskset -c 0,1`) | every row, the LEF and both faults | 25.4 min | 14.3 min | 18 min |
| Fifth, on 299c454, two cores (`taskset -c 0,1`) | every row, the LEF and both faults | 32.4 min | 18.7 min | 18 min |

The second to fifth runs had other work on the rest of the machine (load average about 6 on eight cores during the fifth). In the third run the spec stage took 539 s of wall time (1104 s in the second) and the faults 147 s (497 s), in the fourth 681 s and 174 s, and in the fifth 875 s and 248 s. The third and fourth runs simulate the same benches on layouts that differ only in the tails' finger counts, so their difference of 26 % is the machine's load. The third and fourth runs read the drive bench at 1/48 of the LO period, and the fifth at 1/64 as committed, which adds about 2 CPU-minutes by the single-run times below.

Part of the fall comes from the machine's load. The single-bench times taken after the second run (54 s for one drive run) were measured at a load average of 9 to 19, and the extracted netlists of bfb5feb are no smaller than those of 32bacb3 (757 capacitors and 2209 resistors in the buffer, against 793 and 2175). The rest comes from coarser steps. Each bench was run alone at tt on the extracted netlists of bfb5feb, one ngspice on one core, before and after the change of its step. The drive bench's 10.8 s was measured while the fifth run held the same two cores, and the others on a quieter machine.

| Bench | Runs in the sign-off | CPU of one run, before | After | What changed |
|---|---|---|---|---|
| drive | 57 (17 corners and 40 samples) | 12.5 s | 10.8 s | 18 LO periods at 1/64 of the period, against 20 |
| loft | 40 samples | 11.8 s | 6.8 s | 1/32 of the LO period, against 1/64 |
| chain | 17 corners | 17.9 s | 10.1 s | 1/256 of the IF period, against 1/512 |

Every figure moved by less than the tolerance of the settled-record tests (0.05 dB, 0.05 degrees, 2 %) against the finer or longer run. The drive bench was compared at tt, at tt_hot_low and at ss_hot_low_res_wcs_cap_bcs, where it moved by at most 0.002 dB in amplitude, 0.034 degrees in phase error and 0.005 dB in imbalance. Its phase error moves by 0.018 degrees when its read window moves from 18 to 19 periods, so its record of 18 periods is settled as tests/settled.test requires. A step of 1/48 was tried too and moved every figure by less than those tolerances, but it read 0.5491 V for the 0.55 V of the synthetic case of tests/lobuf.test (lobuf-1.4), 0.17 % low against the test's 0.1 %, so the drive bench keeps 1/64. The chain bench was compared at tt, at tt_hot_low and at ss_hot_low_res_bcs_cap_wcs, its worst corner, and its gain moved by at most 0.032 dB. The feedthrough moved by 0.35 % at tt. The drive and chain comparisons ran on the extracted netlists of bfb5feb. No row, sample or corner was dropped.

The sign-off is still over its budget, by 7.4 CPU-minutes in the fourth run and 14.4 in the fifth. By the single-run times, the drive bench's 57 runs take about 10 CPU-minutes, the feedthrough's 40 runs about 4.5 and the chain's 17 runs about 3, and the rest goes to extraction, DRC, dc, s11 and the two faults, whose imbalance fault simulates its row at every corner again. Meeting the budget needs fewer or cheaper drive runs than a step and settle change can give.

## Room for the new blocks

Before the three blocks were added, the mixer and the shared stages took 37.5 to 49 CPU-minutes of the 100, depending on the machine's load and the number of cores. The LO buffer's budget is 18 CPU-minutes, the PA driver's 10 and the hv mixer's 20, 48 in all. The section on CI with the four blocks gives what they take.

## PA driver sign-off

The driver's first extracted sign-off was timed with `/usr/bin/time -v` around `signoff run signoff/padriver.toml`, held to two cores with `taskset -c 2,3` while other runs loaded the rest of the machine. The CPU time is user and system time of the run and its children. The run extracts the driver and the mixer with "rc", simulates every bench of the driver on the extracted netlists at the 17 corners, the chain bench with the extracted mixer as its source, and plants both faults.

| Run | What it held | CPU | Wall | Budget |
|---|---|---|---|---|
| On the layout and configuration of 2fc6fb4 | every row, the LEF, the rebuilt views and both faults | 13.1 min | 6.6 min | 10 min |
| Again on 8059737, the same layout with the misses listed in signoff/pending | the same, ending SIGNOFF OPEN | 11.4 min | 5.8 min | 10 min |
| On 4ceda70, with the tail at 120 units and the wider VSS drop | every row, the LEF, the rebuilt views and both faults, every row met, ending SIGNOFF FAIL only because signoff/pending still listed the two rows that it met | 11.6 min | 5.9 min | 10 min |
| Again on 51f9dd9, the same design with those two rows dropped | the same, ending SIGNOFF PASS | 11.5 min | 6.5 min | 10 min |

In the run on 4ceda70 the spec stage took 346 s of wall time, DRC 16 s, LVS and extraction 11 s and the two faults 7 s. In the run on 2fc6fb4 the spec stage took 390 s of wall time, DRC 17 s, LVS and extraction 9 s and the two faults 8 s. Two runs on earlier drafts of the same layout, before the commit, took 10.8 CPU-minutes without the faults and 11.5 with them. The sign-off is over its budget by 1.4 to 3.1 CPU-minutes. Nothing was dropped to save time.

`make test JOBS=2`, held to two cores with `taskset -c 2,3` in the worktree (not a clean clone) while other runs loaded the rest of the machine, started on 8059737 and took 38.1 min of wall time and 76.1 CPU-minutes. Every stage passed. The mixer's sign-off took 42.0 CPU-minutes and ended SIGNOFF PASS, the LO buffer's 12.0 and the PA driver's 12.4, both ending SIGNOFF OPEN. A docs-only commit, 7786bd0, was made while it ran.

## The hv mixer's first extracted sign-off

The first `signoff run signoff/mixer_hv.toml` on the extracted hv mixer was made on commit 04d735d, held to two cores with `taskset -c 6,7` and timed with `/usr/bin/time -v`, after `make netlist layout lef` had built what it reads. The other six cores ran other work during it. It took 1076.3 s of user and 22.4 s of system time, 18.3 CPU-minutes against the hv mixer's budget of 20, in 9 min 16 s of wall time. It therefore meets its budget, and no bench was made cheaper.

| Part | Runs | Time |
|---|---|---|
| DRC, LVS and extraction | one each | 14 s, 2 s and 9 s of wall time |
| p1db | 17 corners | 484 s, 28.5 s a run |
| chain, with the LO buffer's schematic | 17 corners | 171 s, 10.1 s a run |
| gain | 17 corners | 144 s, 8.5 s a run |
| loft | 40 samples at tt | 91 s, 2.3 s a run |
| dc, s11 | 17 corners each | 35 s and 33 s |
| Four planted faults | | 46 s of wall time |

The time of a bench is the sum over its runs of the span from the run's deck to the end of its log, which for a one-thread ngspice run on a core of its own is close to its CPU time. The sums of the benches come to 958 s of the 1099 s. The p1db bench takes half, because each run steps ten IF levels of three IF periods each. When the LO buffer's layout joins the chain row, the chain bench will run on its extracted netlist as well, which is likely to lengthen its runs.

## A whole CI run with the hv mixer's layout

`bash .ci/run` ran on a clean clone of commit e98c454 with an empty HOME and CI=true, held to two cores with `taskset -c 6,7` and timed with `/usr/bin/time -v`, while other work used the remaining six cores. The branch has no layout of the LO buffer, so the buffer's sign-off ran its benches on the schematic only. Every stage passed, and the three sign-offs ended with SIGNOFF PASS for the mixer and SIGNOFF OPEN for the LO buffer and the hv mixer, whose open rows are those of signoff/pending. The run took 5455.5 s of user and 145.8 s of system time, 93.4 CPU-minutes, in 47 min 33 s of wall time, within the 60 minutes on two cores.

| Stage | Budget | e98c454, 2 cores |
|---|---|---|
| Build: tables, netlists, layouts, LEFs, model | | 220 s |
| Unit tests, every file | | 496 s |
| check-tables, check-sizing of the three blocks, noise-check, kit rules, model check, charts | | 251 s |
| Tables, unit tests, the tool's checks and the kit rules, in all | 12 min | 16.1 min |
| Mixer sign-off, faults included | 40 min | 45.1 min |
| LO buffer sign-off, on the schematic only | 18 min | 12.5 min |
| hv mixer sign-off, faults included | 20 min | 19.6 min |
| Whole run, CPU | | 93.4 min |
| Whole run, wall | 60 min | 47.5 min |

The hv mixer's sign-off took 19.6 CPU-minutes in this run against 18.3 in its run alone, within its budget in both. Two stages are over their budgets in this run. The shared stages took 16.1 CPU-minutes against 12, of which the build with the hv tables took 220 s, tests/tables.test 112 s, tests/rules.test 105 s and noise-check 117 s. The mixer's sign-off took 45.1 CPU-minutes against 40, 3.7 more than in the run on e34197d, with other work on the machine in both. The LO buffer's sign-off will grow when its layout joins it.

## CI with the four blocks

`bash .ci/run` ran on clean clones of commits fa0c97b and c4603ea with an empty HOME, each timed with `/usr/bin/time -v`. Both hold the four blocks with their layouts. The run on fa0c97b was held to six cores with `taskset -c 0,1,4,5,6,7` while a sign-off of the PA driver used the other two. The run on c4603ea had all eight cores and the machine to itself. Every stage passed in both. On c4603ea the mixer and the PA driver ended with SIGNOFF PASS, and the LO buffer and the hv mixer with SIGNOFF OPEN, whose open rows are the two of signoff/pending.

| Stage | Budget | fa0c97b, 6 cores | c4603ea, 8 cores |
|---|---|---|---|
| Build: tables, netlists, layouts, LEFs, model | | 217 s | 192 s |
| Unit tests, every file | | 565 s | 551 s |
| check-tables, check-sizing of the four blocks, noise-check, kit rules, model check, charts | | 251 s | 257 s |
| Tables, unit tests, the tool's checks and the kit rules, in all | 12 min | 17.2 min | 16.7 min |
| Mixer sign-off, faults included | 40 min | 43.7 min | 43.3 min |
| LO buffer sign-off with the mixer as load | 18 min | 33.9 min | 34.0 min |
| PA driver sign-off with the mixer as source | 10 min | 13.6 min | 14.3 min |
| hv mixer sign-off with the LO buffer in its chain row | 20 min | 25.6 min | 25.2 min |
| Whole run, CPU | about 100 min | 134.0 min | 133.5 min |
| Whole run, wall | 60 min on two cores | 24.4 min | 19.4 min |

The whole run takes about 134 CPU-minutes, so it cannot end within 60 minutes on two cores, which give at most 120. No run on two cores was made with the four blocks. The run on e98c454 above, with three blocks and the buffer on its schematic only, took 47.5 min on two cores. Every sign-off is over its budget in these runs. The hv mixer's took 18.3 CPU-minutes alone on two cores and 25.2 here, so part of each excess is the load of the other stages. The LO buffer's sign-off is nearly twice its budget even alone (32.4 CPU-minutes on 299c454), because its 57 drive runs simulate both extracted blocks for 18 LO periods. No row, sample or corner was dropped to save time.
