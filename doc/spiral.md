# Spiral cells

spiral_l1 and spiral_l2 are the ESILRO's inductors, each a square spiral on met5 over met4 in its own cell. The tile places two of each beside esilro_core. Each L1 runs from VDD to its stage's drain, and each L2 from one stage's drain to the other stage's gate. snevo/layout/spiral.py draws both cells from the geometry in the sizing record, and snevo/spiral.py models them. The netlist and layout steps compute the model from that geometry themselves, so a change to the model never remakes the sizing.

## Ports

| port | meaning | layer |
| --- | --- | --- |
| P | outer end of the winding, below the bottom-left corner | met5 (and met4) pad |
| N | inner end, brought out under the turns on met3 | met5 (and met4) pad, beside P |
| VSS | the patterned shield | met2 tab at the middle of the top side |

## Drawing

- The winding is one trace of width W on met5 and the same trace on met4, stitched by rows of via4 across the width at most 10 um apart along every side. It starts at P, runs up the left side and turns clockwise inward with a pitch of W + S. Corners are square, so the drawn area is W times the centre-line length.
- The inner end drops straight down to the N pad on a met3 underpass of width W, joined to met4 by via3 arrays at both ends. Both pads lie W + S below the outer edge.
- Under the winding lies a patterned shield. Its li strips, 2 um wide at a 4 um pitch, run from the frame toward the centre, across the trace above them, and stop 1 um short of the diagonals. The frame lies just outside the winding. It is 10 um of li, met1 and met2 joined by rows of mcon and via1 every 4 um, cut 1 um wide at the middle of the bottom side so that it forms no loop (section Closed frame), and tied to the VSS tab at the middle of the top side. The cut runs on through the middle strip of the bottom triangle, which the model counts as one whole strip.
- Nothing else is drawn, in particular no device or marker layer. Magic's SKY130 technology has no inductor device, so a spiral extracts as a wire from P to N.

## Model

The model is a pi network. L and the series R lie between P and N, and half of the plate capacitance sits at each port, in series with the shield's resistance to VSS. No field solver is used. Skin effect (the skin depth is about 5 um at 250 MHz, above the stack's thickness), eddy loss in the substrate under the shield and the capacitance between turns are not modelled.

- L comes from the current-sheet expression of "Simple Accurate Expressions for Planar Spiral Inductances" (section II) for a square spiral, with d_avg = (d_out + d_in)/2 and the fill ratio (d_out - d_in)/(d_out + d_in), where d_in = d_out - 2 n W - 2 (n - 1) S. The modified Wheeler expression of the same section is the second closed form, and a test holds the two within 5% for both spirals.
- The series R is the winding with the P lead on met4 and met5 in parallel, plus the met3 underpass, each as its centre-line length over W squares. The crowding term of "Analysis of Current Crowding Effects in Multiturn Spiral Inductors" (section III) multiplies the winding's part by 1 + 0.1 (f/fcrit)^2, with fcrit = 3.1 (W + S) Rsheet / (2 pi mu0 W^2) for the stack's sheet resistance. f is the highest frequency that the sizing predicts by (C4), which reads about 20% above the simulated one, so the term errs high.
- The SPICE text takes the sheet resistance from the kit's parameters sw_sky130_fd_pr__res_generic_m3_rs, _m4_rs and _m5_rs, and fcrit follows them too. A corner that sets res therefore moves R. The Python model gives typical (46, 46 and 27.5 mohm per square) and high values (53, 53 and 32), and the sizing report prints both.
- C is the winding's capacitance to the shield, its frame and the substrate between the strips. We fitted the coefficients to Magic's extraction of straight met4 and met5 lines over the drawn strip pattern (section Capacitance). They are 11.48 aF/um2 of trace, 79.5 aF/um of open edge, 17.2 aF/um of an edge that faces the next turn 2 um away, and 56.2 aF/um more on an open edge along the frame. The open edges are taken as 4 (d_out + d_in), of which 4 d_out lies along the frame. The leads' and the underpass's crossings over the frame are left out. The model refuses spacings other than 2 um, since the facing coefficient is known there only.
- The shield's R seen by each half plate is twice that of the whole shield. A strip that takes plate current evenly over the length c that the turns cover shows a third of its resistance, so the strips together show (r/3) sum(c^3)/sum(c)^2, with r the strip's li resistance per um. The frame adds a third of each half's resistance from the cut to the tab, with its two halves in parallel. The frame's sheet is li, met1 and met2 in parallel at typical values, and the shield's R does not follow the res corner.
- The self-resonance with one port grounded is 1/(2 pi sqrt(L C/2)). The sizing refuses a spiral whose self-resonance lies below twice the target frequency.

## Figures

The figures come from the sizing report of `make sizing`, with the crowding term at 303.7 MHz, and Magic's capacitance from `python -m snevo.plate compare`, both at commit 1eb8994.

| item | spiral_l1 | spiral_l2 |
| --- | --- | --- |
| outer size, turns, width, spacing | 550 um, 5, 28 um, 2 um | 550 um, 8, 16 um, 2 um |
| inner size | 254 um | 266 um |
| centre-line length, underpass | 8054 um, 164 um | 13064 um, 152 um |
| L, current sheet (modified Wheeler) | 14.52 nH (14.68 nH) | 38.78 nH (39.23 nH) |
| fcrit, typical sheet | 258.6 MHz | 475.1 MHz |
| R typical, at DC and with crowding | 5.22 ohm, 5.90 ohm | 14.49 ohm, 15.06 ohm |
| R high, at DC and with crowding | 6.05 ohm, 6.64 ohm | 16.80 ohm, 17.29 ohm |
| Q at 303.7 MHz, typical and high | 4.69, 4.17 | 4.91, 4.28 |
| C, model and Magic | 3.19 pF, 3.28 pF (model 2.7% low) | 3.18 pF, 3.22 pF (model 1.4% low) |
| shield R per half plate | 3.61 ohm | 3.56 ohm |
| self-resonance, one port grounded | 1046 MHz | 641 MHz |
| cell, with frame and tab | 570 um x 600 um | 570 um x 588 um |

## Capacitance

`python -m snevo.plate calibrate` draws seven calibration cells. Each holds one line, or five lines abreast at 2 um, of met4 under met5 with via4, over the strip pattern. Magic extracts each one (`extract all`, `ext2spice cthresh 0`), and a least-squares fit gives the three coefficients. The five single lines alone give 11.42 aF/um2 and 80.3 aF/um. In a group of five, each edge that faces a neighbour 2 um away adds only about a fifth of an open edge, because the turn beside it shields the fringe field.

| cell (length x width x lines, um) | Magic |
| --- | --- |
| 200 x 10 x 1 | 56.56 fF |
| 200 x 20 x 1 | 80.95 fF |
| 400 x 20 x 1 | 158.94 fF |
| 200 x 40 x 1 | 129.74 fF |
| 400 x 40 x 1 | 253.54 fF |
| 400 x 20 x 5 | 593.94 fF |
| 400 x 10 x 5 | 356.03 fF |
| 400 x 20 x 1, frame along one edge | 181.42 fF |

The framed line is the single 400 um line again with 10 um of li, met1 and met2 along one long edge. Its 22.5 fF more over 400 um give the frame edge's coefficient.

`python -m snevo.plate compare` extracts each built spiral cell the same way. It sums the capacitance from the P and N net, which Magic merges, to every other net. The model reads 2.7% (L1) and 1.4% (L2) under Magic, most of it the leads' crossings over the frame. With Magic's C, L2 resonates at about 637 MHz, still above the rule's 600 MHz.

## Check

Magic's SKY130 technology has no inductor device, so `signoff` can neither match a spiral cell to its schematic nor extract it, and both stay 'tool:' rows in signoff/pending. `make check-spirals` runs snevo/layout/spiral_check.py on each cell in their place. It flattens the cell, joins li to met5 through their cuts, and fails on any of these findings.

| duty | finding starts with |
| --- | --- |
| P and N joined by one path of the winding's metal, with the met3 underpass on it and no branch | path: |
| no turn touching the next | turns: |
| VSS on the tab, apart from P and N | shield: |
| no conductor but the winding closing a loop round the winding's centre, on one layer or on several joined by their cuts | shield: |
| no stretch of a side longer than 10 um without a via4 row, and a row within 2 um of each end of a side and of the winding | via4: |
| P on the winding's outer end, N off the winding, and the underpass leaving from the inner end by via3 | ports: |

- A loop is found with a thin ray from the winding's centre straight down through the frame's cut. Each piece that the ray crosses is split in two, and a cycle of pieces and cuts that crosses the ray a net number of times runs round the centre. The finding names the layers of the loop, the cuts that join them and where it crosses the ray. A frame cut elsewhere is judged alike, and only the place named changes.
- The sides come from the winding's met5 by an opening along x and along y with a line twice the trace's width. Each side runs through the corner squares at its ends, so a row in a corner counts for both sides that meet there. The drawing puts the rows at most 10 um apart and 0.4 um inside each end.
- The outer and inner ends are the two side ends that no other side shares, the farther from the centre being the outer one.
- On the built cells the check takes about 0.75 s a cell on one core (`/usr/bin/time` on `python -m snevo.layout.spiral_check` under the KLayout Python, three times a cell at a412709), against about 0.5 s before these duties.

Each duty has a fault in CI that `make check-spirals` must catch in a patched copy: shield_loop_closed (a 1 um bridge of li, met1 and met2 across the cut), via4_side_removed (no via4 rows on the bottom side of any turn) and spiral_ports_swapped (the labels P and N exchanged).

## Closed frame

The frame runs just outside the winding, so closed it would be a shorted turn round the whole spiral. `python -m snevo.tile build/teg/sizing.json --frame-at 243.3` (at 3801ecf) estimates what it would do at the extracted core's frequency at tt. The ring is 224 squares of li, met1 and met2 in parallel, and its L is that of a square loop of round wire. The mutual inductance to the winding comes from Neumann's formula on both centre lines, and the ring reflects (w M)^2 / (R + j w L) into the spiral.

| item | spiral_l1 | spiral_l2 |
| --- | --- | --- |
| ring R and L | 13.93 ohm, 2.09 nH | 13.93 ohm, 2.09 nH |
| mutual to the winding | 2.67 nH | 4.48 nH |
| added series R | 1.14 ohm on 5.66 ohm (+20%) | 3.20 ohm on 14.86 ohm (+22%) |
| L lost | 0.17 nH of 14.52 nH | 0.48 nH of 38.78 nH |

Q falls by about a fifth. That is why the frame is cut, and why the check looks for a loop, since no extraction here sees one.

## Geometries tried

The first core's L2 (600 um, 12 turns of 20 um) resonates at 487 MHz with one port grounded, under the 600 MHz that the rule asks for at a 300 MHz target. We ran each pair below at ss, the corner with the least swing, on the extracted core with the new models. The command was `python -m snevo.study --corners ss --core build/teg/extracted/esilro_core.spice -j 4 --spirals L1/L2 ...`, with the crowding term at the record's 303.7 MHz for every pair, at commit 1eb8994. Geometries are outer size, turns and width in um, all at 2 um spacing. Self-resonance is that of L2.

| L1 | L2 | L2, Q | self-resonance | swing_mv | freq_mhz | t90_us | idd_ua |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 500, 7, 30 | 600, 12, 20 | 46.6 nH, 5.72 | 487 MHz | 155.1 | 229.6 | 0.0604 | 3246 |
| 500, 7, 30 | 500, 11, 14 | 46.9 nH, 4.76 | 593 MHz | 155.3 | 242.7 | 0.0539 | 3230 |
| 500, 7, 30 | 550, 10, 20 | 35.0 nH, 5.25 | 617 MHz | 158.4 | 260.2 | 0.0436 | 2975 |
| 600, 4, 28 | 600, 12, 20 | 46.6 nH, 5.72 | 487 MHz | 157.6 | 227.8 | 0.0571 | 3177 |
| 600, 5, 28 | 550, 9, 16 | 43.2 nH, 5.08 | 589 MHz | 160.0 | 232.5 | 0.0415 | 2730 |
| 550, 5, 28 | 550, 9, 16 | 43.2 nH, 5.08 | 589 MHz | 161.6 | 241.3 | 0.0458 | 2971 |
| 600, 4, 28 | 500, 11, 14 | 46.9 nH, 4.76 | 593 MHz | 157.9 | 240.8 | 0.0510 | 3167 |
| 600, 4, 28 | 550, 10, 20 | 35.0 nH, 5.25 | 617 MHz | 160.1 | 257.9 | 0.0421 | 2907 |
| 550, 5, 28 | 625, 7, 24 | 30.0 nH, 5.62 | 632 MHz | 157.4 | 261.1 | 0.0372 | 2700 |
| 550, 5, 28 | 600, 7, 22 | 30.1 nH, 5.39 | 661 MHz | 158.5 | 264.8 | 0.0362 | 2694 |
| 550, 5, 28 | 600, 7, 18 | 36.1 nH, 5.14 | 634 MHz | 161.4 | 254.5 | 0.0398 | 2821 |
| **550, 5, 28** | **550, 8, 16** | **38.8 nH, 4.91** | **641 MHz** | **161.3** | **251.9** | **0.0411** | **2880** |
| 550, 5, 28 | 500, 9, 14 | 40.4 nH, 4.58 | 669 MHz | 159.8 | 252.1 | 0.0415 | 2919 |
| 675, 5, 40 | 625, 7, 24 | 30.0 nH, 5.62 | 632 MHz | 160.8 | 258.3 | 0.0351 | 2611 |
| 675, 5, 40 | 600, 7, 18 | 36.1 nH, 5.14 | 634 MHz | 165.2 | 252.5 | 0.0373 | 2724 |
| 675, 5, 40 | 550, 8, 16 | 38.8 nH, 4.91 | 641 MHz | 164.7 | 250.0 | 0.0383 | 2774 |
| 700, 5, 36 | 600, 7, 18 | 36.1 nH, 5.14 | 634 MHz | 161.7 | 241.0 | 0.0348 | 2504 |
| 600, 5, 28 | 600, 7, 18 | 36.1 nH, 5.14 | 634 MHz | 158.6 | 244.3 | 0.0369 | 2607 |
| 600, 4, 28 | 600, 7, 22 | 30.1 nH, 5.39 | 661 MHz | 159.7 | 269.6 | 0.0375 | 2785 |
| 700, 5, 36 | 550, 8, 16 | 38.8 nH, 4.91 | 641 MHz | 162.9 | 239.4 | 0.0357 | 2546 |

We took L1 = 550 um with 5 turns of 28 um and L2 = 550 um with 8 turns of 16 um (the bold row).

- Its L2 resonates 7% above the rule. L2 with 9 turns of 16 um (589 MHz) or 11 turns of 14 um (593 MHz) falls under it.
- The 40 um and 36 um L1 traces give up to 4 mV more swing. But their fcrit (about 177 and 198 MHz) lies well below the oscillation frequency, where the first-order crowding term no longer holds. With 28 um, fcrit (259 MHz) is about the oscillation frequency.
- With the crowding term in, the first core's spirals still swing 155.1 mV at ss. The review's 145.7 mV came with the earlier plate model, whose capacitance was 4% (L1) and 11% (L2) above today's.
- We chose the pair while the plate model was still being fitted. The table is the same pairs run again with the final model.
- These are provisional sizes. The sizing search replaces them.
