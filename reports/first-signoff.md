# First whole sign-off of the mixer

This is the first whole sign-off run of the block on a commit. It was run on commit 7532456 from a clean build, on two cores as in CI:

    rm -rf build && make netlist layout && signoff run signoff/mixer.toml -j 2 -v

The last line was `SIGNOFF OPEN mixer (not signed off): 6 passed; open: spec; not applicable: lef, goals`. DRC, LVS (27 devices and 9 ports), RC extraction (653 fF of wiring), the lock, the rebuilt netlist and both planted layout faults passed. The spec check is open only on the two rows whose benches are not built yet, which are listed in signoff/pending.

## Rows

Every figure below is from the extracted netlist of that run.

| Row | Limit | Worst | At | Other corners |
|---|---|---|---|---|
| supply_current | at most 800 uA | 606.4 uA | ff_hot_high | 13 corners, 572.8 uA (ss_cold_low) to 606.4 uA |
| if_s11 | at most -10 dB | -12.70 dB | ff_cold_high | 13 corners, -13.18 dB (ss_hot_low) to -12.70 dB |
| core_area | at most 40000 um2 | 17424 um2 | bounding box, 152.9 um by 113.8 um | |
| lo_feedthrough | at most 6 mV, worst of 40 samples | 3.71 mV | tt, sample 39 | |
| lo_feedthrough_corners (the project's row) | at most 6 mV, worst of 40 samples at each corner | 4.65 mV | ff_cold_high, sample 39 | 520 runs |
| conversion_gain | at least 0 dB | not measured | | open: the gain bench is not built |
| output_p1db | at least 80 mV | not measured | | open: the p1db bench is not built |
| if_pin_bias (the project's stretch row) | none | 348.5 mV at tt | | 13 corners, 287.5 mV to 412.4 mV |

The stretch rows ssb_noise_figure, oip3, lo2_level and image_level were not measured, because their benches are not built.

## LO feedthrough over mismatch

The 40 samples use the same seeds at every corner, so the worst sample (39) is the same one throughout. The spread was read from the run logs of the 520 runs.

| Corner | Worst of 40 | Mean | Standard deviation | RMS |
|---|---|---|---|---|
| tt | 3.71 mV | 1.28 mV | 0.89 mV | 1.55 mV |
| tt_cold_high | 4.55 mV | 1.59 mV | 1.10 mV | 1.93 mV |
| ss_cold_high | 4.56 mV | 1.57 mV | 1.09 mV | 1.90 mV |
| ff_cold_low | 4.51 mV | 1.59 mV | 1.09 mV | 1.92 mV |
| ff_cold_high | 4.65 mV | 1.63 mV | 1.13 mV | 1.97 mV |
| tt_hot_high | 3.22 mV | 1.08 mV | 0.76 mV | 1.32 mV |
| ff_hot_high | 3.29 mV | 1.11 mV | 0.78 mV | 1.35 mV |

The feedthrough is a DC current mismatch chopped by the quad, so its reading is the absolute value of a zero-mean Gaussian, and the RMS of the samples estimates its sigma. At tt that is 1.55 mV, so three sigma is about 4.7 mV. In the cold corners it is 1.97 mV, so three sigma is about 5.9 mV, which leaves little margin against 6 mV. The cold corners bind, because gm in moderate inversion rose by 20 % to 26 % at -40 C in schematic operating points, while the mirrors hold the current.

## Time

| Part | Time |
|---|---|
| Whole run, `-j 2` | 765 s wall, 1494 s user and 21 s system CPU |
| Layout (`make layout`, one Magic run and the post-step) | about 2 s |
| DRC, LVS and extraction | 11 s, 6 s and 9 s |
| Spec benches | 761 s wall for 13 dc, 13 s11 and 560 loft runs |
| Planted faults, both | 4 s |

A loft run on the extracted netlist took about 2.8 s on one core. The record was shortened for this before the run: 5 LO periods at 1/64 of the period, of which the last 2 are read. On sample 19 of an earlier extraction at tt, this record gave 2.1951 mV against 2.1983 mV from 12 periods at 1/128, so the shortening changes the reading by 0.15 %.

## Before this run

An earlier whole run on the uncommitted tree, with 6 um input fingers and the first layout, missed if_s11 at 4 of 13 corners (-9.89 dB at ff_cold_high). The extracted netlist showed 44 ohm of wiring from each IF port to its match resistor and about 130 fF of wiring on each IF net. The input fingers were then narrowed to 5 um and the IF path was rerouted on wide metal, which gave the figures above. That run also took 56 minutes of CPU, mostly in 560 loft runs of about 6.5 s each, which is why the loft record was shortened.
