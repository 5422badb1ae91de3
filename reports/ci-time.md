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

## Room for the new blocks

Of the 100 CPU-minutes, the mixer and the shared stages now take 37.5 to 49 minutes, depending on the machine's load and the number of cores. The LO buffer's budget is 18 CPU-minutes, the PA driver's 10 and the hv mixer's 20, 48 in all.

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
