# Native devices and the Vdd(min) prediction

The sizing rests on the triode analysis of "On the Minimum Supply Voltage for MOSFET Oscillators" (sections II to IV, appendices A to D). snevo/theory.py holds its closed forms. snevo/device.py measures the three ACM parameters of a native finger at each corner. snevo/predict.py puts both together into the predicted Vdd(min) of a sizing, which the sizing record carries per corner and which B6 will hold against the ngspice bisection.

## Device parameters

One ngspice run per device, finger and corner sweeps VGS from -0.8 V to 0.5 V in 5 mV steps, once at VDS = phi_t / 2 and once at VDS = the supply, with the model lines that `signoff` loads (snevo/models.py). We start at -0.8 V because the 03v3 native at L = 0.5 um still gains gm/ID at -0.5 V.

From the small-VDS sweep, by the gm/ID method of the ACM model:

- n from the peak of gm/ID, which is 1 / (n phi_t) in weak inversion.
- VT0 where gm/ID falls to 0.531 of its peak. At VG = VT0 the source's inversion level is 3, and with VDS = phi_t / 2 the drain's is 2.12, which gives that ratio.
- IS from ID at VT0, divided by 3 - 2.12.

gms and gmd then follow at any bias from the all-region expressions, gms = (2 IS / phi_t)(sqrt(1 + if) - 1) and the same with ir for gmd, with the inversion levels from the unified charge-control model and VP = (VG - VT0) / n. In deep weak inversion they give gms/gmd = exp(VDS / phi_t), which is (A6).

The sweep at VDS = the supply gives the kit's own operating point at VGS = VDS = 100 mV, which the tables print beside the ACM figures. As a second method for n, a least-squares line through log ID between 1e-4 and 1e-2 of IS gives the slope factor.

`make sizing` runs the sweeps of the sized finger and caches them in build/CHIP/device/, one folder a corner. A cache entry is reused only while its deck text is the same, so a new model path, supply or temperature runs again.

## Tables

Each table is the output of `python -m snevo.device DEVICE --width W --length L --folder build/device` at commit 39430a4, at 27 C. IS is per um of width. ID, gm/ID, gms/gmd (with gms = gm + gds + gmbs) and cgg are the kit's at VGS = VDS = 100 mV. The two ACM columns are the model's at the same bias.

nfet_03v3_nvt, the current sizing's finger:

| device | W x L | corner | n | n by log ID fit | IS per um | VT0 | ID per um | gm/ID | gms/gmd | ACM ID per um | ACM gms/gmd | cgg per um |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_03v3_nvt | 40 x 0.65 | tt | 1.137 | 1.171 | 123.7 nA | 10.5 mV | 1.880 uA | 13.23/V | 4.49 | 1.608 uA | 4.67 | 1.133 fF |
| nfet_03v3_nvt | 40 x 0.65 | ss | 1.137 | 1.172 | 119.0 nA | 37.4 mV | 1.231 uA | 15.49/V | 5.61 | 1.080 uA | 6.75 | 1.072 fF |
| nfet_03v3_nvt | 40 x 0.65 | ff | 1.137 | 1.172 | 128.5 nA | -16.5 mV | 2.705 uA | 11.12/V | 3.59 | 2.254 uA | 3.50 | 1.188 fF |

nfet_03v3_nvt at the plan's length:

| device | W x L | corner | n | n by log ID fit | IS per um | VT0 | ID per um | gm/ID | gms/gmd | ACM ID per um | ACM gms/gmd | cgg per um |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_03v3_nvt | 10 x 0.5 | tt | 1.512 | 1.554 | 614.0 nA | -57.3 mV | 12.340 uA | 5.58/V | 1.85 | 10.971 uA | 3.44 | 0.978 fF |
| nfet_03v3_nvt | 10 x 0.5 | ss | 1.482 | 1.519 | 541.3 nA | -24.5 mV | 9.053 uA | 7.14/V | 2.15 | 7.564 uA | 4.35 | 0.950 fF |
| nfet_03v3_nvt | 10 x 0.5 | ff | 1.544 | 1.588 | 700.7 nA | -90.5 mV | 16.152 uA | 4.40/V | 1.64 | 15.386 uA | 2.87 | 1.000 fF |

nfet_05v0_nvt, the option:

| device | W x L | corner | n | n by log ID fit | IS per um | VT0 | ID per um | gm/ID | gms/gmd | ACM ID per um | ACM gms/gmd | cgg per um |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_05v0_nvt | 10 x 0.9 | tt | 1.266 | 1.309 | 120.6 nA | 156.3 mV | 0.126 uA | 25.15/V | 21.23 | 0.095 uA | 34.19 | 0.627 fF |
| nfet_05v0_nvt | 10 x 0.9 | ss | 1.266 | 1.308 | 117.8 nA | 183.1 mV | 0.062 uA | 25.74/V | 26.42 | 0.045 uA | 40.11 | 0.587 fF |
| nfet_05v0_nvt | 10 x 0.9 | ff | 1.265 | 1.309 | 123.4 nA | 129.4 mV | 0.252 uA | 23.87/V | 15.04 | 0.189 uA | 26.69 | 0.675 fF |

What the tables show:

- The two methods for n agree within 4% on every row.
- At L = 0.65 um the ACM model reads ID 12 to 17% low and gms/gmd within 21% at 100 mV. Between 10 and 70 mV, where the predictions land, a VG = VD sweep of the same finger (run once, not committed) gives the ACM gms/gmd within 3% of the kit's at tt and within 8% at ss and ff.
- At L = 0.5 um the 03v3 native gives 6.6 times the current of L = 0.65 um, and the ACM model reads gms/gmd 1.75 to 2.0 times the kit's. That length is short-channel, and the ACM form has no DIBL term, so a prediction there is optimistic. The sizing search must weigh that.
- The 05v0 native is in weak inversion at 100 mV, with gm/ID at about 80% of its weak-inversion value, but carries 15 times less current per um than the 03v3 native at L = 0.65 um. Its ACM gms/gmd is 1.5 to 1.8 times the kit's.

## Vdd(min) prediction

For one corner, snevo/predict.py solves (C7) for the supply: gms and gmd of the stage from the ACM model at VG = VD = VDD, the frequency by (C4), L1's series loss as the parallel conductance G_P1, and L2's series resistance as R_S2. We add the losses that the spiral model and the chip file carry. The half plates' shield resistance gives a parallel loss at the drain (into G_P1) and at the gate. The gate's parallel losses, the plate's and the multiplier load's 20 kohm, enter R_S2 in series form, G / (omega C)^2. C is the gate node's capacitance, the same as in the sizing: the fingers' cgg at the supply, the MIM bank, L2's half plate and the load's 0.5 pF. The supply search runs from 1 mV to 500 mV in 2 mV steps and refines the lowest crossing.

Beside it the record carries:

- (13) and (C9), the lossless weak-inversion limit, which are the same number by two routes.
- The ring's small-signal network, as a second calculation. It is the differential half circuit of the two-stage ring with everything that Fig. 4 leaves out: the drain node's capacitance (the spiral plates), each gate's capacitance to its own drain (cgd), L1's series loss in place of its parallel image, and the gate's parallel losses where they are. Its pole gives a growth rate and a frequency at any supply, and its Vdd(min) is where the growth rate turns positive. A unit test runs the same linear network in ngspice and matches the pole's frequency within 1% and its growth rate within 3%.

For the current sizing, from `make sizing` at commit 39430a4:

| corner | (C7) | network | (13) and (C9) | schematic, decays at | schematic, holds at |
| --- | --- | --- | --- | --- | --- |
| tt | 45.8 mV | 45.2 mV | 5.7 mV | 52 mV | 54 mV |
| ss | 50.6 mV | 48.4 mV | 5.7 mV | 56 mV | 58 mV |
| ff | 46.0 mV | 46.8 mV | 5.7 mV | 52 mV | 54 mV |

The schematic columns are a coarse bracket from startup runs on the pre-layout netlist, `python -m snevo.bench build/teg/bench/startup.sp --corner C --vdd V --folder build/work/vdd_C_V`, at 40, 46, 50, 52, 54, 56, 58 and 60 mV. A run decays when its late-window swing ends below the kick, and holds when a steady oscillation remains (18 to 29 mV at the lower supply). The bracket is not the vmin bench of B6, which bisects on the growth rate and comes with its own issue. On this bracket the prediction reads 10 to 15% low at every corner, and the network agrees with (C7) within 5%. The ACM model is not the cause: the same (C7) with the kit's own gms and gmd from that VG = VD sweep reads lower still (41, 48 and 39 mV, a calculation run once and not committed). What the small-signal stage still misses is not studied yet.

The lossless limit is 5.7 mV because L2 steps the gate up 4.6 times and n is 1.14. The losses, not the device, set the supply.

## Frequency

(C4) reads 274 to 286 MHz for the current sizing, while the startup runs settle at 232 to 235 MHz (doc/esilro_teg.md). At its own Vdd(min) the network turns the phase by pi at 263, 269 and 256 MHz, 6% under (C4). The drain capacitance and cgd take about 3% each, little because the drain swings only about a fifth of the gate. We computed that once with snevo.predict, zeroing each in turn, and did not commit it. The larger part of the gap is that (C4) is the frequency at which the ring just starts. At 100 mV the network's pole grows at 287 to 312 per us, well off the axis, and its frequency is 229, 243 and 219 MHz at tt, ss and ff. The record carries it as frequency_pole_mhz beside frequency_c4_mhz. The band check of the sizing still uses (C4).

## Not modelled

- The ACM model has a constant n and no short-channel terms (DIBL, velocity saturation, series resistance).
- Both stage models are linear and small-signal. The swing, the supply current and the settled frequency need the startup runs.
- The prediction takes the gate capacitance at the nominal supply, not at Vdd(min).
