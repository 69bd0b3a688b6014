# Sizing

snevo/sizing.py writes the sizing record that the netlists, the layout and the benches are built from. `make sizing JOBS=N` runs the search over the chip file alone, and the chip is built and signed off from its choice. No candidate it confirmed meets every target, so it takes the nearest, as the plan asks. The misses are listed in signoff/pending.

## Record

Beside the sizes it holds the (C7) and network predictions at tt, ss and ff at 27 C, which the vmin bench reads, and a search section with the nine corners below.

- Per corner, the ring's DC operating point at 100 mV (gate and drain voltage, stage current, the drop and the resistance that takes it), the (C7) Vdd(min), the supply current there, the network pole's frequency and the current at 100 mV.
- The squares of the strap and drain leads of the drawn tile that the operating point takes.
- The start-up source voltage, Vdd(min) + Idd(Vdd(min)) x R, with Vdd(min) at the worst of tt, ss and ff and R the harvester's source resistance from the chip file.
- The (C7) Vdd(min) at every corner under the planted faults native_w_third and spiral_q_halved.
- Per corner, the settled swing, frequency, supply current and drain voltage under oscillation by the swing prediction (section Swing prediction) with the tile's own plan, or only the state where the corner is dead or the balance does not settle.
- The frontier's summary (section Swing prediction): how many candidates it holds, its points, and the most swing predicted at ss_high with its rank and source voltage.

The vmin bench takes a search corner's own prediction by the corner's name, so B6 can be judged at a corner with res and cap set.

## Corners

The search works over nine corners at 100 mV (snevo/corners.py). The model lines of each are those that `signoff` loads for the same [[corner]], held card for card in tests/test_models.py. The spiral and lead models follow the corner's res and its temperature through the kit's own sheet and tc1/tc2 parameters, and the MIM bank follows cap.

| corner | devices | res and cap | temperature |
| --- | --- | --- | --- |
| tt, ss, ff | tt, ss, ff | typical | 27 C |
| ss_high, ss_low | ss | high, low | 27 C |
| ff_high, ff_low | ff | high, low | 27 C |
| ss_cold_high | ss | high | -40 C |
| ff_hot_high | ff | high | 85 C |

## Search

- The device list comes from the chip file. The lengths run in five steps from the least that the kit's bins hold for the fingers up to twice that, the finger widths are 20, 30 and 40 um, and the finger count runs from 16 to 80 a stage in steps of 8. The MIM bank is 0, 1, 2 or 4 squares of 10 um.
- Each device geometry is characterised (n, IS, VT0, the path fit of IS, VT0 and the barrier lowering, and the finger's capacitances) at the five process and temperature pairs of the set (doc/device.md). A geometry that the gm/ID method cannot read at one of them leaves the search and the record names it. The 03v3 native at 0.5 um is one, since at ff and 85 C its gm/ID still rises at -0.8 V.
- Spirals run from 300 um to the chip's largest outer size in steps of 50 um, with 2 to 14 turns and widths from the chip's least up to 28 um at 2 um spacing. Wider traces put fcrit well under the oscillation, where the first-order crowding term no longer holds (doc/spiral.md). Each must resonate above twice the target, and one spiral is kept a bin of 20% in inductance, the one with the highest Q at the target.
- Every prediction takes the ring's DC operating point at the corner (doc/device.md, section Operating point). A candidate starts at a corner when (C7) predicts a start at 100 mV and the network pole grows there, inside the band narrowed by 10% on each side. (C7) leaves out the drain's capacitance and cgd, and at ff, 85 C with high passives it passes the core that the transient shows dead, while the network's pole decays there as ngspice's does.
- A candidate predicted dead at any 27 C corner is screened out. The others form two groups, those predicted to start at all nine corners and those dead at -40 C or 85 C, each ranked on the start-up source voltage.
- The best drawable candidate of the first group is confirmed with one pre-layout startup run at each corner, with its own netlists and the tile's lead model, and must swing at least 185 mV, stay in the narrowed band, reach t90 within 1 us and start everywhere. Where it misses, the next ones are confirmed, two at most. Where none meets the targets, the second group is confirmed the same way. A candidate whose L1 lead is wider than its drain pad cannot be drawn as a tile, is skipped and does not count. Where no confirmed candidate meets the targets, the nearest is taken, with shortfalls at 27 C weighed three times those at -40 C and 85 C, and the record names the corners where the prediction has it dead. One vmin session bisects the chosen one at its predicted worst corner.

## Result

`make sizing JOBS=6` with the code of commit d93a275 screened 514,188 candidates over 27 device geometries and 23 spirals. 1,060 are predicted to start at all nine corners and 19,226 at the 27 C corners. Of the first group the first 198 cannot be drawn as a tile, and ranks 199, 200 and 201 were confirmed. None of them starts at ff_hot_high, and they swing 148.7 to 150.9 mV at ss_high. So the search went on to the second group, whose ranks 1183, 1230 and 1263 were confirmed, and took rank 1263 as the nearest. It is the core that the chip had before, 40 fingers of 40 um at 0.6 um with one MIM square, L1 600 um with 4 turns of 28 um (13.5 nH) and L2 550 um with 10 turns of 20 um (35.0 nH). The crowding term now sits at 321.1 MHz, against 322.3 MHz before.

Its operating point, prediction and pre-layout transients:

| corner | gate and drain | stage current | drop | (C7) Vdd(min) | swing | frequency | t90 | Idd |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 85.29 mV | 2513 uA | 14.71 mV | 41.8 mV | 213.4 mV | 267.9 MHz | 0.032 us | 3639 uA |
| ss | 89.70 mV | 1760 uA | 10.30 mV | 45.4 mV | 190.5 mV | 265.7 MHz | 0.032 us | 2933 uA |
| ff | 80.28 mV | 3369 uA | 19.72 mV | 44.4 mV | 251.4 mV | 273.5 MHz | 0.039 us | 4371 uA |
| ss_high | 88.68 mV | 1724 uA | 11.32 mV | 50.2 mV | 171.3 mV | 261.3 MHz | 0.036 us | 3012 uA |
| ss_low | 90.83 mV | 1801 uA | 9.17 mV | 40.4 mV | 214.3 mV | 270.8 MHz | 0.029 us | 2819 uA |
| ff_high | 78.59 mV | 3261 uA | 21.41 mV | 49.3 mV | 214.5 mV | 266.6 MHz | 0.043 us | 4499 uA |
| ff_low | 82.21 mV | 3494 uA | 17.79 mV | 39.4 mV | 292.8 mV | 280.7 MHz | 0.035 us | 4208 uA |
| ss_cold_high | 96.78 mV | 602 uA | 3.22 mV | 70.7 mV | 190.8 mV | 270.7 MHz | 0.057 us | 1887 uA |
| ff_hot_high | 69.54 mV | 3982 uA | 30.46 mV | 95.3 mV | no start | | | 7958 uA |

- The stage current is the ACM model's at the operating point. At ff_hot_high, where the ring holds still, the transient's supply current is 7958 uA and twice the predicted stage current is 7964 uA.
- It misses the swing target at ss_high by 13.7 mV and does not start at ff_hot_high. The network's pole decays there, and so the record names ff_hot_high as predicted dead. (C7) alone still reads 95.3 mV there.
- Bisected at ss it gives 49.71 mV against 45.41 mV by (C7), -8.7%. Before the operating point (C7) read 43.55 mV there, -12.4%. Its start-up source voltage is 50.53 mV by (C7).
- No drawable candidate that the search confirmed starts at ff_hot_high. Rank 7401 of the ranking before the operating point does (106.0 mV there, section Attempts below) and passes the new screen in the first group, with 166.1 mV at ss_high. signoff/pending keeps the crossing.

### The screen against the transients

Each cell gives whether (C7) predicts a start at 100 mV, whether the network pole grows there, and whether the pre-layout transient starts, with its swing. The screen's stages take the spiral models at the target frequency and the leads' 14 squares, as the screen does. The transients are those of the search's confirmations above.

| corner | rank 199 | rank 200 | rank 201 | rank 1183 | rank 1230 | rank 1263 |
|---|---|---|---|---|---|---|
| tt | yes / yes / yes, 175.7 mV | yes / yes / yes, 181.3 mV | yes / yes / yes, 195.0 mV | yes / yes / yes, 206.6 mV | yes / yes / yes, 211.4 mV | yes / yes / yes, 213.4 mV |
| ss | yes / yes / yes, 163.3 mV | yes / yes / yes, 166.4 mV | yes / yes / yes, 164.5 mV | yes / yes / yes, 157.0 mV | yes / yes / yes, 177.8 mV | yes / yes / yes, 190.5 mV |
| ff | yes / yes / yes, 197.5 mV | yes / yes / yes, 206.8 mV | yes / yes / yes, 238.6 mV | yes / yes / yes, 244.0 mV | yes / yes / yes, 255.4 mV | yes / yes / yes, 251.4 mV |
| ss_high | yes / yes / yes, 149.1 mV | yes / yes / yes, 150.9 mV | yes / yes / yes, 148.7 mV | yes / yes / yes, 143.4 mV | yes / yes / yes, 160.6 mV | yes / yes / yes, 171.3 mV |
| ss_low | yes / yes / yes, 179.9 mV | yes / yes / yes, 182.0 mV | yes / yes / yes, 183.5 mV | yes / yes / yes, 173.8 mV | yes / yes / yes, 199.1 mV | yes / yes / yes, 214.3 mV |
| ff_high | yes / yes / yes, 176.9 mV | yes / yes / yes, 181.7 mV | yes / yes / yes, 207.4 mV | yes / yes / yes, 217.7 mV | yes / yes / yes, 222.5 mV | yes / yes / yes, 214.5 mV |
| ff_low | yes / yes / yes, 224.8 mV | yes / yes / yes, 238.7 mV | yes / yes / yes, 271.3 mV | yes / yes / yes, 269.9 mV | yes / yes / yes, 291.7 mV | yes / yes / yes, 292.8 mV |
| ss_cold_high | yes / yes / yes, 163.6 mV | yes / yes / yes, 166.8 mV | yes / yes / yes, 158.1 mV | yes / yes / yes, 151.0 mV | yes / yes / yes, 172.3 mV | yes / yes / yes, 190.8 mV |
| ff_hot_high | yes / yes / no | yes / yes / no | yes / yes / no | yes / no / no | yes / no / no | yes / no / no |

- At the eight other corners every prediction of a start holds.
- At ff_hot_high the network is right for the three candidates of the second group and wrong for the three of the first, which it has growing slowly. Two things it leaves out take growth away there. The record's crowding term sits at the candidate's own (C4) frequency, 357 MHz for rank 200, where the screen's sits at the target, and that alone turns rank 200's pole from growing at 3.2 per us to decaying at -5.8 per us. The leads' inductance and capacitance and the spirals' coupling take another 12 per us on the bench with the tile (ngspice's impedance fit, -7.9 per us without the leads and -19.7 per us with them). signoff/pending lists the miss, and tests/test_sizing.py holds rank 200 as a failing case.
- Rank 7401 of the earlier ranking starts there in the transient, and the screen keeps it (tests/test_sizing.py, with the old choice, which it drops, from tests/cases/screen_candidates.json).

## Attempts at the swing target

These attempts ran before the operating point was in the prediction, so their ranks are those of the earlier ranking. No candidate that the search confirmed swings 185 mV at ss_high, so we ran more of the screened candidates, pre-layout, in the same way as the search confirms them. `python -m snevo.sample` draws them from the screen's ranking, skips those whose tile cannot be drawn, writes each one's record and netlists and runs the startup bench at the corners given. The second and third attempts below ran at commit 69fe04e with `-j 4`.

| attempt | candidates | largest swing at ss_high | start at ff_hot_high |
| --- | --- | --- | --- |
| the search's two confirmations (`make sizing`) | ranks 63 and 65 | 171.3 mV, rank 63 | none |
| every 7th rank, the first 80 drawable ones (`--every 7 --count 80 --corners tt,ss,ss_high,ff_hot_high`) | ranks 372 to 7148, 51.7 to 66.6 mV of source voltage | 178.9 mV, rank 4425 | none |
| in the ranking's order, the drawable ones whose drain-to-gate step-up at ss_high is 3.58 or more (`--step-up 3.58 --count 24`, all nine corners) | 19 candidates, ranks 7401 to 10654, 67.1 to 84.7 mV of source voltage | 176.6 mV, rank 8422 | rank 7401, 106.0 mV |

- None of the 101 candidates reaches 185 mV at ss_high. The largest, rank 4425 (48 fingers of 40 um at 0.6 um, two MIM squares, L1 550 um with 3 turns, L2 550 um with 10 turns of 20 um), needs 61.7 mV of source voltage against 48.7 mV for the chip's choice.
- The step-up is |V(gate) / V(drain)| of L2 and its loss into the gate node, at the (C4) frequency (snevo/sample.py, held to a hand calculation in tests/test_sample.py). The third attempt took the candidates with the most, since the gate's swing is the drain's amplitude times the step-up. Most of them have an L1 of 400 um with 3 or 4 turns, and none swings more at ss_high than rank 4425. We read this as the drain's amplitude falling with L1, which the step-up does not see.
- One candidate of the 101 starts at ff_hot_high, rank 7401 (32 fingers of 40 um, one MIM square, L1 550 um with 3 turns), with 106.0 mV of swing there and 166.1 mV at ss_high. It needs 67.1 mV of source voltage.
- The swing at ss_high stays 6 to 38 mV under the swing at ss with typical passives among the second attempt's candidates, so no fixed allowance for high passives would predict it.

The pre-layout target of 185 mV at ss_high is out of reach for the drawable candidates that the screen passes, and signoff/pending lists it with the best figure reached. On the PV chip the target is missed by more, and doc/esilro_pv.md (section Swing) gives three attempts there, with 158.1 mV at ss the best pre-layout figure. The chip keeps the search's choice. After extraction with the tile it meets B2 at ss_high, since the core's gate wiring now costs less (doc/esilro_teg.md, section Gate resistance).

## Swing prediction

The screen says whether a candidate starts. snevo/swing.py predicts how far it swings, so that the next sizing change can screen on B2. It solves the ring's settled oscillation at a corner by a harmonic balance, for thousands of candidates at once.

### Method

- The ring is symmetric, so one stage and its network carry the balance. The other stage runs half a period behind, which puts the odd harmonics in the ring's differential mode and the even ones in its common mode. The network is one stage's drain and the gate that it feeds through L2, with both spirals as the spiral model has them, the mirrored spirals' mutual inductance, the leads' R, L and C, the coupling C between nets, the half plates through the shield and the VSS tree, the MIM bank and the gate load.
- The devices come from one DC grid run of the kit per finger geometry, process and temperature: the finger's current and its intrinsic gate and drain charges over VG from -0.3 to 0.5 V and VD from -0.1 to 0.4 V in 5 mV steps, interpolated bilinearly and cached in build/CHIP/device/ beside the gm/ID sweeps. BSIM's charges leave out the overlap, fringe and junction capacitance, so those are the finger's admittances at VGS = VDS = 100 mV less the charges' capacitance there, as linear capacitors.
- The small signal at rest decides whether a corner grows at all, with the devices' small-signal figures from the grid. A corner that does not grow is dead and has no swing, never a swing of zero.
- A growing corner takes a first amplitude from the fundamental alone, with the gate at its small-signal ratio, by the Illinois method on log B between 0.2 mV and the grid's edge. Newton's method with Broyden's update then settles B, the frequency, the gate's fundamental, the drain's and the gate's second to fourth harmonics and the operating point under oscillation together, with the balance written over B so that it has no root at B = 0.
- The predicted swing is half the gate's peak-to-peak, as the startup bench reads it, and the supply current twice the stage's mean.
- A corner whose Newton steps neither settle nor stall within 1% of B, with its residual at a hundredth of its first, is unsettled, and one whose waveforms leave the grid is beyond it. Neither has a swing.

The plan asked for the fundamental alone. On the chip's core at ff the drain clamps near ground while its device conducts and flies up to three times its rest while it is off, and in its transient the drain's second to fourth harmonics were 47, 43 and 24 mV against a fundamental of 93 mV. A trial of the fundamental alone with the small-signal capacitances, made while the stage was built and not kept, read the swing there 163.9 mV against the transient's 251.4 mV and the frequency 256 MHz against 273.5 MHz. With the devices' charges and the harmonics the stage reads 242.0 mV at 272.0 MHz for the same case with its own tile.

### The screen's stand-in and the record

Planning a tile for each screened candidate would cost 0.07 to 0.19 s of CPU a candidate. The screen's swing stage takes L1's strap and drain leads as its 14 squares and the rest of the tile from a table made once per pair of spirals, the tile planned around one representative core (48 fingers of the widest finger width at the device's least length, one MIM unit). It takes the spirals' crowding term at the candidate's highest (C4) frequency, where its record would take it. A trial with the crowding term at the target frequency, as the start screen takes it, read the PV chip's rank 17210 (L1 and L2 of 5.7 nH, near 600 MHz) 25.6 mV above its transient at ff_low. The record takes the candidate's own tile's plan.

### The fixed list

tests/cases/swing_teg.json and tests/cases/swing_pv.json hold 23 and 22 candidates with their pre-layout startup transients at the seven 27 C corners, each with the tile's lead model as the search confirms candidates. They are every candidate that this document and doc/esilro_pv.md name (the thermoelectric ranks 65, 4425, 7401 and 8422 of the ranking before the operating point come from the screen of commit 69fe04e, which gives ranks 63, 4425 and 7401 as this document describes them), and on the thermoelectric chip the best-ranked drawable candidate of each finger count, finger width, MIM count and length that those leave out. `python -m snevo.swing_cases tests/cases/swing_CHIP.json -j N` (`make swing-cases`) makes the transients and a digest of the bench's templates, the corners' model lines and the code they depend on, and tests/test_swing.py fails when the digest no longer matches.

`python -m snevo.swing_cases tests/cases/swing_CHIP.json --errors` at commit ff303cd gives the screen's prediction (the stand-in) and the record's (the tile's own plan) against the transients, predicted less simulated swing in mV. The median and the largest error in size a corner, for the screen's prediction:

| corner | thermoelectric median | thermoelectric worst | PV median | PV worst |
| --- | --- | --- | --- | --- |
| tt | -0.1 | -18.4 (rank 1183) | +1.2 | -25.8 (rank 2006) |
| ss | +3.0 | -9.2 | +4.0 | +6.8 |
| ff | -4.7 | -16.4 | -4.0 | -42.0 (rank 2008) |
| ss_high | +2.7 | +5.3 | +2.9 | +4.5 |
| ss_low | +3.0 | -17.2 | +4.2 | +7.7 |
| ff_high | -3.2 | -16.5 | -2.7 | -26.9 (rank 5) |
| ff_low | -2.5 | -28.4 (80 fingers) | -5.1 | -11.9, and three cases without a settled swing |

- The prediction reads a few mV high at the ss corners, where the swing is least and the screen decides, and low at ff and tt on the larger cores, where the drain's harmonics are largest. The record's prediction differs from the screen's by at most 4.9 mV on the fixed list (the 80-finger case at ff_high), so the stand-in costs little.
- The frequency falls within 2% of the transient's and the supply current within 5% at the chosen cores' corners (build/CHIP/report/sizing.txt of the same run's search).
- The PV chip's rank 2008 converges to 149.3 mV at ff with its own plan, where its transient swings 191.6 mV at 435 MHz, and the balance's frequency is 419 MHz. We have not found which part of the network or device the balance misses there.
- The thermoelectric case old_65 is today's rank 1230 and rank 1263 is the earlier rank 63, so the list holds 22 distinct thermoelectric cores.

The prediction's allowance is a figure in snevo/sizing.py, SWING_ALLOWANCE_MV = 10 mV, the most that the screen's prediction may rise above the transient. The largest rise on the fixed list is 8.3 mV (the thermoelectric rank 200 at ss_low). SWING_UNDER_MV = 30 mV bounds how far it may fall under, which costs only candidates in a screen and is wider because the prediction reads low at ff and at ff_low on the larger cores. The test fails at any 27 C corner where a case leaves these bounds or has another start verdict than its transient. Three PV cases do (ranks 5, 2006 and 2008, no settled swing at ff_low, and rank 2008 42 mV under at ff). They are strict xfails and listed in signoff/pending.

### The frontier

The search of `taskset -c 0,1 make CHIP=teg sizing JOBS=2` and `taskset -c 2,3 make CHIP=pv sizing JOBS=2` at commit c870f31 wrote these frontiers into build/CHIP/report/frontier.md and frontier.png. The frontier holds every candidate that the start screen passes, drawable or not, as the plan asks, and at every frontier point of both chips the worst corner is ss_high.

| chip | candidates | without a settled swing | frontier from | frontier to, and the most swing at ss_high |
| --- | --- | --- | --- | --- |
| thermoelectric | 19,226 | 212 | 170.8 mV at 46.33 mV of source voltage (rank 1) | 193.2 mV at 55.73 mV (rank 3160: 72 fingers of 40 um at 0.6 um, no MIM, L1 400 um with 4 turns, L2 650 um with 6 turns of 28 um) |
| PV | 18,757 | 492 | 111.2 mV at 69.16 mV (rank 2000) | 191.1 mV at 136.69 mV (rank 1626: 72 fingers of 30 um at 0.6 um, no MIM, L1 400 um with 3 turns, L2 550 um with 5 turns of 24 um) |

- On the PV chip each step of swing costs the harvester more: 150.8 mV needs 76.89 mV of source voltage (rank 24), 166.0 mV 84.77 mV (rank 154), 178.2 mV 96.72 mV (rank 505) and 185.3 mV 112.99 mV (rank 1066). Its core, rank 17 at 77.43 mV, is predicted at 139.9 mV at ss_high.
- The thermoelectric chip's core, rank 1263, is predicted at 175.7 mV at ss_high, and the frontier reaches 190.8 mV at 49.91 mV (rank 1237), under the core's 50.53 mV. The first 198 ranks of that chip cannot be drawn as a tile (section Result), among them the frontier's first two points, and the search has not asked the tile about the others.

## Tile

The first search, before the tile plan checked it, took the candidate with no MIM (72 fingers of 30 um, L1 550 um with 3 turns, L2 650 um with 5 turns). Drawn in a scratch build, `make check-tile` found D1 shorted to G1 and D2 to G2, and signoff's DRC found via4 and met5 spacing errors. The L2 lead runs 28 um wide down to the gate's height beside the core, and there it overlapped the L1 lead into the drain's side. snevo/tile.py now refuses such a core, and the search skips it without counting it as a fallback. On the PV chip's first search the drops of the L2 leads touched the gate leads' ends over a core of 16 fingers. The tile now keeps them apart and refuses a core where it cannot (doc/esilro_pv.md, section The tile on a small core). Extracted, that core swung 149.5 mV at ss with high passives and 165.5 mV at ss (`make crossings` on the scratch build).

## Run time

On one core, with the device runs cached, the screen took 173 s of CPU (`/usr/bin/time` on a `python -c` call of `sizing.screen` with one worker, at commit 1a98594), and 202 s with the operating point at d93a275. The operating point costs a few Newton steps a bias, and judging the -40 C and 85 C corners of a candidate that fails there no longer ends its screening. A pre-layout startup run takes 7.9 s, from 86.8 s of CPU for the eleven cases of snevo/corners.py on rank 63's deck (`python -m snevo.batch build/teg/rank_63/bench/startup.sp -j 1`). The search's 18 startup runs thus take about 142 s, and its vmin session at ss took 61 s for ten steps. The screen takes about 0.85 times the transients' time, 173 s against 203 s. With the device runs to make as well, which a fresh build does once, the whole `make sizing JOBS=6` took about 7 minutes of wall time. Those figures are from the one-stage bench at 1a98594. The search now confirms up to six candidates, 54 runs on the two-stage bench, and in the two-core CI run of d93a275 it took about 5.5 minutes from the device sweeps to the record (doc/ci_budget.md). In CI the search runs once, before the tests, with one worker a core.
