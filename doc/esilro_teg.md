# ESILRO core, thermoelectric chip

esilro_core is the active part of the two-stage enhanced-swing inductive-load ring oscillator. Each stage is an array of native nfet_03v3_nvt fingers whose drain feeds L1 from VDD and L2 to the other stage's gate. The gates carry one MIM unit each, and a p+ tap grid on VSS rings both arrays. The spirals are not in this cell yet. The benches model them with snevo/spiral.py.

## Ports

| port | meaning | layer |
| --- | --- | --- |
| D1, D2 | drains | met4 pad, 39.8 um x 42.2 um |
| G1, G2 | gates, the outputs to the multiplier | met4 pad, 38.5 um x 11.9 um |
| VSS | ground, substrate and tap ring | met4 column down the middle |

## Sizing

The numbers are the first sizing's (build/teg/sizing.json, written by `make sizing`) and are provisional.

| item | value |
| --- | --- |
| device | nfet_03v3_nvt, L = 0.65 um |
| fingers a stage | 40 of 40 um, drawn as two rows of 20 um, one dummy at each end of each row |
| MIM bank a gate | one cap_mim_m3_1 of 10 um x 10 um |
| L1 | 500 um outer, 7 turns of 30 um, 12.8 nH, 5.2 ohm, 3.3 pF of plate |
| L2 | 600 um outer, 12 turns of 20 um, 46.6 nH, 15.5 ohm, 5.1 pF of plate |
| gate load | 0.5 pF and 20 kohm on each gate, the most that the chip file allows |
| cell | 86.96 um x 57.18 um, 4972 um2 |

We moved from the plan's 0.5 um length to 0.65 um. At 0.5 um the native device is near strong inversion at 100 mV, and the plan's core stopped starting when the review's gate load, substrate loss or crossing resistance was added (doc/design_review.rst, rows 11 to 13). The longer device has a higher gms/gmd, and 0.65 um lies inside one model bin, away from the bin edge at 0.6 um. The smaller L1 and L2 keep the frequency in its band with the larger gate capacitance.

## Start-up figures

Extracted figures come from `signoff run signoff/esilro_teg.toml` at commit ac9365b (the CI run of that commit). Pre-layout figures come from `python -m snevo.study design -j 3` at the same commit, on the schematic with the same bench.

| corner | netlist | osc | swing_mv | freq_mhz | t90_us | idd_ua |
| --- | --- | --- | --- | --- | --- | --- |
| tt | extracted | 1 | 168.9 | 223.1 | 0.066 | 4066 |
| ss | extracted | 1 | 156.2 | 225.9 | 0.067 | 3273 |
| ff | extracted | 1 | 183.6 | 222.8 | 0.067 | 4948 |
| tt | schematic | 1 | 195.7 | 232.2 | 0.062 | 4016 |
| ss | schematic | 1 | 182.6 | 234.9 | 0.058 | 3278 |
| ff | schematic | 1 | 210.6 | 232.0 | 0.063 | 4844 |

- B5 starts in all 40 mismatch samples at each of tt, ss and ff.
- The tightest row is B2 at ss, 156 mV against 150 mV. Wiring capacitance (1.38 pF in all) and gate resistance take about 26 mV of the schematic's swing there.
- Stretch rows. S1 (60 mV) is missed: the extracted core swings about 42 mV at tt and ff, under the 50 mV floor of osc, and does not start at ss. S2 (-40 C and 85 C) is met at every corner. S4 is met.
- t90_us counts the growth from thermal noise (rows 15 of the review table). The kicked run alone reaches 90% in about 0.04 us.

## Extracted netlist

The benches run Magic's R and C extraction of the core (`signoff extract`), with each net's resistor network reduced to a trunk and branches by snevo/reduce.py. The reduction keeps every device and capacitor, each node's resistance to its port, and the network's resistance when all fingers draw the same current. signoff's pex check holds the reduced netlist to the schematic and to Magic's capacitance.

We compared the two netlists once at tt, with `python -m snevo.bench build/teg/bench/startup.sp --corner tt --core FILE --folder DIR` at commit a4ce7d2:

| netlist | resistors | swing_mv | freq_mhz | t90_us | idd_ua | CPU |
| --- | --- | --- | --- | --- | --- | --- |
| Magic's, build/teg/extracted/esilro_core.magic.spice | 17225 | 169.52 | 223.19 | 0.06611 | 4086.5 | 1115 s |
| reduced, build/teg/extracted/esilro_core.spice | 605 | 168.94 | 223.12 | 0.06610 | 4066.4 | 13 s |

The reduced netlist reads the swing 0.3% low and the current 0.5% low. Magic's own network is not simulated in CI, since one run of it costs more CPU than the whole sign-off.
