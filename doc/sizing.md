# Sizing

snevo/sizing.py writes the sizing record that the netlists, the layout and the benches are built from. `make sizing JOBS=N` runs the search over the chip file alone, and the chip is built and signed off from its choice. No candidate it confirmed meets every target, so it takes the nearest, as the plan asks. The misses are listed in signoff/pending.

## Record

Beside the sizes it holds the (C7) and network predictions at tt, ss and ff at 27 C, which the vmin bench reads, and a search section with the nine corners below.

- Per corner, the (C7) Vdd(min), the supply current there, the network pole's frequency and the current at 100 mV.
- The start-up source voltage, Vdd(min) + Idd(Vdd(min)) x R, with Vdd(min) at the worst of tt, ss and ff and R the harvester's source resistance from the chip file.
- The (C7) Vdd(min) at every corner under the planted faults native_w_third and spiral_q_halved.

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
- Each device geometry is characterised (n, IS, VT0 and the finger's capacitances) at the five process and temperature pairs of the set. A geometry that the gm/ID method cannot read at one of them leaves the search and the record names it. The 03v3 native at 0.5 um is one, since at ff and 85 C its gm/ID still rises at -0.8 V.
- Spirals run from 300 um to the chip's largest outer size in steps of 50 um, with 2 to 14 turns and widths from the chip's least up to 28 um at 2 um spacing. Wider traces put fcrit well under the oscillation, where the first-order crowding term no longer holds (doc/spiral.md). Each must resonate above twice the target, and one spiral is kept a bin of 20% in inductance, the one with the highest Q at the target.
- A candidate passes the screen when (C7) predicts a start at 100 mV at all nine corners and the network pole lies in the band narrowed by 10% on each side. The passing candidates are ranked on the start-up source voltage.
- The best is confirmed with one pre-layout startup run at each corner, with its own netlists and the tile's lead model, and must swing at least 185 mV, stay in the narrowed band, reach t90 within 1 us and start everywhere. Where it misses, the next one is confirmed, once. A candidate whose L1 lead is wider than its drain pad cannot be drawn as a tile, is skipped and does not count. Where neither meets the targets, the nearer one is taken, with shortfalls at 27 C weighed three times those at -40 C and 85 C. One vmin session bisects the chosen one at its predicted worst corner.

## Result

`make search JOBS=6` with the code of commit d7da8fd (now `make sizing`, which gives the same choice) screened 514,188 candidates over 27 device geometries and 23 spirals, and 10,669 passed. The first 62 of them cannot be drawn as a tile. They have no MIM bank, so their gate pads are under 5 um tall, and the gate leads' full width would touch the L1 leads beside the core (section Tile below). Rank 63 is the first that can: 40 fingers of 40 um at 0.6 um with one MIM square, L1 600 um with 4 turns of 28 um (13.5 nH) and L2 550 um with 10 turns of 20 um (35.0 nH). Its pre-layout transients, against the prediction:

| corner | (C7) Vdd(min) | swing | frequency | t90 | Idd |
| --- | --- | --- | --- | --- | --- |
| tt | 40.9 mV | 213.4 mV | 267.8 MHz | 0.032 us | 3638 uA |
| ss | 43.5 mV | 190.4 mV | 265.6 MHz | 0.032 us | 2934 uA |
| ff | 42.9 mV | 250.8 mV | 273.4 MHz | 0.039 us | 4369 uA |
| ss_high | 47.6 mV | 171.3 mV | 261.1 MHz | 0.036 us | 3016 uA |
| ss_low | 39.1 mV | 214.2 mV | 270.8 MHz | 0.029 us | 2821 uA |
| ff_high | 46.6 mV | 214.4 mV | 266.5 MHz | 0.043 us | 4498 uA |
| ff_low | 39.1 mV | 292.9 mV | 280.6 MHz | 0.035 us | 4210 uA |
| ss_cold_high | 69.2 mV | 190.9 mV | 270.7 MHz | 0.057 us | 1888 uA |
| ff_hot_high | 69.3 mV | no start | | | 7957 uA |

- It misses the swing target at ss_high by 13.7 mV and does not start at ff_hot_high. The fallback, rank 65 (32 fingers of 40 um, L1 650 um with 4 turns), misses as well, and rank 63 is the nearer.
- Bisected at ss it gives 49.71 mV against 43.55 mV by (C7). Its start-up source voltage is 48.66 mV by (C7), against 51.30 mV for the starting point.
- The screen does not predict swing, so the ranking cannot see the 185 mV target, and (C7) predicts a start at ff_hot_high where the transient shows none. (C7) takes the bias at VG = VD = VDD. At ff and 85 C the stage draws several mA, and L1's DC resistance takes tens of mV from the drains. We tried putting that drop into the prediction. It moved the network pole at tt 5% away from ngspice's pole-zero analysis of the schematic (tests/test_predict.py), so we left it out.

## Attempts at the swing target

No candidate that the search confirmed swings 185 mV at ss_high, so we ran more of the screened candidates, pre-layout, in the same way as the search confirms them. `python -m snevo.sample` draws them from the screen's ranking, skips those whose tile cannot be drawn, writes each one's record and netlists and runs the startup bench at the corners given. The second and third attempts below ran at commit 69fe04e with `-j 4`.

| attempt | candidates | largest swing at ss_high | start at ff_hot_high |
| --- | --- | --- | --- |
| the search's two confirmations (`make sizing`) | ranks 63 and 65 | 171.3 mV, rank 63 | none |
| every 7th rank, the first 80 drawable ones (`--every 7 --count 80 --corners tt,ss,ss_high,ff_hot_high`) | ranks 372 to 7148, 51.7 to 66.6 mV of source voltage | 178.9 mV, rank 4425 | none |
| in the ranking's order, the drawable ones whose drain-to-gate step-up at ss_high is 3.58 or more (`--step-up 3.58 --count 24`, all nine corners) | 19 candidates, ranks 7401 to 10654, 67.1 to 84.7 mV of source voltage | 176.6 mV, rank 8422 | rank 7401, 106.0 mV |

- None of the 101 candidates reaches 185 mV at ss_high. The largest, rank 4425 (48 fingers of 40 um at 0.6 um, two MIM squares, L1 550 um with 3 turns, L2 550 um with 10 turns of 20 um), needs 61.7 mV of source voltage against 48.7 mV for the chip's choice.
- The step-up is |V(gate) / V(drain)| of L2 and its loss into the gate node, at the (C4) frequency (snevo/sample.py, held to a hand calculation in tests/test_sample.py). The third attempt took the candidates with the most, since the gate's swing is the drain's amplitude times the step-up. Most of them have an L1 of 400 um with 3 or 4 turns, and none swings more at ss_high than rank 4425. We read this as the drain's amplitude falling with L1, which the step-up does not see.
- One candidate of the 101 starts at ff_hot_high, rank 7401 (32 fingers of 40 um, one MIM square, L1 550 um with 3 turns), with 106.0 mV of swing there and 166.1 mV at ss_high. It needs 67.1 mV of source voltage.
- The swing at ss_high stays 6 to 38 mV under the swing at ss with typical passives among the second attempt's candidates, so no fixed allowance for high passives would predict it.

The pre-layout target of 185 mV at ss_high is out of reach for the drawable candidates that the screen passes, and signoff/pending lists it with the best figure reached. The chip keeps the search's choice. After extraction with the tile it meets B2 at ss_high, since the core's gate wiring now costs less (doc/esilro_teg.md, section Gate resistance).

## Tile

The first search, before the tile plan checked it, took the candidate with no MIM (72 fingers of 30 um, L1 550 um with 3 turns, L2 650 um with 5 turns). Drawn in a scratch build, `make check-tile` found D1 shorted to G1 and D2 to G2, and signoff's DRC found via4 and met5 spacing errors. The L2 lead runs 28 um wide down to the gate's height beside the core, and there it overlapped the L1 lead into the drain's side. snevo/tile.py now refuses such a core, and the search skips it without counting it as a fallback. Extracted, that core swung 149.5 mV at ss with high passives and 165.5 mV at ss (`make crossings` on the scratch build).

## Run time

On one core, with the device runs cached, the screen took 173 s of CPU (`/usr/bin/time` on a `python -c` call of `sizing.screen` with one worker, at commit 1a98594). A pre-layout startup run takes 7.9 s, from 86.8 s of CPU for the eleven cases of snevo/corners.py on rank 63's deck (`python -m snevo.batch build/teg/rank_63/bench/startup.sp -j 1`). The search's 18 startup runs thus take about 142 s, and its vmin session at ss took 61 s for ten steps. The screen takes about 0.85 times the transients' time, 173 s against 203 s. With the device runs to make as well, which a fresh build does once, the whole `make sizing JOBS=6` took about 7 minutes of wall time. In CI the search runs once, before the tests, with one worker a core.
