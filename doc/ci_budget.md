# CI budget

CI has 60 minutes on a 2-core machine. We budget CPU time, since signoff spreads its ngspice runs over the cores it has and every run uses one thread. The figures below were measured on an 8-core machine of the same kind.

## Measured

| what | command | commit | CPU | wall, 8 cores |
| --- | --- | --- | --- | --- |
| one extracted startup run, reduced netlist (605 resistors) | `python -m snevo.bench build/teg/bench/startup.sp --corner tt --core build/teg/extracted/esilro_core.spice --folder build/work/reduced_tt` | a4ce7d2 | 13 s | 13 s |
| one extracted startup run, Magic's network (17225 resistors) | the same with `--core build/teg/extracted/esilro_core.magic.spice` | a4ce7d2 | 1115 s | 1115 s |
| the sizing with its device sweeps and small-signal runs at three corners, cache empty | `python -m snevo.sizing configs/teg.yaml build/teg/sizing.json` | 6175963 | 2 s | 1 s |
| one pre-layout startup run, schematic | `python -m snevo.bench build/teg/bench/startup.sp --corner tt --folder build/work/pre_tt` | ac9365b | 4 s | 4 s |
| the unit tests | `make test` | ac9365b | 24 s | 18 s |
| the whole sign-off of the thermoelectric core | `signoff run signoff/esilro_teg.toml` | ac9365b | 1673 s | 235 s |
| the whole CI job, in a fresh clone with an empty HOME | `bash .ci/run` | ac9365b | 1830 s | 339 s |
| the same on two cores | `taskset -c 0,1 bash .ci/run` | 8df828c | 1814 s | 947 s on 2 cores |
| the whole CI job, after the sizing library landed | `bash .ci/run` | 4176905 | 1678 s | 291 s |
| the unit tests, with the growth-rate and vmin tests (their ngspice runs are on the schematic) | `python -m pytest -q tests` | 39b77c5 | 84 s | 79 s |
| the vmin bench at ss on the extracted core, ten transients in one session | `python -m snevo.vmin build/teg/bench/vmin.sp build/teg/sizing.json --corner ss --core build/teg/extracted/esilro_core.spice --folder build/work/vmin_ss` | fcc1127 | 79 s | 78 s |
| the whole sign-off of the thermoelectric core, with B6 | `signoff run signoff/esilro_teg.toml` | fcc1127 | 1848 s | 287 s |
| the whole CI job, with the vmin bench | `bash .ci/run` | 39b77c5 | 1891 s | 398 s |
| the same on two cores | `taskset -c 0,1 bash .ci/run` | 39b77c5 | 1925 s | 1035 s on 2 cores |
| the whole sign-off, with the spiral cells (DRC of three cells 11 s, LVS 3 s, pex 2 s wall) | `signoff run signoff/esilro_teg.toml` | 1eb8994 | 1861 s | 296 s |
| the whole CI job, with the spiral cells | `bash .ci/run` | 1eb8994 | 2008 s | 441 s |
| the same on two cores | `taskset -c 0,1 bash .ci/run` | 72e1b63 | 2067 s | 1123 s on 2 cores |
| the whole sign-off, with the tile (DRC of four cells 47 s, LVS 4 s, pex 10 s wall) | `signoff run signoff/esilro_teg.toml` | 035d561 | 2232 s | 426 s |
| the whole CI job, with the tile (unit tests 181 s wall) | `bash .ci/run` | e0a51b7 | 2606 s | 657 s |
| the same on two cores | `taskset -c 0,1 bash .ci/run` | 5f84574 | 2602 s | 1381 s on 2 cores |
| one extracted startup run, rows of 10 um (336 transistors, 1107 resistors) | `python -m snevo.bench build/teg/bench/startup.sp --corner tt --core build/teg/extracted/esilro_core.spice --folder build/work/reduced_tt` | 1a98594 | 30.5 s | 30.7 s |
| one extracted startup run, rows of 13.3 um (252 transistors, 857 resistors) | the same | f3c677c | 19.4 s | 19.6 s |
| the sizing search's screen, device runs cached, one worker | `sizing.screen` called with one worker | 1a98594 | 173 s | 173 s |
| eleven pre-layout startup runs of the searched sizing, one worker | `python -m snevo.batch build/teg/rank_63/bench/startup.sp -j 1 --out DIR` | 1a98594 | 87 s | 88 s |
| the search's vmin session at ss, pre-layout, ten steps | `sizing.bisect` on build/teg/rank_63 | 1a98594 | 61 s | 61 s |
| the whole CI job on two cores, with the search, five corners and rows of 13.3 um (464 tests in 345 s, sign-off spec 2158 s and faults 232 s) | `taskset -c 0,1 bash .ci/run` in a fresh clone with an empty HOME | f3c677c | 5641 s | 3107 s on 2 cores |
| one extracted startup run at tt, two-stage bench, ending in the short stage | `python -m snevo.bench build/teg/bench/startup.sp --corner tt --core build/teg/extracted/esilro_core.spice --folder build/work/new_tt` | 5c39abe | 7.5 s | 7.0 s |
| the vmin bench at tt on the extracted core, ten transients of 100 target periods | `python -m snevo.vmin build/teg/bench/vmin.sp build/teg/sizing.json --corner tt --core build/teg/extracted/esilro_core.spice --folder build/work/vmin_new_tt` | 5c39abe | 51 s | 50 s |
| the bench comparison, 61 startup cases and five vmin sessions in both forms | `python -m snevo.compare build/teg/sizing.json --core build/teg/extracted/esilro_core.spice -j 6 --out build/teg/compare` | 5c39abe | 2077 s one-stage, 690 s two-stage | 473 s on 6 cores |
| the unit tests, serial and over two xdist workers, on two cores | `taskset -c 6,7 python -m pytest -q tests`, then with `-n 2 --dist loadscope` | 5c39abe less its test of the comparison | 187 s, 192 s | 172 s, 98 s |
| the Python environment, the search and the build, each on two cores in a fresh clone | `taskset -c 2,3 make CHIP=teg venv`, then `sizing JOBS=2` and `build JOBS=2` | 5c39abe | 22 s, 324 s, 14 s | 23 s, 199 s, 13 s |
| the whole CI job on two cores, two-stage benches (508 tests in 93 s, sign-off spec 659 s and faults 149 s) | `taskset -c 0,1 bash .ci/run` in a fresh clone with an empty HOME | 5c39abe | 2117 s | 1150 s on 2 cores |
| the sizing search's screen with the operating point, device runs cached, one worker | `sizing.screen` called with one worker, `taskset -c 7` | d93a275 | 202 s | 202 s |
| the whole CI job on two cores, with the operating point and up to six confirmations (563 tests in 109 s, sign-off spec 800 s and faults 183 s) | `taskset -c 0,1 bash .ci/run` in a fresh clone with an empty HOME and shared/ beside it | d93a275 | 2740 s | 1488 s on 2 cores |
| the PV chip's crossings, 13 extracted startup runs | `make CHIP=pv crossings JOBS=4` | c84d328 | 78 s | 33 s |
| the whole CI job on two cores with both chips (596 tests in 119 s; thermoelectric spec 818 s and faults 169 s, PV spec 394 s and faults 109 s) | `taskset -c 0,1 bash .ci/run` in a fresh clone with an empty HOME and shared/ beside it | c84d328 | 4357 s | 2386 s on 2 cores |
| the LEF of both cells, thermoelectric and PV chip | `taskset -c 0,1 make CHIP=... views -o gds` after the run below | 4c9c854 | 45 s and 25 s | 45 s and 25 s |
| the whole CI job on two cores with both chips' views and datasheets (665 tests in 142 s; thermoelectric spec 844 s and faults 187 s, PV spec 401 s and faults 124 s) | `taskset -c 0,1 bash .ci/run` in a fresh clone with an empty HOME and shared/ beside it | 4c9c854 | 4459 s | 2537 s on 2 cores |
| the same, with no other run on the machine (665 tests in 83 s; thermoelectric spec 512 s and faults 125 s, PV spec 248 s and faults 72 s) | the same | 79925f9 | 2735 s | 1507 s on 2 cores |

| the sizing search's screen with the swing stage, device runs and grids cached, one process, thermoelectric and PV chip | `sizing.screen` called with one worker, `taskset -c 5` and `taskset -c 4` | ff303cd | 211.3 s and 189.8 s, of which the swing stage 40.1 s and 37.3 s | the same |
| the sizing search with the swing stage, from a build folder without the device runs, one chip on each pair of cores | `taskset -c 0,1 make CHIP=teg sizing JOBS=2` and `taskset -c 2,3 make CHIP=pv sizing JOBS=2` | c870f31 | 639 s and 525 s | 391 s and 322 s on 2 cores |
| the same two searches in the two-core CI run below, from the files' times | `taskset -c 0,1 bash .ci/run` | ff303cd | | 320 s and 262 s on 2 cores |
| the whole CI job on two cores with the swing prediction (748 tests in 159 s; thermoelectric spec 744 s and faults 168 s, PV spec 380 s and faults 112 s), other runs of ours on some of the other cores | `taskset -c 0,1 bash .ci/run` in a fresh clone with an empty HOME and shared/ beside it | ff303cd | 4203 s | 2262 s on 2 cores |

The reduced netlist is what makes the budget. A sign-off on Magic's own network would need about 132 x 1115 s, some 41 hours of CPU. The accuracy of the reduction is in doc/esilro_teg.md.

## Runs per row

| item | runs | note |
| --- | --- | --- |
| B1 to B4, S3 | 5 | one startup run per corner, shared by the rows |
| B5 | 120 | 40 mismatch samples at tt, ss and ff, each ending in the short stage |
| S1 | 5 | 60 mV at each corner |
| S2 | 10 | -40 C and 85 C at each corner |
| P1, P2 | 2 | ss_high at -40 C, and ff_high at 85 C and 60 mV |
| B6 | 50 | ten transients of 100 target periods in one ngspice session per corner, 44 to 51 s of CPU a session |
| faults | 15 | native_w_third and native_w_third_swing run their row at five corners after a rebuild of netlists, layout and extraction, and spiral_q_halved runs B1 at five corners after `make netlist`. The other entries run DRC, LVS, the own checks and `make check-tile` or `make check-spirals` on their builds, with no simulation |
| sizing search | 54 and one vmin session | pre-layout, once before the tests, after the screen and the device sweeps at five process and temperature pairs and 36 DC grid runs. It confirms up to three candidates of each of its two groups, nine runs each, and the thermoelectric chip's search confirms all six |

That is 157 extracted startup runs and 50 vmin steps a chip. ss_high and ff_high added 16 startup runs and 20 vmin steps to the 141 and 30 of the three locked corners.

With the one-stage bench an extracted run took 19.4 s of CPU at tt, so B5 alone took about 2330 s, the vmin sessions about 920 s and the other startup runs about 720 s. With the two-stage bench a run that settles above the floor ends after 120 target periods, 7.1 s on average in the comparison (doc/esilro_teg.md, section Two-stage startup bench). Of the sign-off's runs, only those that do not start or stay under the floor go on to 1.2 us, and they cost what they did before (11 to 15 s). These are S1 at ss_high and ff_high, S2 at 85 C at ff and ff_high, and P2. B5 then takes about 850 s of CPU, the vmin sessions about 230 s and the other startup runs about 290 s.

Rows of 13.3 um made the extracted core larger (252 transistors against 168 before the gate wiring was mended), and an extracted run at tt went from 14.8 s to 19.4 s of CPU. Rows of 10 um would have taken 30.5 s. The sign-off of the locked and crossing corners with rows of 10 um used about 6000 s of CPU (`signoff run` at 1a98594 on 8 cores, with other runs beside it), which would not have fit two cores. `make crossings` and `python -m snevo.sample` are not in CI.

## Both chips on two cores

`taskset -c 0,1 bash .ci/run` in a clean clone of c84d328, with an empty HOME and shared/ beside it, took 2386 s, 39.8 minutes, and ended with both sign-offs OPEN on listed rows only. No other run of ours used cores 0 and 1 during it. From the files' times in the run:

| part | wall time on two cores |
| --- | --- |
| set-up and the Python environment | about 1 minute |
| thermoelectric search, from the device sweeps to the record | 6.0 minutes |
| thermoelectric build, extraction and own checks | 0.7 minutes |
| PV search | 5.1 minutes |
| PV build, extraction and own checks | 0.3 minutes |
| the tests | 2.2 minutes |
| thermoelectric sign-off | 16.3 minutes |
| PV sign-off | 8.4 minutes |

- The PV sign-off costs about half the thermoelectric one. Its core has 16 fingers a stage against 40, and its runs have 0.1 ns steps against 0.17 ns.
- The runs that take the time, first to last, are the thermoelectric sign-off (B5's 120 mismatch runs most of it), the two searches, the PV sign-off and the tests.
- 20 minutes are left for the views, the Verilog-A model, its characterisation runs and the multiplier. The ESCO variant on both chips, at about 14 and 7 minutes, would not fit beside them.

## Views on two cores

The two-core job took 2537 s at 4c9c854 against 2386 s at c84d328, 151 s more, and ended with both sign-offs OPEN on listed rows only.

- The LEF takes 70 s for the two chips, one Magic run a cell, most of it on the tile.
- The tests took 23 s more for 69 more tests, among them the LEF tests' Magic runs and the symbols' xschem runs. We did not time them one by one.
- The datasheet takes under a second a chip, and signoff's lef check under 10 s.
- The fault entries took 18 s more on the thermoelectric chip and 15 s more on the PV chip, where tile_g1_label_on_g2 rebuilds the layout and runs make check-tile. The rest is the spread of the sign-off's spec runs from one run to the next.
- 17.7 minutes are left for the Verilog-A model, its characterisation runs and the multiplier.

The same job at 79925f9, whose only change to what runs is a comment line of views/lef.tcl, took 1507 s with no other run on the machine. At 4c9c854 a whole CI job of ours ran on the other six cores beside it, and at c84d328 other runs of ours did. Its CPU time fell from 4459 s to 2735 s with the same work, so we read a busy machine as slowing each core by about 60%. We keep the slower figures as the budget, since a CI machine may be shared too.

## The swing stage

The search's screen now predicts the settled swing of every candidate that starts at the 27 C corners, about 19,000 a chip at seven corners each (doc/sizing.md, section Swing prediction).

- The swing stage took 40.1 s of CPU for the thermoelectric chip's 19,226 candidates and 37.3 s for the PV chip's 18,757, about 0.3 ms a candidate and corner, inside screens of 211.3 s and 189.8 s in one process (first table). The screen without it took 202 s on the thermoelectric chip at d93a275. The pole's Newton steps without their argument check, the (C4) frequency kept once a stage and one item a task for the search's workers pay for most of the stage, with every screened figure as it was.
- The search also makes 36 DC grid runs a chip, one for each of the 12 geometries with candidates to predict at the three 27 C process pairs, about 0.6 s of CPU each, two more for each confirmed candidate's record at -40 C and 85 C, and a lead table of one tile plan a pair of spirals, 529 and 361 pairs at about 20 ms each.
- On two cores the searches took 391 s and 322 s when both ran at once on separate pairs of cores at c870f31, before the workers took one item a task, and 320 s and 262 s in the two-core CI run of ff303cd, within the six minutes a chip that the plan allows. The search took 6.0 and 5.1 minutes in the two-core CI run of c84d328.
- That CI job took 2262 s, 37.7 minutes, and ended with both sign-offs OPEN on listed rows only. Other runs of ours (the fixed list's error reports, the screen's CPU measurement and a run of two test modules) used other cores during its first 11 minutes, so we read it against the busy run of 4c9c854 (2537 s), not the quiet one of 79925f9 (1507 s).

## Projection

On two cores the whole CI job with the thermoelectric chip took 1488 s, 25 minutes, at d93a275, and 1150 s at 5c39abe. At d93a275 the search took about 5.5 minutes from the device sweeps to the record, since it now confirms six candidates and its screen takes 202 s of CPU against 173 s. The sign-off took about 16 minutes. Other runs of ours shared the machine with that job and may have run on its two cores, so its sign-off figures (spec 800 s against 659 s) may read high. The rest of this section was written from the run at 5c39abe.

On two cores the whole CI job with the thermoelectric chip took 1150 s, 19 minutes, at 5c39abe, against 3107 s at f3c677c. From the files' times in the run, the set-up took under 1 minute, the sizing search about 4, the build, the own layout checks and the tests about 2, and the sign-off about 13 (spec 659 s, faults 149 s, DRC 49 s and pex 47 s of the sign-off's own figures). The search and the tests run before the sign-off, so the job is the sum of the parts.

For the rest of the release we projected from these parts before the PV core was built, and the multiplier and the ESCO variant are still not built.

- The PV chip. Its short stage has the same 120 target periods and so the same count of steps, and its long runs have 600 periods in 1.2 us against 360. If its extracted core costs what this one does a step, its search, build, tests and sign-off take about 19 minutes, and the two chips about 38. If it costs a quarter, as the plan's 200 um of width a stage against our 1600 um suggests, the PV chip takes about 8 minutes and the two chips about 27. Measured at c84d328 (section Both chips on two cores), the PV chip's search, build and sign-off took 13.8 minutes and the two chips 39.8, inside the projection.
- The multiplier bench. 25 runs of 20 us a chip at a tenth of the target period a step. We timed one stand-in run outside the project (a four-stage Dickson of native devices driven by two sine sources at tt, 20 us with a step of 0.33 ns), which took 1.7 s of CPU. With the compiled Verilog-A model in place of the sources we expect a few seconds a run, under 2 minutes a chip on two cores. The characterisation runs of the model (about 15 short runs a chip) add about 1 minute a chip.
- The ESCO variant. A second core on each chip with its own sign-off. At this core's cost it adds about 14 minutes a chip (sign-off and its fault builds, without a second search), and about 4 on a PV core of a quarter of the cost.

Both ESILRO chips with the multiplier then take 31 to 44 minutes, and the ESCO variant on both chips brings the total to 49 to 72 minutes, over the 60 at the high end. The runs that take the time, first to last, are these.

- B5's 120 mismatch runs, about 850 s of CPU a chip on the thermoelectric core.
- The sizing search, about 4 minutes of wall time on two cores at 5c39abe and 5.5 at d93a275.
- The vmin sessions, about 230 s of CPU a chip.
- The fault builds and DRC, about 200 s of wall time a chip.
- The tests, 93 s on two cores.
