# Snevo

Snevo is a cold-start oscillator for thermoelectric and indoor-PV harvester chips on SKY130, and the Python tool that sizes it. The circuit is the two-stage enhanced-swing inductive-load ring oscillator (ESILRO) of "On the Minimum Supply Voltage for MOSFET Oscillators" (section III), built from native NMOS devices and on-chip spirals. It starts from a 100 mV supply and drives the gates of a charge-pump multiplier.

The tool turns a frozen chip file (configs/CHIP.yaml) into a sizing record, netlists, layout and benches, with no code that names a chip. This release covers the tile, esilro, of two chips, the thermoelectric harvester's (configs/teg.yaml) and the indoor PV harvester's (configs/pv.yaml). A chip places the tile, which holds the core cell esilro_core, two spiral_l1 and two spiral_l2 cells, the leads between them, the VDD strap and the VSS tree to the spirals' shields.

## Set-up and use

On a fresh machine with the kit and the EDA tools installed, two commands do all the set-up:

| command | what it does |
| --- | --- |
| `make` | the main job for the thermoelectric chip: Python environment, sizing, netlists, layout, own layout checks and `signoff run signoff/esilro_teg.toml`; `make CHIP=pv` does the same for the PV chip |
| `make test` | the Python environment, netlists and layout, then the unit tests |

Other targets are `make sizing`, `make netlist`, `make compare-benches` (the two-stage benches against their one-stage forms on the extracted core, outside CI), `make gds` (writes esilro_core.gds, spiral_l1.gds, spiral_l2.gds and the tile's esilro.gds to build/CHIP/gds/, with the tile's port plan esilro_plan.json for make check-tile), `make extract`, `make check-layout`, `make check-spirals`, `make check-tile`, `make views` (the LEF abstracts build/CHIP/views/esilro.lef and esilro_core.lef, by Magic from the built GDS) and `make datasheet` (build/CHIP/datasheet.md from the files of the last `signoff run`, which it never reruns). `make sizing JOBS=N` runs the sizing search over the nine corners of doc/sizing.md with N workers, `make frontier JOBS=N` writes the screen's frontier of predicted swing against start-up source voltage into build/CHIP/report/frontier.md and frontier.png (the search writes it too), `make swing-cases JOBS=N` remakes the fixed list's transients in tests/cases/swing_CHIP.json, and `make crossings JOBS=N` runs the crossings study on the extracted core into build/CHIP/report/crossings.md. Every target takes CHIP=teg by default and CHIP=pv for the PV chip. `python -m snevo.sample configs/teg.yaml --every K --count N -j N` (or `--step-up H` in place of `--every`) runs pre-layout startup runs of more screened candidates than the search confirms, into build/CHIP/report/sample.md. `make netlist` and `make gds` never remake the sizing for a change to snevo/spiral.py or to the modules that only confirm the choice, so after one remove build/CHIP/sizing.json and run `make sizing`. Nothing generated is committed, and all of it lands in build/.

The project needs `signoff`, the sign-off command on the machine. Its last line decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list, signoff/pending, which CI prints first. The limits files signoff/*.limits.toml are copies of the locked specification and are never edited here.

## The block

| port | meaning |
| --- | --- |
| VDD | supply, through the strap to both L1 |
| G1, G2 | gates, the enhanced-swing outputs that drive the multiplier |
| VSS | ground, substrate, guard ring and the spirals' shields |

The tile has no enable, and nothing but its devices limits the gate swing, which grows with VDD. It is characterised at 100 mV and below only. A chip whose harvester can give more must hold the tile's VDD down or stop the ring before any device sees more than the 3.3 V rating of nfet_03v3_nvt. The multiplier's inputs on G1 and G2 see the same swing.

The core's own ports are these and the drains D1 and D2, each with one L1 to VDD and one L2 to the other stage's gate.

esilro_core holds two arrays of nfet_03v3_nvt fingers with a dummy at each end, a MIM bank on each gate and a p+ guard ring on VSS. The spirals are cells of their own (doc/spiral.md), with ports P, N and VSS. The benches simulate the extracted core with the tile's lead model and the spirals' mutual inductance (snevo/tile.py), the project's spiral model (snevo/spiral.py), the multiplier's largest allowed load on each gate, and a 20 uA, 1 ns kick into G1. The extracted core is Magic's R and C netlist from `signoff extract`, with each net's resistors reduced to a tree by snevo/reduce.py (`make extract`), since Magic's own network takes about 18 minutes of CPU a run.

## Sizing

`make sizing` searches the design space from the chip file alone (doc/sizing.md). The search's grid of lengths, finger widths and counts, MIM units and spiral geometries is in snevo/sizing.py. The (C4) frequency reads 8 to 12% above the settled one, since (C4) leaves out the gate-drain and drain capacitance (doc/device.md, section Frequency), so the search screens the band with the network's pole.

The most that the multiplier may load each gate with (gate_load in the chip file) is the chip team's figure, and the benches hold the core to it.

## Sizing library

| file | holds |
| --- | --- |
| snevo/theory.py | the paper's closed forms: (1), (7), (9), (13), (C1), (C4), (C5) and (C7) to (C9), the ESCO's (16), (17), (23), (24), (29) and (D1) to (D4), and the ring's small-signal pole |
| snevo/device.py | n, IS and VT0 of a native finger at one corner by the gm/ID method of the ACM model, and gms and gmd at any bias |
| snevo/predict.py | the predicted Vdd(min) of a sizing at one corner, by (C7) and by the ring's small-signal network |
| snevo/swing.py | the settled gate swing, frequency and supply current of a sizing at one corner, by a harmonic balance of the ring on the kit's DC grid of one finger, solved for thousands of candidates at once |
| snevo/frontier.py | the screen's predicted worst 27 C swing against the start-up source voltage, as a table and a plot |
| snevo/swing_cases.py | the generator of the fixed list's pre-layout transients that hold the swing prediction, tests/cases/swing_CHIP.json |
| snevo/corners.py | the search's nine corners and the crossings study's cases, as process, res, cap, temperature and supply |
| snevo/sample.py | pre-layout runs of screened candidates beyond the two that the search confirms, for the study of its targets |
| snevo/batch.py | startup transients of one deck over a list of corners in parallel workers, with their table |
| snevo/compare.py | the two-stage startup and vmin benches against their one-stage forms on the extracted core, outside CI |
| snevo/spiral.py | a spiral's drawn path, L, R with current crowding and the kit's sheet values, plate C, shield R and self-resonance |
| snevo/plate.py | the plate capacitance coefficients fitted to Magic's extraction, and the drawn spirals against the model |
| snevo/tile.py | the tile's floorplan, and the model of its leads, VDD strap and VSS tree and of the spirals' mutual inductance from that drawn geometry |

`make sizing` prints the predicted Vdd(min) per corner beside the lossless (13) and (C9), and writes it into the sizing record. `python -m snevo.device DEVICE --width W --length L` prints the device table of doc/device.md.

## Benches

| bench | file | prints |
| --- | --- | --- |
| startup | build/CHIP/bench/startup.sp, with snevo/startup_post.py after each run | osc, swing_mv, freq_mhz, t90_us, idd_ua, growth_ns |
| vmin | build/CHIP/bench/vmin.sp, run by snevo/vmin.py as a command | vmin_mv, predicted_mv, error_pct |
| op | build/CHIP/bench/op.sp | stage_id_ua |

`make netlist` writes the decks. The startup deck judges a short stage of 120 target periods first and ends there when the run has settled above the 50 mV floor. Every other run goes on to 1.2 us in the same ngspice session and is judged as a one-stage run (doc/esilro_teg.md, section Two-stage startup bench). snevo/growth.py fits the envelope growth rate of a kicked run to the peaks of its differential gate voltage, and both benches use it. The vmin bench bisects VDD from 10 to 200 mV on the sign of that rate, ten transients of 100 target periods in one ngspice session a corner. `python -m snevo.vmin build/teg/bench/vmin.sp build/teg/sizing.json --corner tt` runs it outside the sign-off, and `--core` puts the extracted netlist in place of the schematic. `python -m snevo.bench build/teg/bench/startup.sp --corner tt --folder DIR` does the same for one startup run, and `--kick-ua` changes the kick for studies.

## Layout

| file | draws |
| --- | --- |
| snevo/layout/layers.py | layer numbers and rule values from the kit's Magic technology file and KLayout deck |
| snevo/layout/fet_array.py | a native FET array with its dummy fingers |
| snevo/layout/guard_ring.py | the p+ tap ring |
| snevo/layout/mim_bank.py | a cap_mim_m3_1 bank |
| snevo/layout/core.py | esilro_core |
| snevo/layout/check.py | the own check: a closed p+ ring on VSS around every native device, and a dummy at both ends of each array |
| snevo/layout/spiral.py | spiral_l1 and spiral_l2, each on met5 over met4 with a met3 underpass and a patterned shield |
| snevo/layout/spiral_check.py | the own check that stands in for the spirals' LVS: P and N joined by one path of the spiral's metal, no turn on the next, the shield apart from both and open round the winding, via4 rows along every side, P outside and N inside |
| snevo/layout/tile.py | esilro, the tile: the core and four spirals placed by snevo/tile.py, the leads and strap on met4 and met5, the VSS tree on met2 and met3 |
| snevo/layout/tile_check.py | the own check that stands in for the tile's LVS: the core and each spiral cut out as black boxes, their cell types and the nets at their pins against the tile's schematic, and each port label on the lead that the tile's plan gives its port |

## Views

| view | source | built by | judged by |
| --- | --- | --- | --- |
| build/CHIP/views/esilro.lef, esilro_core.lef | views/lef.tcl, a Magic script | `make views` | signoff's lef check |
| esilro and esilro_core xschem symbols | views/esilro.sym, views/esilro_core.sym, one pair for both chips | committed as they are | tests/test_symbols.py, against each chip's built .subckt |
| build/CHIP/datasheet.md | snevo/datasheet.py | `make datasheet`, after `signoff run` | tests/test_datasheet.py; CI prints its table of rows |

doc/views.md gives the pins, the symbols and what the datasheet holds. The Verilog-A model is not built yet.

## Documents

| document | holds |
| --- | --- |
| doc/esilro_teg.md | the thermoelectric core's sizing, its tile, its start-up figures and Vdd(min), pre-layout and extracted, and the growth-rate fit |
| doc/esilro_pv.md | the PV core's sizing, its extracted figures with their margins, its crossings and what it misses |
| doc/device.md | the native devices' ACM parameters per corner, and the predicted Vdd(min) of the current sizing |
| doc/spiral.md | the spiral cells, their model and figures, the capacitance against Magic, and the geometries tried |
| doc/design_review.rst | the project's table of the faults found in the plan, with the fix and the test or run for each |
| doc/ci_budget.md | the measured CPU time of the benches and of CI |
| doc/views.md | the LEF abstracts, the xschem symbols and the datasheet of each chip's tile |

## Tests and CI

`make test` runs the unit tests in tests/ over JOBS workers of pytest's xdist plugin (2 by default), each test in its own run folder. Inputs that the project writes are in tests/cases/, files taken from elsewhere in tests/fixtures/, and the planted faults in tests/faults/. `.ci/run` installs what it uses, runs the tests, builds every layout and netlist of both chips from source, fails where the build touched a file outside build/, and runs `signoff run` whole on each chip's configuration, the thermoelectric chip first. After each sign-off it writes the chip's datasheet and prints its table of rows.
