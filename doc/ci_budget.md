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

The reduced netlist is what makes the budget. A sign-off on Magic's own network would need about 132 x 1115 s, some 41 hours of CPU. The accuracy of the reduction is in doc/esilro_teg.md.

## Runs per row

| item | runs | note |
| --- | --- | --- |
| B1 to B4, S3 | 3 | one startup run per corner, shared by the rows |
| B5 | 120 | 40 mismatch samples at tt, ss and ff |
| S1 | 3 | 60 mV at each corner |
| S2 | 6 | -40 C and 85 C at each corner |
| B6 | 30 | ten transients in one ngspice session per corner, about 7.8 s each on the extracted core, since the session saves only the two gate voltages |
| faults | 9 | native_w_third and native_w_third_swing run their row at three corners, after a rebuild of sizing, netlists, layout and extraction. spiral_q_halved runs B1 at three corners after `make netlist`, and spiral_q_halved_model runs the spiral model's hand-calculation tests. poly_space_cut runs DRC and l2_tap_short LVS, both on all four cells, the two layout faults run the own check, and the two tile faults run `make check-tile` after `make gds`. l2_tap_short_swing stops at its build |

That is 141 startup runs and 30 vmin steps a chip, about 1900 s of CPU, and most of the sign-off's time. The spiral cells add two drawn cells to DRC, LVS and pex, the unit tests of the spiral model, layout and check, and `make check-spirals`, together under 2 minutes of CPU. The tile adds a fourth cell to DRC, whose two decks take about 36 s more wall time, the same again in poly_space_cut's build, a failing LVS and pex of the tile (about 10 s), the tile's tests (the stand-in check and its fault builds about 10 s, the lead model's Magic comparison 2 s), and 13 own checks and builds in the fault entries, together about 5 minutes of CPU. One extracted startup run at tt took 12.1 s of CPU with the tile's model and 13.0 s without it (`python -m snevo.bench` on build/teg/bench/startup.sp and on the study's design_without_leads deck, at 28f14be), so the lead model costs nothing that we could measure. The spiral check's loop, via4 and port duties add about 0.3 s a cell, and their three fault entries each rebuild the layout and run `make check-spirals`, about 2.4 s of wall time and 4.4 s of CPU each (timed on a patched copy with /usr/bin/time), under 15 s in all. The batch runner's tests add two extracted startup runs at ss with cold high passives (about 13 s of CPU each, by snevo.batch's own progress lines), and the temperature tests of the spiral and lead models a handful of ngspice operating points. The sizing search now runs once in CI, inside `make build` before the tests: its screen took 4.0 minutes of CPU on 8 workers, and its 18 pre-layout startup runs and one vmin session run besides (doc/sizing.md, section Run time). The ff_high corner adds a startup run, a vmin session, the stretch runs and the fault rows there. We have not yet measured the whole job on two cores with these. `make crossings` is not in CI.

## Projection

On two cores the whole CI job with the thermoelectric chip and its tile took 23 minutes, and the cores were busy 94% of the time. For two chips we expect about 2 x 2230 s of sign-off and about 400 s of set-up, tests and builds, some 4860 s of CPU, or about 43 minutes of wall time on two cores. The PV core is smaller (the plan gives 200 um a stage against 1600 um here), so its runs should be shorter. That leaves about 17 minutes of the 60 for the sizing search.
