# Native devices and the Vdd(min) prediction

The sizing rests on the triode analysis of "On the Minimum Supply Voltage for MOSFET Oscillators" (sections II to IV, appendices A to D). snevo/theory.py holds its closed forms. snevo/device.py measures the ACM parameters of a native finger at each corner and refits them along the ring's DC path. snevo/predict.py puts both together into the predicted Vdd(min) of a sizing, which the sizing record carries per corner and which B6 holds against the vmin bench's bisection (doc/esilro_teg.md, section Vdd(min)).

## Device parameters

One ngspice run per device, finger and corner sweeps VGS from -0.8 V to 0.5 V in 5 mV steps, once at VDS = phi_t / 2 and once at VDS = the supply, and sweeps a second finger with its gate on its drain from 2.5 mV to the supply in 2.5 mV steps, with the model lines that `signoff` loads (snevo/models.py). We start at -0.8 V because the 03v3 native at L = 0.5 um still gains gm/ID at -0.5 V.

From the small-VDS sweep, by the gm/ID method of the ACM model:

- n from the peak of gm/ID, which is 1 / (n phi_t) in weak inversion.
- VT0 where gm/ID falls to 0.531 of its peak. At VG = VT0 the source's inversion level is 3, and with VDS = phi_t / 2 the drain's is 2.12, which gives that ratio.
- IS from ID at VT0, divided by 3 - 2.12.

gms and gmd then follow at any bias from the all-region expressions, gms = (2 IS / phi_t)(sqrt(1 + if) - 1) and the same with ir for gmd, with the inversion levels from the unified charge-control model and VP = (VG - VT0) / n. In deep weak inversion they give gms/gmd = exp(VDS / phi_t), which is (A6).

### On the ring's DC path

In the ring each gate sits on the other stage's drain through L2, so both sit at one voltage, VDD less the drop through L1 and the leads (snevo/predict.py). Along that path, VG = VD from 30 to 100 mV, the gm/ID method's parameters read the kit's ID 14 to 18% low, gm 17 to 27% low and gds up to 50% low at 27 C and 85 C. The native at L = 0.6 um loses about 8% of VDS from its barrier, which the ACM form without a DIBL term cannot follow.

So the model takes VP = (VG - VT0 + sigma VDS) / n. Keeping n from the method, a least-squares fit of log ID, log gm and log gds on the path from 0.3 times the supply up sets IS, VT0 and sigma, at most 200 evaluations. With the lowering in VP, gms and gmd each gain sigma gm, so gm = (gms - gmd) / n of (A5) still holds, and a unit test holds all three to central differences of the model's own ID. The record's n, IS and VT0 stay the method's, and the path's IS, VT0 and sigma sit beside them. Every prediction uses the path's.

The chosen finger, 40 x 0.6 um, from the sizing's cache (`make sizing` with the code of commit d93a275). IS is per um. The last three columns are the fit's largest error on the path.

| process | temperature | n | IS, method | VT0, method | IS, path | VT0, path | sigma | ID | gm | gds |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 C | 1.137 | 135.5 nA | 10.3 mV | 169.9 nA | 24.6 mV | 0.083 | 0.9% | 5.9% | 3.2% |
| ss | 27 C | 1.137 | 130.2 nA | 37.2 mV | 145.4 nA | 44.3 mV | 0.081 | 2.5% | 7.1% | 5.2% |
| ff | 27 C | 1.137 | 141.1 nA | -16.6 mV | 189.3 nA | 2.5 mV | 0.084 | 0.3% | 3.5% | 1.7% |
| ff | 85 C | 1.137 | 189.1 nA | -58.7 mV | 228.2 nA | -44.5 mV | 0.082 | 0.8% | 2.0% | 0.6% |
| ss | -40 C | 1.138 | 76.2 nA | 85.3 mV | 50.2 nA | 72.8 mV | 0.135 | 16.5% | 13.4% | 13.5% |

At ss and -40 C the path runs from deep weak inversion, where the kit's lowering no longer scales with VDS, and the fit stays 13 to 17% off. That corner draws the least current of the set, 0.6 mA a stage at 100 mV, so its drop is 3 mV and the error in it a fraction of a millivolt.

### Operating point of the kit

The sweep at VDS = the supply gives the kit's own operating point at VGS = VDS = 100 mV, which the tables print beside the ACM figures. As a second method for n, a least-squares line through log ID between 1e-4 and 1e-2 of IS gives the slope factor.

The gate capacitance and the gate-drain capacitance come from two small-signal runs at 100 MHz at the same bias, one driven at the gate and one at the drain, as Im(Y11) / omega and -Im(Y12) / omega. BSIM's cgg and cgd at the operating point leave out the overlap and fringe capacitance, which at the first core's finger is a third of the gate's (68.2 fF against 45.3 fF at tt). A unit test holds the admittance figure to the operating point's cgg plus cgso and cgdo within 3%.

`make sizing` runs the sweeps of the sized finger and caches them in build/CHIP/device/, one folder a corner. A cache entry is reused only while its deck text is the same, so a new model path, supply or temperature runs again.

## Tables

Each table is the output of `python -m snevo.device DEVICE --width W --length L --folder build/device` at commit 6175963, at 27 C. IS is per um of width. ID, gm/ID, gms/gmd (with gms = gm + gds + gmbs) and cgg (from the admittance) are the kit's at VGS = VDS = 100 mV. The two ACM columns are the model's at the same bias.

nfet_03v3_nvt, the current sizing's finger:

| device | W x L | corner | n | n by log ID fit | IS per um | VT0 | ID per um | gm/ID | gms/gmd | ACM ID per um | ACM gms/gmd | cgg per um |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_03v3_nvt | 40 x 0.65 | tt | 1.137 | 1.171 | 123.7 nA | 10.5 mV | 1.880 uA | 13.23/V | 4.49 | 1.608 uA | 4.67 | 1.705 fF |
| nfet_03v3_nvt | 40 x 0.65 | ss | 1.137 | 1.172 | 119.0 nA | 37.4 mV | 1.231 uA | 15.49/V | 5.61 | 1.080 uA | 6.75 | 1.621 fF |
| nfet_03v3_nvt | 40 x 0.65 | ff | 1.137 | 1.172 | 128.5 nA | -16.5 mV | 2.705 uA | 11.12/V | 3.59 | 2.254 uA | 3.50 | 1.787 fF |

nfet_03v3_nvt at the plan's length:

| device | W x L | corner | n | n by log ID fit | IS per um | VT0 | ID per um | gm/ID | gms/gmd | ACM ID per um | ACM gms/gmd | cgg per um |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_03v3_nvt | 10 x 0.5 | tt | 1.512 | 1.554 | 614.0 nA | -57.3 mV | 12.340 uA | 5.58/V | 1.85 | 10.971 uA | 3.44 | 1.550 fF |
| nfet_03v3_nvt | 10 x 0.5 | ss | 1.482 | 1.519 | 541.3 nA | -24.5 mV | 9.053 uA | 7.14/V | 2.15 | 7.564 uA | 4.35 | 1.499 fF |
| nfet_03v3_nvt | 10 x 0.5 | ff | 1.544 | 1.588 | 700.7 nA | -90.5 mV | 16.152 uA | 4.40/V | 1.64 | 15.386 uA | 2.87 | 1.599 fF |

nfet_05v0_nvt, the option:

| device | W x L | corner | n | n by log ID fit | IS per um | VT0 | ID per um | gm/ID | gms/gmd | ACM ID per um | ACM gms/gmd | cgg per um |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_05v0_nvt | 10 x 0.9 | tt | 1.266 | 1.309 | 120.6 nA | 156.3 mV | 0.126 uA | 25.15/V | 21.23 | 0.095 uA | 34.19 | 1.233 fF |
| nfet_05v0_nvt | 10 x 0.9 | ss | 1.266 | 1.308 | 117.8 nA | 183.1 mV | 0.062 uA | 25.74/V | 26.42 | 0.045 uA | 40.11 | 1.168 fF |
| nfet_05v0_nvt | 10 x 0.9 | ff | 1.265 | 1.309 | 123.4 nA | 129.4 mV | 0.252 uA | 23.87/V | 15.04 | 0.189 uA | 26.69 | 1.307 fF |

What the tables show:

- The two methods for n agree within 4% on every row.
- At L = 0.65 um the gm/ID method's ACM model reads ID 12 to 17% low and gms/gmd within 21% at 100 mV. The path fit above replaced it in the predictions.
- At L = 0.5 um the 03v3 native gives 6.6 times the current of L = 0.65 um, and the ACM model reads gms/gmd 1.75 to 2.0 times the kit's. That length is short-channel, and the ACM form has no DIBL term, so a prediction there is optimistic. The sizing search must weigh that.
- The 05v0 native is in weak inversion at 100 mV, with gm/ID at about 80% of its weak-inversion value, but carries 15 times less current per um than the 03v3 native at L = 0.65 um. Its ACM gms/gmd is 1.5 to 1.8 times the kit's.

## Vdd(min) prediction

For one corner, snevo/predict.py solves (C7) for the supply: gms and gmd of the stage from the ACM model at the ring's DC operating point (below), the frequency by (C4), L1's series loss as the parallel conductance G_P1, and L2's series resistance as R_S2. We add the losses that the spiral model and the chip file carry. The half plates' shield resistance gives a parallel loss at the drain (into G_P1) and at the gate. The gate's parallel losses, the plate's and the multiplier load's 20 kohm, enter R_S2 in series form, G / (omega C)^2. C is the gate node's capacitance, the same as in the sizing: the fingers' gate capacitance from the admittance at the supply, the MIM bank, L2's half plate and the load's 0.5 pF. The supply search runs from 1 mV to 500 mV in 2 mV steps and refines the lowest crossing.

Beside it the record carries:

- (13) and (C9), the lossless weak-inversion limit, which are the same number by two routes.
- The ring's small-signal network, as a second calculation. It is the differential half circuit of the two-stage ring with everything that Fig. 4 leaves out: the drain node's capacitance (the spiral plates), each gate's capacitance to its own drain (cgd), L1's series loss in place of its parallel image, and the gate's parallel losses where they are. Its pole gives a growth rate and a frequency at any supply, and its Vdd(min) is where the growth rate turns positive. A unit test runs the same linear network in ngspice and matches the pole's frequency within 1% and its growth rate within 3%.

### Operating point

Both gates and drains sit at V = VDD - I(V) R, with I the stage's current of the ACM model at VG = VD = V and R the DC resistance from the supply to a drain. R is L1's series R as the spiral model holds it, plus the tile's strap and drain leads, both at the corner's res and temperature. The spiral model has one series R with the crowding term in it, at DC as well, so the drop takes that R as the benches do. It is about 15% above the drawn metal's DC resistance, and the benches' drop is high by as much.

The solver is Newton's method inside the bracket [0, VDD], with a halving where a step would leave it, so it converges from above and from below. It stops when V + I R misses VDD by at most 1 nV, and fails after 60 iterations. A point under 1 mV fails with an error that names R. The record's leads are the drawn plan's (snevo/tile.py, the mean of the two stages). The screen cannot plan a tile for each of its candidates, so it takes 14 squares of the met4 and met5 stack, 0.24 ohm at typical sheets and 27 C, the most that the plans of cores of 40 to 80 fingers with L1 of 300 to 600 um gave.

Unit tests hold the point to ngspice's .op of the startup bench with the tile's leads at tt and at ff, 85 C with high passives, within 1 mV on each gate and drain.

### Why the drop once moved the pole

An earlier attempt put the drop into the prediction and took it out again, because the pole at tt moved 5% away from ngspice's pole-zero analysis. ngspice's operating point carries the drop too. On the chosen core at tt, with the gm/ID method's parameters, the network's pole read 229.5 MHz at VG = VD = 100 mV against ngspice's 229.0 MHz, and 242.7 MHz at ngspice's own point of 85.7 mV. Given the kit's gm and gds at that point instead of the ACM model's, the same network reads 230.1 MHz, and it lies 0.4 to 0.9% above ngspice at eight of the nine corners. The network was right. The device model read gm about 20% low at the true point, and at 100 mV it read about the kit's gm at 86 mV, so the two errors cancelled. The path fit mends the cause.

ngspice's pole-zero search on the ring always ends at its trial limit. At eight corners it prints the ring's pole first, and at ff, 85 C with high passives it prints none. snevo/pole.py therefore also fits a two-pole rational function to the differential gate impedance of an AC run from 0.6 to 1.4 times the target, which agrees with the pole-zero analysis within 0.5% where both give a pole. A unit test holds the sizing's network pole to both at all nine corners, on the startup bench without the tile's leads, within 3% in frequency and with the growth rate within 2% of the pole's size.

For the first sizing, with the first core's spirals, from `make sizing` at commit 6175963:

| corner | (C7) | network | (13) and (C9) | schematic, decays at | schematic, holds at |
| --- | --- | --- | --- | --- | --- |
| tt | 50.8 mV | 50.2 mV | 5.7 mV | 52 mV | 53 mV |
| ss | 56.2 mV | 54.0 mV | 5.7 mV | 57 mV | 58 mV |
| ff | 50.6 mV | 51.6 mV | 5.7 mV | 53 mV | 54 mV |

The schematic columns bracket the start-up supply with startup runs on the pre-layout netlist from 50 to 58 mV in 1 mV steps, `python -m snevo.bench build/teg/bench/startup.sp --corner C --vdd V --folder build/work/vdd_C_V`, at the same commit. A run decays when its late-window swing ends below the kick (0.2 to 0.3 mV against 3.2 mV), and holds when a steady oscillation remains (18 to 22 mV at the lower supply). The vmin bench of B6, which bisects on the growth rate, lands inside each bracket (doc/esilro_teg.md, section Vdd(min)). On this bracket (C7) reads 1 to 6% low and the network 3 to 7% low. Before the gate capacitance took in the overlap capacitance (commit 39430a4), (C7) read 45.8, 50.6 and 46.0 mV, 10 to 15% low.

The lossless limit is 5.7 mV because L2 steps the gate up 4.6 times and n is 1.14. The losses, not the device, set the supply.

With the spiral cells' geometries and model (commit 1eb8994) the record reads 43.4, 46.4 and 45.2 mV by (C7) at tt, ss and ff, 45.4, 46.9 and 48.7 mV by the network, and 7.0 mV by (13). The vmin bench's figures for this sizing are in doc/esilro_teg.md, section Vdd(min).

## Frequency

At 100 mV (C4) reads 251 to 263 MHz for the current sizing, and the startup runs settle at 232 to 235 MHz (doc/esilro_teg.md). With the operating point's gate capacitance, which lacks 0.92 pF of overlap a gate at tt, (C4) read 274 to 286 MHz, and that was most of the gap in row 17 of the review table.

At its own Vdd(min) the network turns the phase by pi at 237, 243 and 231 MHz at tt, ss and ff, 7 to 8% under (C4) there. Taking out the gate-drain capacitance raises it about 5% and taking out the drain capacitance about 3%, since the drain swings about a fifth of the gate. We computed those two once with snevo.predict and did not commit them. ngspice's pole-zero analysis of the schematic at 53 mV, just above the tt threshold, finds 233.6 MHz. At 100 mV the pole leaves the axis and its frequency falls to 211, 223 and 202 MHz, while the ring settles at full swing near its threshold frequency. The record carries the pole at the supply as frequency_pole_mhz beside frequency_c4_mhz. The band check of the sizing still uses (C4).

## Not modelled

- The ACM model has a constant n and one short-channel term, the barrier lowering, fitted on the ring's path. It has no velocity saturation or series resistance.
- The network leaves out the leads' inductance, their capacitance and the spirals' mutual coupling. On the bench with the tile's leads ngspice puts the pole 4 to 5% lower and its growth rate 8 to 18 per us lower than on the bench without them (the fallback candidate of the search, rank 200, at tt, ss_high and ff_hot_high).
- Both stage models are linear and small-signal. The swing, the supply current and the settled frequency need the startup runs.
- The prediction takes the gate capacitance at the nominal supply, not at Vdd(min).
