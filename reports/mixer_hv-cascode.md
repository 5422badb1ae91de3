# What the cascode of the hv mixer buys

This report compares two schematic runs of commit d39da6c, and in its last section two runs on the extracted netlist. The cascoded run is `make mixer_hv-schematic` (reports/mixer_hv-schematic.md). The shorted run is `make mixer_hv-cascode-study`. It takes the same netlist with XMC1 and XMC2 each replaced by a 0 V source from drain to source, and runs the gain and p1db benches at the 17 corners and the loft bench over the 40 samples at tt. Its values are in build/signoff/mixer_hv-shorted/spec/values.csv, and each sample's common-mode 2LO is in its run log. The shorted netlist is a study only and is not signed off.

Note that the samples of the two runs are not taken as paired, because the two netlists hold different instances under the same seeds. The RMS over 40 samples is therefore the fairer comparison. It carries about 11 % of statistical spread (about 1 dB), so a difference below that is not resolved.

| Figure | Cascoded | Cascodes shorted | Change |
|---|---|---|---|
| Conversion gain at tt | 4.38 dB | 5.33 dB | -0.94 dB |
| Conversion gain, least of 17 corners (ss, 85 C, 2.0 V, rppd bcs) | 2.56 dB | 3.15 dB | -0.60 dB |
| Output P1dB at tt | 304 mV | 342 mV | -1.0 dB |
| Output P1dB, least of 17 corners (same corner) | 261 mV | 275 mV | -0.45 dB |
| Common-mode 2LO at the outputs, median of 40 samples | 38.2 mV | 69.3 mV | -5.2 dB |
| Differential 2LO, RMS of 40 samples | 1.79 mV | 2.19 mV | -1.7 dB |
| Differential 2LO, worst of 40 samples | 5.21 mV | 4.97 mV | +0.4 dB |
| LO feedthrough, RMS of 40 samples | 1.52 mV | 1.90 mV | -1.9 dB |
| LO feedthrough, worst of 40 samples | 3.30 mV | 4.58 mV | -2.9 dB |

The cascode cuts the common-mode 2LO by 5.2 dB, more than the 3 to 4 dB of the architecture's feasibility run. The differential 2LO under mismatch falls by 1.7 dB in RMS, within the spread of 40 samples, and its worst sample is 0.4 dB higher with the cascode. The architecture's claim of 2 to 4 dB less differential 2LO is therefore not shown by these runs. The differential 2LO without mismatch is 5.5 uV at tt with the cascode and 6.0 uV without, both far below the mismatch figures. The cascode costs 0.6 to 0.9 dB of gain and 0.5 to 1 dB of P1dB, close to the architecture's 1 dB.

The LO feedthrough prediction of `corbleed size design/mixer_hv.tcl` is 1.63 mV at one sigma. The 40 cascoded samples give an RMS of 1.52 mV, 7 % below it, which serves as the second simulation of that figure.

## After extraction

The same comparison was repeated on the extracted netlist. The cascoded run is the whole `signoff run signoff/mixer_hv.toml` of commit 04d735d. The shorted run is `make mixer_hv-cascode-extracted` (commit ecab0e3), which takes that run's extracted netlist and replaces each of the 24 cascode fingers with a 0 V source from drain to source. It runs the gain and p1db benches at the 17 corners and the loft bench over the 40 samples at tt. Its values are in build/signoff/mixer_hv-shorted-extracted/spec/values.csv. The same caveat holds, because the shorted netlist has 24 fewer instances, so its samples are drawn anew.

| Figure | Cascoded | Cascodes shorted | Change |
|---|---|---|---|
| Conversion gain at tt | 2.70 dB | 2.83 dB | -0.13 dB |
| Conversion gain, least of 17 corners (ss, 85 C, 2.0 V, rppd bcs) | 0.72 dB | 0.35 dB | +0.37 dB |
| Output P1dB at tt | 248 mV | 266 mV | -0.6 dB |
| Output P1dB, least of 17 corners (same corner) | 210 mV | 216 mV | -0.2 dB |
| Common-mode 2LO at the outputs, median of 40 samples | 43.1 mV | 63.3 mV | -3.3 dB |
| Differential 2LO without mismatch at tt (gain bench) | 0.092 mV (0.070 mV in a second extraction) | 0.066 mV | +2.9 dB (+0.6 dB) |
| Differential 2LO, RMS of 40 samples | 1.31 mV | 0.65 mV | +6.0 dB |
| Differential 2LO, worst of 40 samples | 3.66 mV | 1.20 mV | +9.7 dB |
| LO feedthrough, RMS of 40 samples | 1.39 mV | 1.82 mV | -2.3 dB |
| LO feedthrough, worst of 40 samples | 2.72 mV | 5.23 mV | -5.7 dB |

After extraction the cascode still cuts the common-mode 2LO, by 3.3 dB against 5.2 dB on the schematic. The differential 2LO under mismatch, however, is higher with the cascode. Its RMS is twice that of the shorted run, more than the spread of 40 samples explains. Without mismatch the cascoded run gave 0.022 to 0.029 mV more than the shorted run at every one of the 17 corners, but that difference is not resolved. Magic's RC extraction of the same GDS gives a slightly different network from run to run, and the clean-clone CI run of e98c454, whose hv GDS is the same file, gave 0.059 to 0.079 mV where the run of 04d735d gave 0.077 to 0.103 mV (0.070 against 0.092 mV at tt). The same two runs agree on the common-mode 2LO (median 43.0 and 43.1 mV) and on the RMS of the differential 2LO under mismatch (1.30 and 1.31 mV). On the schematic the differential 2LO without mismatch was 5.5 uV with the cascode and 6.0 uV without. The shorted run's RMS also fell from 2.19 mV on the schematic to 0.65 mV, so part of the change lies in the shorted netlist and not in the cascode alone. What in the layout raises the cascoded block's differential 2LO was not traced in this run. The 2LO rows are stretch rows with no limit.

The cascode's cost in gain after extraction is 0.13 to 0.63 dB at the cold corners and at tt, and it gains 0.02 to 0.42 dB at the hot corners, the worst corner included. Its cost in P1dB is up to 34 mV at 3.3 V and -40 C and under 6 mV at the 2.0 V, 85 C corners.
