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

The reduced netlist is what makes the budget. A sign-off on Magic's own network would need about 132 x 1115 s, some 41 hours of CPU. The accuracy of the reduction is in doc/esilro_teg.md.

## Runs per row

| item | runs | note |
| --- | --- | --- |
| B1 to B4, S3 | 5 | one startup run per corner, shared by the rows |
| B5 | 120 | 40 mismatch samples at tt, ss and ff |
| S1 | 5 | 60 mV at each corner |
| S2 | 10 | -40 C and 85 C at each corner |
| P1, P2 | 2 | ss_high at -40 C, and ff_high at 85 C and 60 mV |
| B6 | 50 | ten transients in one ngspice session per corner, 170 to 200 s of wall time a session in the two-core run |
| faults | 15 | native_w_third and native_w_third_swing run their row at five corners after a rebuild of netlists, layout and extraction, and spiral_q_halved runs B1 at five corners after `make netlist`. The other entries run DRC, LVS, the own checks and `make check-tile` or `make check-spirals` on their builds, with no simulation |
| sizing search | 18 and one vmin session | pre-layout, once before the tests, after the screen and the device sweeps at five process and temperature pairs |

That is 157 extracted startup runs and 50 vmin steps a chip. At 19.4 s an extracted run, B5 alone takes about 2330 s of CPU, the vmin sessions about 920 s and the other startup runs about 720 s. ss_high and ff_high added 16 startup runs and 20 vmin steps to the 141 and 30 of the three locked corners.

Rows of 13.3 um made the extracted core larger (252 transistors against 168 before the gate wiring was mended), and an extracted run at tt went from 14.8 s to 19.4 s of CPU. Rows of 10 um would have taken 30.5 s. The sign-off of the locked and crossing corners with rows of 10 um used about 6000 s of CPU (`signoff run` at 1a98594 on 8 cores, with other runs beside it), which would not have fit two cores. `make crossings` and `python -m snevo.sample` are not in CI.

## Projection

On two cores the whole CI job with the thermoelectric chip took 3107 s, 52 minutes, at f3c677c, and the cores were busy 91% of the time. Set-up and the sizing search took about 6 minutes, the build under 1, the tests 6 and the sign-off 40.

A second chip does not fit beside it. The PV core's own runs are not measured yet. If its sign-off and search cost as much as this chip's, two chips need about 100 minutes on two cores. If its extracted runs cost a quarter as much, as the plan's 200 um of width a stage against our 1600 um suggests, two chips still need about 70 minutes. The runs that take the time, first to last, are these.

- B5's 120 mismatch runs, about 2330 s of CPU a chip.
- B6's vmin sessions, about 920 s a chip at five corners.
- The sizing search, about 6 minutes of wall time on two cores with its device sweeps.
- The tests, 345 s on two cores. The batch runner's tests, the growth and vmin tests and the fault builds' tests run ngspice and Magic.
