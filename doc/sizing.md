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

## Tile

The first search, before the tile plan checked it, took the candidate with no MIM (72 fingers of 30 um, L1 550 um with 3 turns, L2 650 um with 5 turns). Drawn in a scratch build, `make check-tile` found D1 shorted to G1 and D2 to G2, and signoff's DRC found via4 and met5 spacing errors. The L2 lead runs 28 um wide down to the gate's height beside the core, and there it overlapped the L1 lead into the drain's side. snevo/tile.py now refuses such a core, and the search skips it without counting it as a fallback. Extracted, that core swung 149.5 mV at ss with high passives and 165.5 mV at ss (`make crossings` on the scratch build).

## Run time

The screen alone, with the device runs cached, took 37 s of wall time and 4.0 minutes of CPU on 8 workers (`time` on a script that calls the screen). That is about 9 s of CPU for each device geometry and its 19,044 candidates. The whole `make search JOBS=6` took about 7 minutes of wall time, most of it the two batches of nine startup runs and the vmin session's ten steps, which we did not time one by one. On one core the screen is thus well under the transients. In CI the search runs once, before the tests, with one worker a core.
