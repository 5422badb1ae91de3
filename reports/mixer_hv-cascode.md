# What the cascode of the hv mixer buys

This report compares two schematic runs of commit d39da6c. The cascoded run is `make mixer_hv-schematic` (reports/mixer_hv-schematic.md). The shorted run is `make mixer_hv-cascode-study`. It takes the same netlist with XMC1 and XMC2 each replaced by a 0 V source from drain to source, and runs the gain and p1db benches at the 17 corners and the loft bench over the 40 samples at tt. Its values are in build/signoff/mixer_hv-shorted/spec/values.csv, and each sample's common-mode 2LO is in its run log. The shorted netlist is a study only and is not signed off.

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
