# Sizing

snevo/sizing.py writes the sizing record that the netlists, the layout and the benches are built from. `make sizing` writes the chip's starting point, the sizes that the thermoelectric chip is signed off with. `make search JOBS=N` runs the search over the chip file alone into build/CHIP/search/. The search is built, but its choice is not yet what the chip is built from, because no candidate it confirmed meets the targets (below). That stays open in signoff/pending.

## Record

Both paths write the same record. Beside the sizes it holds the (C7) and network predictions at tt, ss and ff at 27 C, which the vmin bench reads, and a search section with the nine corners below.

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

`make search JOBS=6` on the chip file, with the code of commit 8a8f320, screened 514,188 candidates over 27 device geometries and 23 spirals, and 10,669 passed. Rank 1 is 72 fingers of 30 um at 0.6 um (no MIM), L1 550 um with 3 turns of 28 um (8.0 nH) and L2 650 um with 5 turns of 28 um (20.2 nH). Its pre-layout transients, against the prediction:

| corner | (C7) Vdd(min) | swing | frequency | t90 | Idd |
| --- | --- | --- | --- | --- | --- |
| tt | 39.7 mV | 216.1 mV | 324.7 MHz | 0.027 us | 4945 uA |
| ss | 42.1 mV | 196.6 mV | 324.1 MHz | 0.028 us | 4017 uA |
| ff | 41.8 mV | 242.7 mV | 329.2 MHz | 0.032 us | 5922 uA |
| ss_high | 45.0 mV | 180.6 mV | 320.2 MHz | 0.030 us | 4088 uA |
| ss_low | 39.1 mV | 216.3 mV | 327.9 MHz | 0.026 us | 3908 uA |
| ff_high | 44.4 mV | 218.6 mV | 324.1 MHz | 0.035 us | 6055 uA |
| ff_low | 39.2 mV | 268.0 mV | 334.4 MHz | 0.029 us | 5763 uA |
| ss_cold_high | 68.0 mV | 197.6 mV | 331.2 MHz | 0.049 us | 2660 uA |
| ff_hot_high | 64.8 mV | no start | | | 10691 uA |

- It misses the swing target at ss_high by 4.4 mV and does not start at ff_hot_high. Rank 2 (48 fingers of 30 um, L1 600 um with 4 turns, L2 600 um with 8 turns of 24 um) misses at ss (182.6 mV), ss_high (166.1 mV), ss_cold_high (175.4 mV) and ff_hot_high. Rank 1 is the nearer.
- Drawn from its record in a scratch build, rank 1's tile is not sound. `make check-tile` finds D1 shorted to G1 and D2 to G2, and the tile breaks the via4 and met5 spacing rules in `signoff run --only lvs,drc`. The search checks only that the tile can be planned, so this candidate passed it. Its extracted core swings 149.5 mV at ss with high passives and 165.5 mV at ss (`make crossings` on that scratch build), and it does not start at ff, 85 C with high passives.
- Bisected at ss it gives 49.71 mV against 42.07 mV by (C7), and its start-up source voltage is 48.64 mV by (C7), against 51.30 mV for the starting point.
- The screen does not predict swing, so the ranking cannot see the 185 mV target, and (C7) predicts a start at ff_hot_high where the transient shows none. (C7) takes the bias at VG = VD = VDD. At ff and 85 C the stage draws several mA, and L1's DC resistance takes tens of mV from the drains. We tried the bias with that drop in the prediction, and it moved the network pole at tt 5% off ngspice's pole-zero analysis of the schematic (tests/test_predict.py), so it is not in.

## Run time

The screen alone, with the device runs cached, took 37 s of wall time and 4.0 minutes of CPU on 8 workers (`time` on a script that calls the screen). That is about 9 s of CPU for each device geometry and its 19,044 candidates. The whole `make search JOBS=6` took about 7 minutes of wall time, most of it the two batches of nine startup runs and the vmin session's ten steps, which we did not time one by one. On one core the screen is thus well under the transients. The search does not run in CI while the chip is built from its starting point.
