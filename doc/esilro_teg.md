# ESILRO tile and core, thermoelectric chip

esilro_core is the active part of the two-stage enhanced-swing inductive-load ring oscillator. Each stage is an array of native nfet_03v3_nvt fingers whose drain feeds L1 from VDD and L2 to the other stage's gate. The gates carry one MIM unit each, and a p+ tap grid on VSS rings both arrays. The spirals are cells of their own (doc/spiral.md), and the benches model them with snevo/spiral.py. The tile esilro places the core, two spiral_l1 and two spiral_l2 and joins them, and it is what a chip places. The tile has no enable, and nothing but its devices limits the gate swing, which grows with VDD. It is characterised at 100 mV and below only. A chip whose harvester can give more must hold the tile's VDD down or stop the ring before any device sees more than the 3.3 V rating of nfet_03v3_nvt.

## Ports

| port | meaning | layer |
| --- | --- | --- |
| D1, D2 | drains | met4 pad, 37.7 um x 44.6 um |
| G1, G2 | gates, the outputs to the multiplier | met4 pad, 35.3 um x 11.9 um |
| VSS | ground, substrate and tap ring | met4 column down the middle |

## Sizing

The sizes come from the search (`make sizing`, doc/sizing.md), which takes the nearest candidate since none meets every target. With the ring's operating point in the prediction the search chose the same core again, as the nearest of the candidates predicted dead only at ff, 85 C with high passives.

| item | value |
| --- | --- |
| device | nfet_03v3_nvt, L = 0.6 um |
| fingers a stage | 40 of 40 um, drawn as three rows of 13.3 um, one dummy at each end of each row |
| MIM bank a gate | one cap_mim_m3_1 of 10 um x 10 um |
| L1 | 600 um outer, 4 turns of 28 um, 13.5 nH, 5.7 ohm with crowding, 3.1 pF of plate |
| L2 | 550 um outer, 10 turns of 20 um, 35.0 nH, 12.7 ohm with crowding, 3.8 pF of plate |
| gate load | 0.5 pF and 20 kohm on each gate, the most that the chip file allows |
| cell | 91.16 um x 59.59 um |

`signoff run signoff/esilro_teg.toml` with the code of commit d93a275 gave, extracted with the tile at 100 mV, at the five corners of the configuration:

| corner | swing (B2, over 150 mV) | frequency (B3, to the nearer edge) | t90 | Idd | Vdd(min) bisected | by (C7) | B6 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 194.8 mV (+44.8) | 255.6 MHz (60.6) | 0.037 us | 3710 uA | 51.19 mV | 41.83 mV | -18.3% |
| ss | 172.7 mV (+22.7) | 253.6 MHz (58.6) | 0.037 us | 2966 uA | 53.42 mV | 45.41 mV | -15.0% |
| ff | 228.0 mV (+78.0) | 260.6 MHz (65.6) | 0.045 us | 4446 uA | 55.64 mV | 44.37 mV | -20.3% |
| ss_high | 153.7 mV (+3.7) | 249.2 MHz (54.2) | 0.043 us | 3046 uA | 58.61 mV | 50.15 mV | -14.4% |
| ff_high | 195.0 mV (+45.0) | 253.8 MHz (58.8) | 0.053 us | 4601 uA | 61.58 mV | 49.28 mV | -20.0% |

B6 before and after the operating point, on the same core. The bisection gives the same supplies, and the prediction rises by 0.9 to 2.7 mV.

| corner | (C7) before | B6 before | (C7) after | B6 after |
| --- | --- | --- | --- | --- |
| tt | 40.90 mV | -20.1% | 41.83 mV | -18.3% |
| ss | 43.55 mV | -18.5% | 45.41 mV | -15.0% |
| ff | 42.91 mV | -22.9% | 44.37 mV | -20.3% |
| ss_high | 47.62 mV | -18.8% | 50.15 mV | -14.4% |
| ff_high | 46.55 mV | -24.4% | 49.28 mV | -20.0% |

The before columns are the CI run of af8ec98, whose bisection the run above repeats exactly and whose swings within 0.25 mV. Near Vdd(min) the stage draws 0.5 to 1.3 mA, so the drop there is 3 to 9 mV and moves the predicted Vdd(min) by less. The rest of the gap is the extracted core's wiring, which the sizing does not see. Pre-layout the bisection at ss reads 49.71 mV against 45.41 mV, -8.7% (doc/sizing.md).

- The tightest row is B2 at ss_high, 3.7 mV over 150 mV. Before the gate wiring was mended (section Gate resistance) it read 147.6 mV there.
- B1 is met at every corner, and B5 starts in all 40 samples at tt, ss and ff. B4 is under 0.06 us against 2 us, and B3 keeps 54 MHz or more to its band's edges. B6 stays inside +/-40% with 19.7% to spare at ff.
- Stretch rows. S1 (60 mV) is met at tt, ss and ff and missed at ss_high and ff_high. S2 is met at -40 C everywhere and missed at 85 C at ff and ff_high, where the starting point met it at ff. P1, the swing at ss with high passives and -40 C, is met with 173.2 mV. P2 is missed. S4 is met with 5432 um2.

### Gate resistance

The extracted core swung 147.6 mV at ss_high when each finger was drawn as two rows of 20 um and the rows' gate bars met at a met2 column 1.2 um wide. We ran the startup bench at ss_high (`python -m snevo.bench build/teg/bench/startup.sp --corner ss_high --core FILE`) on that extraction at commit 69fe04e, with one net's resistors at a time set to 0.1 mohm, and with the wiring capacitors removed.

| extracted netlist at ss_high | swing |
| --- | --- |
| as extracted | 147.6 mV |
| drain resistors shorted | 148.3 mV |
| VSS resistors shorted | 150.4 mV |
| gate resistors shorted | 158.9 mV |
| every resistor shorted | 162.8 mV |
| wiring capacitors removed | 154.3 mV |
| both | 168.9 mV |

The gate's resistance cost the most, about 11 mV, and we mended the gate wiring in two steps, each tried first on a scratch build with the same command.

- Shorter rows. With fingers split into rows of at most 10 um, the swing at ss_high rose to 151.4 mV. The reduced netlist's trunk on G1, the resistance that every finger's gate shares, then read 2.65 ohm, and setting it to 0.5 ohm gave 155.0 mV.
- A wider gate column. snevo/layout/core.py now draws the met2 column that joins the rows' gate bars 5.4 um wide, with a met3 strap and via2 over it, joined to the gate stack on the top bar. With rows of 10 um the trunk fell to 0.84 ohm and the swing at ss_high rose to 154.3 mV (`signoff run` at commit 1a98594).

Rows of 10 um double the devices that Magic extracts, and an extracted startup run at tt took 30.5 s of CPU against 14.8 s with rows of 20 um (`/usr/bin/time` on the startup command above at tt, one core). snevo/layout/fet_array.py therefore takes rows of at most 13.4 um, three for the chip's 40 um fingers. They give 153.6 mV at ss_high and take 19.4 s a run. The cell grew from 82.76 um x 57.18 um to 91.16 um x 59.59 um. DRC stays clean and the core's LVS passes.

The starting point that the chip was signed off with before the search had L = 0.65 um, L1 550 um with 5 turns of 28 um and L2 550 um with 8 turns of 16 um. The Tile, Start-up figures, Growth rate and Vdd(min) sections below hold that core's figures at the commits they name, and section Crossings compares both.

## Tile

snevo/layout/tile.py draws esilro from the plan in snevo/tile.py, and the same plan gives the benches' lead model. The core sits in a channel between the L2 pair above and the L1 pair below. Each pair is mirrored left to right about an 80 um gap, with the P pads toward the middle and the shields' VSS tabs outward.

| port | meaning | layer |
| --- | --- | --- |
| VDD | supply, the middle of the strap | met5 over met4 |
| G1, G2 | gates, the outputs to the multiplier | met5 over met4, on each gate's lead |
| VSS | ground, the core's VSS column and the spirals' shields | met2 under met3, the bar above the L2 pair |

| spiral | P | N |
| --- | --- | --- |
| l1a, lower left | VDD | D1 |
| l1b, lower right | D2 | VDD |
| l2a, upper right | D1 | G2 |
| l2b, upper left | G1 | D2 |

- Leads and strap are met4 and met5 stacked and stitched by via4 rows at most 10 um apart, as wide as their spiral's trace (28 um for L1, 16 um for L2). A gate lead narrows to 10.9 um where it enters its gate pad from the side.
- The two L2 drain leads cross the ring. Each runs along its own track above the core and drops on met5 over the other stage's gate pad onto its drain pad, where via4 lands on the core's met4. Where a lead crosses another, one is met4 alone and the other met5 alone, 3 um clear on each side.
- The VSS tree is a met2 and met3 bar over each pair's tabs and a trunk down the gap to the core's VSS column. It is met2 alone in the channel, under the leads. It is a tree, so it closes no loop around a spiral.
- Mirrored neighbours wind in opposite senses. l2b and l1b are wired N to P against their neighbours, so that in the differential mode each pair's currents circulate oppositely and the pair's mutual inductance adds to each spiral's own (next section).

The tile is 1220.0 um x 1359.2 um, 1.658 mm2. Without its spirals, the core, the leads and the strap fit in 456.0 um x 133.2 um of the channel, 0.061 mm2. The four spiral cells take 1.354 mm2, 82% of the tile. DRC is clean on both decks through `signoff run`. LVS and pex are 'tool:' rows on signoff/pending, since Magic extracts each spiral as a wire, and `make check-tile` stands in for LVS.

### Lead figures

From `python -m snevo.tile build/teg/sizing.json` at commit ab6f742. Length is the centre line outside the spiral cells and the lead's own pad, R is at the kit's typical sheets, and C is to ground. The model takes the kit's met3 to met5 sheet parameters by name, so a res corner follows the kit, and Magic's typical area, edge and overlap capacitances.

| lead | from, to | length | R | L | C to ground |
| --- | --- | --- | --- | --- | --- |
| d1_l1a | D1, l1a N | 229.0 um | 0.141 ohm | 0.125 nH | 88.6 fF |
| d2_l1b | D2, l1b P | 79.0 um | 0.061 ohm | 0.031 nH | 28.1 fF |
| g1_l2b | G1, l2b P | 66.6 um | 0.089 ohm | 0.029 nH | 18.0 fF |
| g2_l2a | G2, l2a N | 210.6 um | 0.230 ohm | 0.136 nH | 60.3 fF |
| d1_l2a | D1, l2a P | 135.2 um | 0.196 ohm | 0.067 nH | 36.2 fF |
| d2_l2b | D2, l2b N | 279.2 um | 0.363 ohm | 0.193 nH | 75.3 fF |
| vdd_l1a | VDD, l1a P | 81.0 um | 0.050 ohm | 0.036 nH | 35.6 fF |
| vdd_l1b | VDD, l1b N | 231.0 um | 0.177 ohm | 0.151 nH | 91.0 fF |

- Couplings between nets, from the crossings, the drops over the gate pads and the facing edges of the two tracks: D1 to D2 26.4 fF, D2 to G1 23.9 fF, D1 to G1 16.2 fF, D2 to G2 16.7 fF, D1 to G2 1.7 fF, and D2 to VDD 64.8 fF where l1b's P lead crosses the strap.
- The VSS tree adds 0.55 ohm from each tab to its trunk and 1.4 ohm down each trunk to the core, in series with the shields.
- Mutual inductance from the windings' centre lines (Neumann's formula, parallel segments in closed form), as k with the dot at each P: 0.031 between the L2, 0.032 between the L1, 0.012 between each L2 and the L1 below the other, and -0.005 between each L2 and the L1 below it.
- Magic's capacitance-only extraction of d1_l1a drawn alone, pad overlaps included, reads 98.63 fF, as the model's terms give for the same shape. Of the two crossed drain leads drawn alone it reads 25.89 fF between them, and the model 26.43 fF. tests/test_tile.py repeats both with `magic`.
- The model leaves out the leads' fringe onto the core's guard ring and gate column where they enter a pad from the side (under 1 um of overlap on each lead), and the mutual inductance of the leads themselves.
- The stage 2 leads are longer than stage 1's (d2_l2b against d1_l2a, g2 against g1). The ring is not symmetric in the tile, and the model carries each lead as drawn.

### With and without the tile

The startup bench at 100 mV on the extracted core, with the lead inductance of an earlier expression (within 1% of the table's), from `python -m snevo.study design design_without_leads design_uncoupled design_wired_alike --core build/teg/extracted/esilro_core.spice -j 8` at commit 6b7053b. design is the tile as drawn and signed off. design_without_leads has the spirals on the core's ports. design_uncoupled has the leads without the mutual inductance, and design_wired_alike wires l2b and l1b P to N like their neighbours, which flips the sign of each coupling between one of them and another spiral.

| corner | case | swing_mv | freq_mhz | t90_us | idd_ua |
| --- | --- | --- | --- | --- | --- |
| tt | tile | 174.9 | 243.3 | 0.0408 | 3565 |
| ss | tile | 160.9 | 243.8 | 0.0417 | 2849 |
| ff | tile | 197.1 | 246.6 | 0.0499 | 4326 |
| tt | without leads | 177.6 | 251.8 | 0.0401 | 3608 |
| ss | without leads | 161.3 | 251.9 | 0.0411 | 2880 |
| ff | without leads | 201.5 | 255.2 | 0.0486 | 4369 |
| tt | leads, uncoupled | 171.4 | 248.2 | 0.0421 | 3621 |
| ss | leads, uncoupled | 155.0 | 248.2 | 0.0432 | 2883 |
| ff | leads, uncoupled | 195.8 | 251.6 | 0.0518 | 4387 |
| tt | wired alike | 166.4 | 254.6 | 0.0448 | 3694 |
| ss | wired alike | 146.4 | 254.0 | 0.0451 | 2926 |
| ff | wired alike | 193.3 | 257.5 | 0.0549 | 4461 |

- The leads alone take about 6 mV of swing and lower the frequency by about 1.4%.
- The mutual inductance is worth 14.5 mV at ss between the two wirings. Wired alike, the mirrored pairs lose inductance in the differential mode and B2 fails at ss (146.4 mV). Wired as drawn they gain it, which makes up for the leads (160.9 against 161.3 mV without the tile), and the tile as a whole runs 3.4% slower than the core without it.
- On the schematic (the same command without --core), the tile gives 202.8, 185.7 and 231.1 mV and 256.4, 256.3 and 260.6 MHz at tt, ss and ff, against 205.8, 187.8 and 232.5 mV and 265.3, 265.1 and 269.2 MHz without the leads.

## Start-up figures

Extracted figures come from `signoff run signoff/esilro_teg.toml` at commit 035d561, with the tile's model. Pre-layout figures come from the schematic study above at 6b7053b, whose runs are the startup bench. The supply current is the late-window mean.

| corner | netlist | osc | swing_mv | freq_mhz | t90_us | idd_ua |
| --- | --- | --- | --- | --- | --- | --- |
| tt | extracted | 1 | 174.9 | 243.3 | 0.0408 | 3565 |
| ss | extracted | 1 | 160.9 | 243.8 | 0.0417 | 2849 |
| ff | extracted | 1 | 197.1 | 246.6 | 0.0499 | 4326 |
| tt | schematic | 1 | 202.8 | 256.4 | 0.0335 | 3464 |
| ss | schematic | 1 | 185.7 | 256.3 | 0.0345 | 2795 |
| ff | schematic | 1 | 231.1 | 260.6 | 0.0398 | 4194 |

- B5 starts in all 40 mismatch samples at each of tt, ss and ff.
- The tightest row is B2 at ss, 160.9 mV against 150 mV, 10.9 mV to spare. Wiring capacitance (1.38 pF in all) and gate resistance take about 25 mV of the schematic's swing there.
- Before the tile the extracted core gave 177.6, 161.3 and 201.5 mV at 251.8 to 255.2 MHz (CI run of 1eb8994), and the first core's spirals 169.0, 156.2 and 183.6 mV at 223 to 226 MHz (CI run of fcc1127, before the crowding term).
- Stretch rows. S1 (60 mV) is missed at every corner. At 60 mV the extracted core still oscillates, but its steady swing (48.9, 33.0 and 31.0 mV at tt, ss and ff) is under the 50 mV floor of osc, which judges sustained oscillation and not start-up (Vdd(min) below). Before the tile S1 was met at tt. S2 (-40 C and 85 C) is met at every corner. S4 is met.

## Crossings

`make crossings JOBS=8` runs the startup bench on the extracted core with the tile at eleven cases (snevo/corners.py), with the spiral and lead models at each case's res and temperature. The figures below come from that command with the code of commit 8a8f320. The first table is the starting point's, before the search.

| case | swing | frequency | t90 | Idd |
| --- | --- | --- | --- | --- |
| tt | 175.7 mV | 243.4 MHz | 0.041 us | 3560 uA |
| ss | 161.5 mV | 243.9 MHz | 0.042 us | 2847 uA |
| ff | 198.7 mV | 246.9 MHz | 0.050 us | 4324 uA |
| ss, res and cap high | 140.9 mV | 239.6 MHz | 0.048 us | 2902 uA |
| ss, res and cap low | 184.4 mV | 248.6 MHz | 0.036 us | 2753 uA |
| ff, res and cap high | 166.4 mV | 239.6 MHz | 0.060 us | 4452 uA |
| ff, res and cap low | 238.5 mV | 254.7 MHz | 0.043 us | 4175 uA |
| ss, -40 C, res and cap high | 165.2 mV | 252.0 MHz | 0.086 us | 1804 uA |
| ss, -40 C | 180.3 mV | 253.8 MHz | 0.072 us | 1766 uA |
| ff, 85 C, res and cap high | no start | | | 7132 uA |
| ff, 85 C, res and cap high, 60 mV | no start | | | 3928 uA |

After the search the same command, on the searched core with the code of commit d7da8fd and the search made the chip's sizing, gives:

| case | swing | frequency | t90 | Idd |
| --- | --- | --- | --- | --- |
| tt | 185.3 mV | 254.5 MHz | 0.038 us | 3745 uA |
| ss | 165.7 mV | 253.1 MHz | 0.038 us | 2998 uA |
| ff | 216.3 mV | 259.4 MHz | 0.048 us | 4499 uA |
| ss, res and cap high | 147.6 mV | 248.7 MHz | 0.044 us | 3061 uA |
| ss, res and cap low | 188.1 mV | 258.0 MHz | 0.034 us | 2899 uA |
| ff, res and cap high | 183.1 mV | 252.2 MHz | 0.056 us | 4640 uA |
| ff, res and cap low | 254.8 mV | 266.4 MHz | 0.041 us | 4337 uA |
| ss, -40 C, res and cap high | 167.7 mV | 259.5 MHz | 0.073 us | 1885 uA |
| ss, -40 C | 179.9 mV | 261.2 MHz | 0.063 us | 1835 uA |
| ff, 85 C, res and cap high | no start | | | 7677 uA |
| ff, 85 C, res and cap high, 60 mV | no start | | | 4240 uA |

With the core's gate wiring mended (section Gate resistance), the same command at commit f3c677c gives:

| case | swing | frequency | t90 | Idd |
| --- | --- | --- | --- | --- |
| tt | 194.6 mV | 255.6 MHz | 0.037 us | 3712 uA |
| ss | 172.5 mV | 253.5 MHz | 0.037 us | 2973 uA |
| ff | 228.2 mV | 260.6 MHz | 0.046 us | 4452 uA |
| ss, res and cap high | 153.6 mV | 249.1 MHz | 0.043 us | 3040 uA |
| ss, res and cap low | 196.1 mV | 258.5 MHz | 0.034 us | 2870 uA |
| ff, res and cap high | 194.9 mV | 253.8 MHz | 0.053 us | 4598 uA |
| ff, res and cap low | 268.8 mV | 267.5 MHz | 0.040 us | 4292 uA |
| ss, -40 C, res and cap high | 173.1 mV | 259.1 MHz | 0.070 us | 1876 uA |
| ss, -40 C | 185.3 mV | 260.9 MHz | 0.061 us | 1826 uA |
| ff, 85 C, res and cap high | no start | | | 7752 uA |
| ff, 85 C, res and cap high, 60 mV | no start | | | 4278 uA |

- The search alone gains 2.5 to 17.6 mV at every case that starts but one, and ss at -40 C with typical passives reads 0.4 mV lower. It leaves ss with high passives 2.4 mV under B2.
- The mended gate wiring adds 5.4 to 14.0 mV at every case that starts, and ss with high passives meets B2 with 3.6 mV to spare. ss and ff with high passives at 27 C are corners of the chip's configuration.
- ff at 85 C with high passives does not start, at 100 mV or at 60 mV, before or after. signoff/pending lists it.
- With the spiral models following temperature, ss at -40 C with high passives swings 165.2 mV. The plan's 125.4 mV came with models that kept their 27 C resistance, which at -40 C is about 24% too high.

With the operating point in the prediction the search chose the same core, and the crossings gain tt and ss at 85 C with high passives. `make crossings JOBS=8` with the code of commit d93a275 gives:

| case | swing | frequency | t90 | Idd |
| --- | --- | --- | --- | --- |
| tt | 194.8 mV | 255.6 MHz | 0.037 us | 3710 uA |
| ss | 172.7 mV | 253.6 MHz | 0.037 us | 2966 uA |
| ff | 228.0 mV | 260.6 MHz | 0.045 us | 4446 uA |
| ss, res and cap high | 153.7 mV | 249.2 MHz | 0.043 us | 3046 uA |
| ss, res and cap low | 196.3 mV | 258.6 MHz | 0.034 us | 2871 uA |
| ff, res and cap high | 195.0 mV | 253.8 MHz | 0.053 us | 4601 uA |
| ff, res and cap low | 268.8 mV | 267.5 MHz | 0.040 us | 4291 uA |
| ss, -40 C, res and cap high | 173.2 mV | 259.1 MHz | 0.070 us | 1879 uA |
| ss, -40 C | 185.4 mV | 261.0 MHz | 0.061 us | 1825 uA |
| ff, 85 C, res and cap high | no start | | | 7753 uA |
| ff, 85 C, res and cap high, 60 mV | no start | | | 4279 uA |
| tt, 85 C, res and cap high | 115.4 mV | 243.1 MHz | 0.638 us | 5413 uA |
| ss, 85 C, res and cap high | 115.3 mV | 244.4 MHz | 0.121 us | 4411 uA |

- The eleven earlier cases agree with the f3c677c table within 0.2 mV, since only the crowding term moved (321.1 MHz against 322.3 MHz).
- At 85 C with high passives the core still starts at tt and ss, with 115 mV of swing. At tt it grows slowly, and t90 is 0.64 us of the 1 us target. At ff it does not start, so the crossing stays listed in signoff/pending.
- The start-up source voltage of the chosen core is 50.53 mV by (C7) with the chip file's 5 ohm, against 48.66 mV before the operating point. At Vdd(min) at ss the prediction's supply current is 1025 uA.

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

## Two-stage startup bench

The startup deck runs in one ngspice session with a breakpoint. The short stage halts at 120 target periods (0.4 us) and is judged as a one-stage run would be, on a late window of its last 40 periods against the 40 before. Its settle tolerance is the long stage's 5% scaled to its windows, 2.78% over 40 periods against 5% over 72, so it is no looser per period. A run whose smaller gate swings above the 50 mV floor and has settled there ends, and its figures come from those windows. Every other run deletes the breakpoint, resumes to 1.2 us and is judged on today's windows (0.72 to 0.96 us and 0.96 to 1.2 us). The log gives short_osc, short_swing_mv, short_change_mv and stage (1 or 2), and snevo/startup_post.py fails a log where they are missing, garbled or do not agree.

The vmin bench runs each step for 100 target periods, its late window the last 20 and its prior window the 20 before. The saturation test of the growth fit takes the settle tolerance scaled the same way (1.39%).

We first tried a short stage of 100 periods with windows of 20. At ff its swing read 0.56 mV under the one-stage bench. The swing is the largest sample of each gate in the window, and with a step of a twentieth of the target period the sampled peak lies up to about 0.9% under the true one. At ff the sampling phase drifts slowly, so the half peak-to-peak of G1 in 20-period windows read 227.7 to 228.0 mV with two windows of 228.4 and 228.5 mV in 1.2 us, and the one-stage bench's late window held one of them. Windows of 40 periods, in a short stage of 120, read within 0.4 mV at every case of the comparison below. That agreement rests partly on where the windows fall. A late window that misses the best-sampled peak reads up to about 0.6 mV low at ff, so a row within a millivolt of its limit could read differently on the two benches.

### Comparison with the one-stage bench

`make compare-benches` (snevo/compare.py) writes both forms of both benches from one sizing record and runs them on the extracted core with the tile. The cases are every sign-off run of the startup rows that the plan names: the five corners at 100 mV, the 40 mismatch samples at ss (the sign-off's seeds 1 to 40), S1 and S2 at each corner, P1 and P2, and the vmin session at each corner. The figures below come from `python -m snevo.compare build/teg/sizing.json --core build/teg/extracted/esilro_core.spice -j 6 --out build/teg/compare` with the code of commit 5c39abe.

| figure | tolerance | largest difference, two stages less one | at |
| --- | --- | --- | --- |
| osc | identical | none differ | all 61 startup cases |
| swing | 0.5 mV | -0.391 mV | ff |
| frequency | 0.5 MHz | +0.044 MHz | ss, sample 21 |
| t90 | 2% | +0.44% | ss_high at 85 C |
| Vdd(min) | one step, 0.742 mV | 0 | every corner |
| supply current | none set | -7.1 uA | ff |

- 56 of the 61 startup cases end in the short stage. The five that go on are the four that do not start (ff at 85 C, ff_high at 60 mV and at 85 C, and P2) and ss_high at 60 mV, which holds a 22.3 mV oscillation under the floor.
- The bisected Vdd(min) is the same to the last digit at all five corners (51.19, 53.42, 55.64, 58.61 and 61.58 mV).
- The runs took 2077 s of CPU in one stage and 690 s in two, vmin sessions included. A run that ends in the short stage took 5.5 to 9.2 s of CPU (7.1 s on average) where its one-stage form took 16.4 to 28.1 s (20.6 s), a run that goes on took what it took before, and a vmin session took 44 to 51 s against 164 to 179 s.

### Sign-off with the two-stage benches

The two-core CI run at 5c39abe (`taskset -c 0,1 bash .ci/run` in a fresh clone) gives these extracted figures. The f3c677c column is that commit's CI run with the one-stage benches.

| corner | swing, f3c677c | swing, 5c39abe | frequency | t90 | B6 |
| --- | --- | --- | --- | --- | --- |
| tt | 194.6 mV | 194.65 mV | 255.58 MHz | 0.0374 us | -20.1% |
| ss | 172.5 mV | 172.51 mV | 253.52 MHz | 0.0373 us | -18.5% |
| ff | 228.5 mV | 227.78 mV | 260.59 MHz | 0.0454 us | -22.9% |
| ss_high | 153.6 mV | 153.61 mV | 249.13 MHz | 0.0427 us | -18.8% |
| ff_high | 194.9 mV | 194.90 mV | 253.79 MHz | 0.0530 us | -24.4% |

- Every row reads as before, with one exception. The sign-off's run at ff reads 0.7 mV under f3c677c's. It is not the short stage. We ran the sign-off's own deck of that run with ngspice in a copy of its run folder, with the breakpoint removed and the short stage made never to end, and it read 227.83 mV over 0.96 to 1.2 us against the short stage's 227.78 mV. We have not traced where the rest of the difference comes from. ff keeps 77.8 mV over B2, and ss_high, the tightest corner, reads the same to 0.01 mV.
- B5 starts in all 40 samples at tt, ss and ff, and the stretch rows read as before (S1 missed at ss_high and ff_high, S2 missed at 85 C at ff and ff_high, P1 173.13 mV, P2 missed).

## Vdd(min)

The vmin bench (snevo/vmin.py, the sign-off's command bench vmin) bisects VDD between 10 and 200 mV in one ngspice session a corner. It checks both ends first, then halves the bracket eight times, so it runs 10 transients of 100 target periods and reads Vdd(min) to within 0.37 mV. A step oscillates when its fitted sigma is positive, or when its envelope has settled above three times the kick before four peaks could be fitted. The startup bench's 50 mV floor plays no part. Near Vdd(min) the plateau is so small that the growth window is empty, and there the fit runs from the first peak to half the plateau.

The prediction is the sizing library's (C7) for the corner, from the sizing record. error_pct is 100 (predicted - vmin) / vmin, and B6 holds it within 40%. Both benches carry the tile's model. Extracted figures come from `signoff run signoff/esilro_teg.toml` at commit 035d561, pre-layout ones from `signoff sim signoff/esilro_teg.toml vmin --schematic` at 6b7053b.

| corner | predicted (C7) | vmin, schematic | error, schematic | vmin, extracted | error, extracted |
| --- | --- | --- | --- | --- | --- |
| tt | 43.39 mV | 48.97 mV | -11.4% | 54.90 mV | -21.0% |
| ss | 46.40 mV | 51.93 mV | -10.7% | 57.13 mV | -18.8% |
| ff | 45.19 mV | 52.68 mV | -14.2% | 59.36 mV | -23.9% |

- The prediction reads low at every corner, and more so on the extracted core, whose wiring capacitance and gate resistance the sizing does not see. B6 is met with 16% to spare at ff.
- Without the tile the extracted core bisected to 54.90, 57.13 and 58.61 mV (CI run of 1eb8994), and the schematic to 48.97, 51.19 and 51.93 mV. With the tile each figure is the same or one bisection step (0.74 mV) higher.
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
