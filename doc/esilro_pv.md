# ESILRO tile and core, indoor PV chip

The PV chip places the same tile as the thermoelectric chip (doc/esilro_teg.md), sized from configs/pv.yaml by the same code. The chip file asks for 500 MHz +/-35%, allows spirals of 600 um at most, puts 0.3 pF and 30 kohm on each gate and has a 50 ohm source. `make CHIP=pv` sizes, writes, draws, extracts and checks the core, its spirals and its tile into build/pv/, and `signoff run signoff/esilro_pv.toml` signs them off. No module names a chip (tests/test_chips.py). Like the thermoelectric tile, this one has no enable and is characterised at 100 mV and below only, so the chip must hold its VDD down or stop the ring within the devices' rating that doc/esilro_teg.md gives.

The PV core does not meet B2. It swings 134.8 mV at ss and 124.1 mV at ss with high passives, against 150 mV. signoff/pending lists the row with its figures, and section Swing gives four attempts at more swing.

## Ports

| port | meaning | layer |
| --- | --- | --- |
| D1, D2 | drains | met4 pad, 16.3 um x 44.6 um |
| G1, G2 | gates, the outputs to the multiplier | met4 pad, 14.0 um x 4.9 um |
| VSS | ground, substrate and tap ring | met4 column down the middle |

## Sizing

The search in the two-core CI run of commit c84d328 (`make CHIP=pv build` in `.ci/run`) screened 350,892 candidates over 27 device geometries and 19 spirals. 1,999 were predicted to start at all nine corners and 18,757 at the 27 C corners. The search confirmed three of each group, none met the targets, and it took the nearest, rank 17.

| item | value |
| --- | --- |
| device | nfet_03v3_nvt, L = 0.6 um |
| fingers a stage | 16 of 40 um, with a dummy at each end as on the thermoelectric core |
| MIM bank a gate | none |
| L1 | 600 um outer, 4 turns of 28 um, 13.5 nH, 7.0 ohm with crowding at 540.7 MHz, 3.1 pF of plate, self-resonance 1098 MHz |
| L2 | 400 um outer, 8 turns of 12 um, 26.4 nH, 14.5 ohm with crowding, 1.8 pF of plate, self-resonance 1023 MHz |
| gate load | 0.3 pF and 30 kohm on each gate, the most that the chip file allows |
| cell | 48.44 um x 52.59 um, 2547 um2 |
| start-up source voltage | 77.43 mV by (C7) with 50 ohm |
| Vdd(min) at ss, pre-layout | 57.87 mV bisected, 51.45 mV by (C7) |

Both spirals resonate above the 1 GHz that a 500 MHz target asks for (design review row 31). The search keeps only spirals that the model puts above twice the target, so the shortfall that the plan feared did not arise. The self-resonance is the project's model's, from the plate capacitance fitted to Magic and the spiral's inductance, and no field solver was used.

## Extracted figures

`signoff run signoff/esilro_pv.toml` in the two-core CI run of commit c84d328 (`taskset -c 0,1 bash .ci/run` in a clean clone) gave, extracted with the tile at 100 mV:

| corner | swing (B2, over 150 mV) | frequency (B3, to the nearer edge of 325 to 675 MHz) | t90 | Idd | Vdd(min) bisected | by (C7) | B6 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 171.9 mV (+21.9) | 419.0 MHz (94.0) | 0.029 us | 1771 uA | 57.87 mV | 45.91 mV | -20.7% |
| ss | 134.8 mV (-15.2) | 411.1 MHz (86.1) | 0.031 us | 1341 uA | 62.32 mV | 51.45 mV | -17.4% |
| ff | 209.7 mV (+59.7) | 422.4 MHz (97.4) | 0.033 us | 2133 uA | 59.36 mV | 46.07 mV | -22.4% |
| ss_high | 124.1 mV (-25.9) | 407.5 MHz (82.5) | 0.034 us | 1372 uA | 66.04 mV | 55.41 mV | -16.1% |
| ff_high | 188.4 mV (+38.4) | 417.9 MHz (92.9) | 0.036 us | 2199 uA | 63.07 mV | 49.45 mV | -21.6% |

- B1, B3 and B4 are met at every corner. B5 starts in all 40 samples at tt, ss and ff.
- B2 is missed at ss and ss_high.
- B6 is met with 17.6% or more to spare. The bisection reads 10.6 to 13.6 mV above (C7), where the thermoelectric core read 8.0 to 12.3 mV above it. Pre-layout the search's bisection at ss reads 57.87 mV against 51.45 mV, -11.1%, so the extracted wiring adds about 4.5 mV at ss.
- Stretch rows. S1 (60 mV) is missed at every corner. S2 is missed at 85 C at ff_high. P1 reads 122.7 mV and P2 is missed. S4 is met with 2547 um2.

From the pre-layout runs to the extracted core the swing loses 15.1 mV at ss and 14.1 mV at ss_high, and 25 to 31 mV at tt, ff and ff_high. The thermoelectric core lost about 18 mV at ss and ss_high.

## Swing

The search ranks on the start-up source voltage, and with 50 ohm in the source the current weighs ten times what it does on the thermoelectric chip. Its best-ranked candidates are therefore small cores of 16 fingers, and none it confirmed swings 185 mV pre-layout. We made four attempts, each with pre-layout transients at the nine corners of the search or, in the last, at ss, ss_high and tt.

| attempt | candidates | best at ss | best at ss_high | starts at ff, 85 C, high passives |
| --- | --- | --- | --- | --- |
| the search's own six confirmations | ranks 5, 17, 21, 2002, 2006 and 2008 | 149.9 mV (rank 17) | 138.2 mV (rank 17) | rank 17 only |
| drawable candidates of the first group whose network pole has a real part of at least 0.15 of its imaginary part at every 27 C corner | ranks 24 and 62, 24 fingers | 158.1 mV (rank 62) | 148.2 mV (rank 24) | neither |
| the drawable candidates with the largest such ratio at their worst 27 C corner | ranks 17210 and 14564, 48 and 32 fingers with four MIM units | 129.0 mV (rank 14564) | 122.1 mV (rank 14564) | neither |
| in the ranking's order, the first 12 drawable candidates whose drain-to-gate step-up at ss_high is 3.0 or more (`python -m snevo.sample configs/pv.yaml --step-up 3.0 --count 12 --corners ss,ss_high,tt -j 6`) | ranks 261 to 894, 16 to 32 fingers | 185.4 mV (rank 659) | 166.3 mV (rank 659) | not run |

The second and third attempts ran the search's own screen and confirmation (sizing.screen and sizing.confirm) from a script outside the project, with the code of commit 808e71e and configs/pv.yaml, so the product's search is unchanged by them. The fourth ran with the code of c84d328.

- On the candidates of both chips, the settled swing tends to follow the gate gain of the L2 network at the pole, |1/(1 + s L2 Y)| with Y the gate node's admittance, times the drain's swing. The drain's swing in turn grows with that ratio, the network's growth per radian, from about 0.75 of the operating point at 0.03 to 2.3 times it at 0.24.
- The fastest-growing candidates have 4-turn L2 spirals with a gate gain of 1.3 to 1.4, so they swing less than rank 17 with its gain of 1.7.
- A core that swings more needs both, and the drawable ones we found draw more current, which the 50 ohm source penalises.

The fourth attempt found the best core. Rank 659 has 24 fingers of 40 um at 0.6 um, no MIM, L1 450 um with 4 turns of 28 um and the chosen core's L2, and needs 100.96 mV of start-up source voltage against 77.43 mV. We drew and extracted it in a scratch build (`make CHIP=pv BUILD=build/pv659 netlist gds extract check-layout check-tile crossings` with its record in place, at c84d328). Both own checks passed, and the startup bench gave:

| case | swing | frequency | Idd |
| --- | --- | --- | --- |
| tt | 174.9 mV | 418.3 MHz | 2947 uA |
| ss | 158.9 mV | 422.6 MHz | 2328 uA |
| ff | 194.2 mV | 417.8 MHz | 3637 uA |
| ss, res and cap high | 140.5 mV | 419.3 MHz | 2353 uA |
| ff, res and cap high | 172.0 mV | 412.0 MHz | 3717 uA |
| ff, 85 C, res and cap high | no start | | 5794 uA |

- It meets B2 at tt, ss and ff, the locked corners, and misses it at ss with high passives by 9.5 mV. Extraction took 26 mV from it at ss and ss_high.
- B2 would stay listed with either core, since ss with high passives is a corner of the chip's configuration.
- The search keeps rank 17, since its targets and ranking are the plan's and a step-up term in the screen would move the thermoelectric chip's choice as well. That term is what the next sizing change should try, on both chips.

## Crossings

`make CHIP=pv crossings JOBS=4` with the code of commit c84d328 gives, on the extracted core with the tile:

| case | swing | frequency | t90 | Idd |
| --- | --- | --- | --- | --- |
| tt | 171.9 mV | 419.0 MHz | 0.029 us | 1771 uA |
| ss | 134.8 mV | 411.1 MHz | 0.031 us | 1341 uA |
| ff | 209.7 mV | 422.4 MHz | 0.033 us | 2133 uA |
| ss, res and cap high | 124.1 mV | 407.5 MHz | 0.034 us | 1372 uA |
| ss, res and cap low | 147.1 mV | 415.6 MHz | 0.028 us | 1317 uA |
| ff, res and cap high | 188.4 mV | 417.9 MHz | 0.036 us | 2199 uA |
| ff, res and cap low | 229.8 mV | 426.2 MHz | 0.030 us | 2048 uA |
| ss, -40 C, res and cap high | 122.7 mV | 418.8 MHz | 0.096 us | 749 uA |
| ss, -40 C | 128.5 mV | 419.1 MHz | 0.081 us | 738 uA |
| ff, 85 C, res and cap high | no start | | | 3933 uA |
| ff, 85 C, res and cap high, 60 mV | no start | | | 2102 uA |
| tt, 85 C, res and cap high | 110.4 mV | 403.7 MHz | 0.164 us | 2651 uA |
| ss, 85 C, res and cap high | 100.8 mV | 403.2 MHz | 0.076 us | 2127 uA |

- Every case at 27 C starts, and every case at ss or at 85 C swings under 150 mV.
- Pre-layout the core started at ff, 85 C with high passives (169.4 mV), and extracted it does not, at 100 mV or at 60 mV. The hot native's drop through L1 and the extracted wiring take the rest of its margin, as on the thermoelectric core.
- signoff/pending lists the crossings (snevo:crossings:pv).

## Windows at 500 MHz

- The short stage of the startup bench and the vmin steps are counted in target periods, 120 and 100, so at 500 MHz they last 0.24 and 0.2 us. The time step is a twentieth of the target period, 0.1 ns.
- The long stage keeps 1.2 us with its windows from 0.72 and 0.96 us. It holds the slowest starts, whose envelope does not scale with the target frequency (t90 of 0.64 us at tt, 85 C on the thermoelectric core).
- The kick is the same 20 uA for 1 ns in every run, and its window closes one target period after the kick.
- tests/test_growth.py runs each synthetic case of the growth fit at 500 MHz as well as at 225 MHz, with the case's shape kept in periods and the bench's windows in time.

## The tile on a small core

The first PV tile failed make check-tile with D1 shorted to G1 and D2 to G2. Each L2 drop ran down over the core on met5, centred on its drain pad, and where it crossed the gate pad's height it overlapped the end of the gate lead, which enters the gate pad from outside, by 25 nm. On the thermoelectric core the gate pads are wider and the gap was 6.7 um. The tile now places each drop at least the lead spacing (3 um) from the gate lead's end and narrows it where the drain pad is too narrow, and a plan that leaves less than twice met5's spacing is refused (tests/test_tile.py). The thermoelectric tile is unchanged, and its search chose the same core with the new plan.

## Faults on the PV chip

Every fault entry of signoff/esilro_common.toml runs on both chips, with its build and command naming the configuration's chip.

- native_w_third leaves 6 fingers of 16. Its drain pad, 7.4 um wide, takes no L2 lead, so the fault's build stops at the tile's plan. signoff counts a failed build as no catch, and both of its entries are listed.
- l2_tap_short_swing stays listed for the same tool reason as on the thermoelectric chip.
- spiral_q_halved fails B1 at all five corners, poly_space_cut fails DRC and l2_tap_short fails LVS, each on the PV core's build, and the own-check faults are caught as on the thermoelectric chip. The CI run of c84d328 caught 11 of the 14 entries on the PV chip.

## Not done

- B2 and the crossings at ss and 85 C are missed, as above.
- The PV core was not compared with Magic's full R and C network, and the reducer's check was made on the thermoelectric core only.
