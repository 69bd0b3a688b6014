# ESILRO core, thermoelectric chip

esilro_core is the active part of the two-stage enhanced-swing inductive-load ring oscillator. Each stage is an array of native nfet_03v3_nvt fingers whose drain feeds L1 from VDD and L2 to the other stage's gate. The gates carry one MIM unit each, and a p+ tap grid on VSS rings both arrays. The spirals are cells of their own (doc/spiral.md), and the benches model them with snevo/spiral.py.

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
| L1 | 550 um outer, 5 turns of 28 um, 14.5 nH, 5.9 ohm with crowding, 3.2 pF of plate |
| L2 | 550 um outer, 8 turns of 16 um, 38.8 nH, 15.1 ohm with crowding, 3.2 pF of plate |
| gate load | 0.5 pF and 20 kohm on each gate, the most that the chip file allows |
| cell | 86.96 um x 57.18 um, 4972 um2 |

We moved from the plan's 0.5 um length to 0.65 um. At 0.5 um the native device is near strong inversion at 100 mV, and the plan's core stopped starting when the review's gate load, substrate loss or crossing resistance was added (doc/design_review.rst, rows 11 to 13). The longer device has a higher gms/gmd, and 0.65 um lies inside one model bin, away from the bin edge at 0.6 um. The smaller L1 and L2 keep the frequency in its band with the larger gate capacitance. The spiral cells brought the present spirals, since the first L2 (600 um, 12 turns of 20 um) resonated under twice the target (doc/spiral.md, section Geometries tried).

## Start-up figures

Extracted figures come from `signoff run signoff/esilro_teg.toml` in the CI run of commit 1eb8994, with the spiral cells' models. Pre-layout figures come from `signoff sim signoff/esilro_teg.toml startup --schematic` at commit eb03c00. The supply current is the late-window mean.

| corner | netlist | osc | swing_mv | freq_mhz | t90_us | idd_ua |
| --- | --- | --- | --- | --- | --- | --- |
| tt | extracted | 1 | 177.6 | 251.8 | 0.0401 | 3608 |
| ss | extracted | 1 | 161.3 | 251.9 | 0.0411 | 2880 |
| ff | extracted | 1 | 201.5 | 255.2 | 0.0485 | 4369 |
| tt | schematic | 1 | 205.8 | 265.3 | 0.0330 | 3502 |
| ss | schematic | 1 | 187.8 | 265.1 | 0.0338 | 2821 |
| ff | schematic | 1 | 232.5 | 269.2 | 0.0385 | 4217 |

- B5 starts in all 40 mismatch samples at each of tt, ss and ff.
- The tightest row is B2 at ss, 161.3 mV against 150 mV, 11.3 mV to spare. Wiring capacitance (1.38 pF in all) and gate resistance take about 26 mV of the schematic's swing there.
- The first core's spirals gave 169.0, 156.2 and 183.6 mV and 223 to 226 MHz on the extracted core (CI run of fcc1127, before the crowding term). The new L2 is smaller, with less plate capacitance, so the ring runs about 13% faster and draws 11 to 12% less current.
- Stretch rows. S1 (60 mV) is met at tt only. At 60 mV the extracted core still oscillates at ss and ff, but its steady swing (32.8 and 38.0 mV) is under the 50 mV floor of osc, which judges sustained oscillation and not start-up (Vdd(min) below). S2 (-40 C and 85 C) is met at every corner. S4 is met.

## Growth rate and t90

After the kick the differential gate voltage grows as exp(sigma t) while it is small. The startup deck writes it to vdiff.raw in its run folder, and snevo/startup_post.py fits sigma with snevo/growth.py. It takes the largest excursion between successive zero crossings (both half periods, refined by a parabola), keeps the peaks after the kick above 1% of the first one, and fits a least-squares line to their logarithm.

- A run that grows is fitted from twice its first peak to 10% of its late-window peak-to-peak amplitude. We read the amplitude as peak to peak because the schematic at tt grows 1.72 times a half period, and 10% of the peak would leave two peaks in the window. Where even this window holds fewer than four peaks, it starts at the first peak, and where that still holds fewer (a ring growing 2.3 times a half period, as the ff schematic does at -40 C), it reaches half the plateau.
- A run that never doubles, or decays, is fitted over all its peaks above the floor. One that falls below the floor within four peaks is decaying.
- t90_us is the time from the thermal-noise amplitude of the gate node to the first fitted level along the fitted line, plus the kicked run's own time from there to 90% of the late amplitude. The 90% time is read on the peak envelope, interpolated in its logarithm, and not on a rising crossing, which moves in steps of a period.
- A run that oscillates but whose sigma cannot be fitted (too few peaks, an envelope that turns in the window) fails the post script, so its run gives no figures.

The old bench took the growth constant from the crossings of two levels a factor of 2 apart, and both fell on neighbouring edges. We ran both benches with kicks of 0.2, 2 and 20 uA, the old one at commit 639418c with its kick edited in the deck, the new one with `python -m snevo.bench build/teg/bench/startup.sp --corner C --kick-ua K --folder DIR` (and `--core build/teg/extracted/esilro_core.spice`) at fcc1127.

| corner | netlist | bench | growth_ns | t90_us at 0.2 uA | at 2 uA | at 20 uA | spread |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | schematic | two levels | 6.72 | 0.0515 | 0.0572 | 0.0625 | 21% |
| ss | schematic | two levels | 6.39 | 0.0522 | 0.0575 | 0.0588 | 13% |
| tt | schematic | fitted | 4.42 to 4.50 | 0.0459 | 0.0460 | 0.0464 | 1.0% |
| ss | schematic | fitted | 4.90 to 5.00 | 0.0506 | 0.0507 | 0.0512 | 1.1% |
| tt | extracted | fitted | 5.50 to 5.56 | 0.0555 | 0.0555 | 0.0558 | 0.6% |
| ss | extracted | fitted | 6.13 to 6.20 | 0.0612 | 0.0613 | 0.0617 | 0.7% |

The fitted growth constant at 20 uA reads about 1.5% long, since its window reaches the start of saturation. The extracted t90 at the sign-off's kick fell from 0.066, 0.067 and 0.067 us (tt, ss, ff, CI run of ac9365b) to 0.056, 0.062 and 0.063 us.

## Vdd(min)

The vmin bench (snevo/vmin.py, the sign-off's command bench vmin) bisects VDD between 10 and 200 mV in one ngspice session a corner. It checks both ends first, then halves the bracket eight times, so it runs 10 transients and reads Vdd(min) to within 0.37 mV. A step oscillates when its fitted sigma is positive, or when its envelope has settled above three times the kick before four peaks could be fitted. The startup bench's 50 mV floor plays no part. Near Vdd(min) the plateau is so small that the growth window is empty, and there the fit runs from the first peak to half the plateau.

The prediction is the sizing library's (C7) for the corner, from the sizing record. error_pct is 100 (predicted - vmin) / vmin, and B6 holds it within 40%. Extracted figures come from the CI run of commit 1eb8994, pre-layout ones from `signoff sim signoff/esilro_teg.toml vmin --schematic` at the same commit.

| corner | predicted (C7) | vmin, schematic | error, schematic | vmin, extracted | error, extracted |
| --- | --- | --- | --- | --- | --- |
| tt | 43.39 mV | 48.97 mV | -11.4% | 54.90 mV | -21.0% |
| ss | 46.40 mV | 51.19 mV | -9.4% | 57.13 mV | -18.8% |
| ff | 45.19 mV | 51.93 mV | -13.0% | 58.61 mV | -22.9% |

- The prediction reads low at every corner, and more so on the extracted core, whose wiring capacitance and gate resistance the sizing does not see. B6 is met with 17% to spare at ff.
- With the first core's spirals the errors were -12.2, -10.9 and -15.8% on the extracted core (CI run of fcc1127).
- A second method agreed on the first core's spirals. With sigma measured at the bisected supply and 1.5 mV either side, a line through the three rates crossed zero at 52.37 mV on the tt schematic (bisection 52.68 mV) and 62.82 mV on the ss extracted core (63.07 mV), inside one step of 0.74 mV. The unit tests repeat the schematic case.

## Extracted netlist

The benches run Magic's R and C extraction of the core (`signoff extract`), with each net's resistor network reduced to a trunk and branches by snevo/reduce.py. The reduction keeps every device and capacitor, each node's resistance to its port, and the network's resistance when all fingers draw the same current. signoff's pex check holds the reduced netlist to the schematic and to Magic's capacitance.

We compared the two netlists once at tt, with `python -m snevo.bench build/teg/bench/startup.sp --corner tt --core FILE --folder DIR` at commit a4ce7d2:

| netlist | resistors | swing_mv | freq_mhz | t90_us | idd_ua | CPU |
| --- | --- | --- | --- | --- | --- | --- |
| Magic's, build/teg/extracted/esilro_core.magic.spice | 17225 | 169.52 | 223.19 | 0.06611 | 4086.5 | 1115 s |
| reduced, build/teg/extracted/esilro_core.spice | 605 | 168.94 | 223.12 | 0.06610 | 4066.4 | 13 s |

The reduced netlist reads the swing 0.3% low and the current 0.5% low. Magic's own network is not simulated in CI, since one run of it costs more CPU than the whole sign-off.
