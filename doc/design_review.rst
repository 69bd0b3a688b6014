Design review table
===================

This is the project's own table of the faults found in the plan. Rows 1 to 10 are the findings of the plan's design review, in its order. Rows 11 to 15 are the cases of the second review of the plan, in its order. Rows 16 and 17 were found while sizing the first core. From row 18 on, the numbers are those of the review of the revised plan. Rows 19, 20, 21 and 24 came with the growth-rate fit and the vmin bench, rows 18 and 22 with the spiral cells, rows 13 and 14 were closed with the tile, row 27 came with the repair of the spiral check, rows 23, 25, 26 and 28 to 33 came with the sizing search, rows 34 and 37 of the review at the sixth landing came with the two-stage benches, rows 30 and 31 were closed with the PV chip, rows 38 and 40 came in part with the views, rows 42 and 44 to 46 and the prediction part of row 43 came with the swing prediction, and row 47 came with the note on the tile's supply.

The study figures come from ``python -m snevo.study -j 6`` at commit a8c9ee8, pre-layout, at 100 mV. Its cases are the plan's starting point (40 fingers of 10 um at L = 0.5 um, L1 = 10 nH, L2 = 89 nH, plates over bare substrate, no MIM, no load) and the current sizing record.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 30 25

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - 1
     - Device facts taken from two model libraries, which differ fourfold in native current.
     - high
     - snevo/models.py is the one place that writes model lines, from the combined library as the sign-off loads it, with the sign-off's ngspice settings.
     - tests/test_models.py, one finger at VGS = VDS = 100 mV against ``signoff sim ... op --corner tt --schematic`` within 1%.
   * - 2
     - CI time over budget by three to seven times.
     - high
     - The startup deck stops at 1.2 us. The core has 40 wide fingers a stage (40 um each). Faults rebuild only what their patch touches. Pre-layout studies are not on the CI path. Magic's R and C network of the core (17225 resistors) took 1115 s of CPU for one startup run, so the benches run it with each net's resistors reduced to a tree (snevo/reduce.py), 13 s a run.
     - doc/ci_budget.md, from timed runs of both netlists and of the whole CI job.
   * - 3
     - native_w_third cannot fail B1 on a core with start-up margin.
     - high
     - It holds for this core too. With 14 of its 40 fingers the extracted core still starts at tt, ss and ff, with swings of 119, 90 and 139 mV (fault native_w_third in the CI run of commit ac9365b). The B1 entry stays and is listed as a miss. A second entry names B2, which it fails. With the spiral cells' models the swings are 135, 114 and 162 mV (CI run of commit 1eb8994). On the searched core with its mended gate wiring, ``signoff sim signoff/esilro_teg.toml startup --corner C`` on the fault's build at commit f3c677c still starts at all five corners, with swings of 149.1, 127.9, 176.8, 108.3 and 149.5 mV at tt, ss, ff, ss_high and ff_high. B2 catches it at all of them but ff.
     - signoff faults check, entries native_w_third and native_w_third_swing.
   * - 4
     - spiral_q_halved is caught only by chance.
     - high
     - spiral_q_halved patches snevo/spiral.py to count every square of the winding and the underpass twice, which doubles the series R in the Python model and in the SPICE text. Its build remakes only the spiral models (row 22). The extracted core then does not start at tt, ss or ff (B1 reads 0 at each, `signoff sim signoff/esilro_teg.toml startup --corner C` on a patched copy of commit eb03c00), and the (C7) prediction moves from 43.4, 46.4 and 45.2 mV to 75.9, 80.4 and 78.1 mV (the sizing run on the patched copy at commit eb03c00, written to a scratch file). A second entry runs the spiral model's hand-calculation test.
     - signoff faults check, entries spiral_q_halved (spec:B1) and spiral_q_halved_model (tests/test_spiral.py).
   * - 5
     - Spiral plate capacitance three to five times the plan's figure.
     - medium
     - The model takes the plate's capacitance by area, open edge, facing edge and frame edge, with coefficients fitted to Magic's extraction of drawn lines over the shield's strips, half on each port. The MIM bank is one 10 um square. On the drawn spirals the model reads 2.7% (L1) and 1.4% (L2) under Magic (doc/spiral.md, section Capacitance).
     - tests/test_spiral.py (hand calculation); ``python -m snevo.plate compare`` on the built cells.
   * - 6
     - An .ic kick ten times the stated size.
     - medium
     - The core starts from its operating point. A 20 uA, 1 ns current pulse into G1 kicks it.
     - tests/test_startup_bench.py, first-cycle swing of the core at 10 mV below 10 mV (about 2 mV at ff).
   * - 7
     - Ratio-only bisection misjudges a saturated oscillation.
     - medium
     - The vmin bench decides each step on the sign of the fitted growth rate, or on an envelope that has settled above three times the kick before four peaks could be fitted. No amplitude ratio or floor decides.
     - tests/test_growth.py (small and large saturated oscillations, saturation before four peaks, each limit just inside and just past); tests/test_vmin.py; B6 in every sign-off run.
   * - 8
     - A dead core voids its run, so a B1 fault reads as a crash.
     - medium
     - Swing and osc come from window maximum and minimum measures, which exist on a dead core. The crossings of the period, growth and t90 are in the bench's may_fail.
     - tests/test_startup_bench.py, the deck at 10 mV prints osc = 0 with no ngspice error.
   * - 9
     - One views folder for two different chips.
     - medium
     - Open, comes with the views.
     - None yet.
   * - 10
     - A let on a failed measure voids the run, and a non-binary osc passes B5.
     - medium
     - No let reads a measure of may_fail. snevo/startup_post.py, run by the sign-off after each run, turns the crossings into freq_mhz and t90_us and prints nothing for a dead core. osc is set only to 0 or 1.
     - tests/test_startup_bench.py (four synthetic waveforms) and tests/test_startup_post.py.
   * - 11
     - Every row runs with G1 and G2 unloaded, though they drive the multiplier. The plan's core with 3 pF on each gate does not start at any corner (study case plan_gate_load_3pf).
     - high
     - configs/teg.yaml gives the most that the multiplier may load each gate with (0.5 pF and 20 kohm). The sizing adds it to the gate node and the startup bench puts it on G1 and G2. The multiplier must be held to it when it is built.
     - Every startup run of the sign-off. The multiplier's own bench is not built yet and is on signoff/pending.
   * - 12
     - Spiral plate capacitance returns through the substrate. With 60 ohm in series with each half plate the plan's core does not start at any corner (study case plan_substrate_60ohm).
     - high
     - The spiral model puts each half plate on a patterned li shield tied to VSS, with the shield's capacitance and its strip resistance (4.3 ohm a half plate at these sizes). The current core starts with it. The shield is not drawn yet.
     - tests/test_spiral.py, and every startup run. The drawn shield is on signoff/pending.
   * - 13
     - Spiral inner-end crossings and tile wiring are in no simulation. With the underpass and a lead added, the plan's core still starts, but its start-up from noise at ff takes 2.4 us, over B4 (study case plan_crossings).
     - high
     - The spiral model's series R takes a met3 underpass across the turns and an outer lead of the same length on met4 and met5. Magic cannot extract the tile (its spirals short its ports), so snevo/tile.py models the tile's leads, VDD strap and VSS tree from their drawn geometry, with the kit's sheet parameters and Magic's area, edge and overlap capacitances, and the four spirals' mutual inductance from their drawn centre lines. The model sits between the core's ports and the spiral models in the startup and vmin benches, so every start-up row runs with it. The mutual inductance of the mirrored neighbours (k of 0.031 and 0.032) took 8.6 mV from the swing at ss on the extracted core when both spirals of a pair were wired P to N alike (146.4 mV, under B2). The tile wires l2b and l1b N to P instead, and then the mutual adds to each spiral's inductance (160.9 mV).
     - tests/test_tile.py (one lead's R and C and the drain-to-drain coupling against hand calculations, parallel filaments against the closed form and the tile's mutual inductance against a second summation, drawn leads equal to the model's pieces); ``signoff run``, every start-up row with the tile's model; study cases design_uncoupled and design_wired_alike. The tile's pex stays a 'tool:' row on signoff/pending.
   * - 14
     - The stand-in for tile LVS can pass spirals wired to the wrong nets.
     - high
     - ``make check-tile`` (snevo/layout/tile_check.py) cuts each spiral out as a black box with its P and N pads and its shield tab as pins, and the core as a black box whose pins are its labelled nets, the core being the signed-off cell shape for shape. It compares the cell type and the nets at every pin with the tile's schematic, and a top-level shape that touches a box's body is a finding.
     - tests/test_tile_check.py (the built tile passes; the L2 leads uncrossed, an L1 swapped with an L2, a spiral removed, a bridge onto a winding, a core shape removed, a missing or garbled GDS and a wrong cell fail); signoff faults check, entries tile_l2_uncrossed and tile_l1_l2_swapped.
   * - 15
     - The kick skips most of the growth time that B4 limits. On the plan's core the kicked t90 is about half the time from thermal noise (0.078 against 0.157 us at tt, 0.21 against 0.47 us at ff).
     - medium
     - t90_us is the time along the fitted growth line from the thermal-noise amplitude 2 sqrt(kT/C) of the gate node to the first fitted level, plus the kicked run's own time from there to 90%. The growth constant is fitted since row 19.
     - tests/test_startup_post.py (hand values on a van der Pol envelope) and tests/test_startup_bench.py (t90 for kicks of 0.2, 2 and 20 uA at tt and ss).
   * - 16
     - L2's self-resonance with one port grounded (463 MHz) is under twice the 300 MHz target, which the plan's sizing rule would reject.
     - medium
     - The sizing refuses a spiral whose self-resonance lies below twice the target. The new L2 (550 um, 8 turns of 16 um) resonates at 641 MHz by the model and about 637 MHz with Magic's capacitance (doc/spiral.md).
     - tests/test_sizing.py and tests/test_spiral.py, a target just past and just inside the rule.
   * - 17
     - The frequency by (C4) is about 20% above the simulated one (273 to 285 against 232 to 235 MHz). The drain node's capacitance, which the paper's stage model leaves out, was taken for the cause.
     - low
     - Most of the gap was the gate capacitance. BSIM's cgg at the operating point leaves out the overlap capacitance, 0.92 pF a gate at tt. The sizing library takes the gate and gate-drain capacitance from the finger's admittances instead, and (C4) now reads 251 to 263 MHz. The ring's small-signal network adds the gate-drain capacitance (about 5%) and the drain capacitance (about 3%), and its pole at the start-up threshold (231 to 243 MHz) lies near the settled frequency. The sizing's band check still uses (C4), and the band is met with room.
     - tests/test_device.py, the admittance's gate capacitance against the operating point's cgg plus cgso and cgdo; tests/test_predict.py, the sizing's pole against ngspice's pole-zero analysis of the schematic; doc/device.md, section Frequency.
   * - 18
     - Spiral R modelled at DC only. The first-order current-crowding term (fcrit 250 MHz for the first core's L1, 387 MHz for its L2) raises L1's R 8% and L2's 3% at 224 MHz. With only those two resistances changed, the review found the extracted core's swing at ss falling from 156.2 to 145.7 mV, under B2.
     - high
     - snevo/spiral.py multiplies the winding's R by 1 + 0.1 (f/fcrit)^2 at the highest frequency that the sizing predicts, and the SPICE text takes the kit's met3, met4 and met5 sheet parameters, so res corners follow. It landed with new spirals that meet the self-resonance rule (row 16). After extraction the core swings 177.6, 161.3 and 201.5 mV at tt, ss and ff with the term in, 11.3 mV over B2 at ss (CI run of commit 1eb8994).
     - tests/test_spiral.py (R with the crowding term at 300 MHz by hand; the SPICE model's DC resistance at the kit's tt and hh sections); B2 in every sign-off run.
   * - 19
     - The growth constant was read from two levels a factor of 2 apart, and a ring that grows 1.72 times a half period crosses both on neighbouring edges. On the schematic at commit 639418c the bench read 6.72 ns at tt against a fitted 4.42 ns, and t90 moved with the kick (0.0515, 0.0572 and 0.0625 us for 0.2, 2 and 20 uA).
     - medium
     - snevo/growth.py fits a least-squares line to the logarithm of successive half-period peaks of the differential gate voltage, which the startup deck writes to vdiff.raw. The 90% time is read on the peak envelope. t90 now moves by 1% or less over two decades of kick (doc/esilro_teg.md, section Growth rate and t90).
     - tests/test_startup_bench.py, t90 within 5% for kicks of 0.2, 2 and 20 uA at tt and ss; tests/test_growth.py, fast (2.75 times a period) and slow (1.1 times) growth of known sigma.
   * - 20
     - A decaying fit runs into ngspice's numerical floor. At 10 mV the ring decays 0.65 times a half period. The review found its peaks non-monotonic at about 1e-10 V after 83 ns at tt, inside a 20-period window, so the bracket check would fail and B6 would never be measured.
     - high
     - Only peaks above 1% of the first one after the kick, and above 1 uV, count. A run with fewer than four of them is decaying. At 10 mV the fit ends near 24 ns at tt.
     - tests/test_vmin.py, the 10 mV bracket end on the schematic at tt and ff reads decaying without an error; tests/test_growth.py, a decay into added 1e-10 V noise and the floor just inside and just past 1%.
   * - 21
     - A growth window of 3 to 30 times kick_mv reaches the plateau. kick_mv already holds about two periods of growth (10.4 mV at ss on the extracted core against a first peak after the kick of 3.9 mV), so the window's top lies at the 312 mV plateau.
     - high
     - The window runs from twice the first peak after the kick to 10% of the late-window peak-to-peak amplitude, with at least four peaks. We read the amplitude as peak to peak, since the schematic at tt holds only two peaks under 10% of the peak. Where fewer than four remain, the window starts at the first peak, and then reaches half the plateau if it must. Near Vdd(min), where the window is empty, the fit runs from the first peak to half the plateau.
     - tests/test_growth.py (large saturated oscillation at its small-signal rate, the plateau under four first peaks); B4 in every sign-off run.
   * - 22
     - The search absorbs spiral_q_halved. sizing.json depended on snevo/spiral.py, so the fault's build re-ran the sizing, which a search would size around the doubled R.
     - high
     - The Makefile leaves snevo/spiral.py out of the sizing record's prerequisites. The netlist step computes each spiral's model from the record's geometry (snevo/netlist.py, spiral_values), and the layout step draws it from the same geometry. spiral_q_halved's build is ``make netlist`` and remakes only the spiral models.
     - tests/test_faults.py, the builds of spiral_q_halved, native_w_third (which now patches the record reader), the tile faults and the spiral faults on a copy each leave sizing.json byte for byte equal and change what they aim at; signoff faults check, entry spiral_q_halved.
   * - 23
     - Search transients on the CI path and out of the budget. Fault builds would remake the sizing, and each confirmed candidate costs nine startup runs.
     - high
     - No fault build remakes the sizing (row 22). The search confirms the best screened candidate, falls back once at most, and bisects only the chosen one at its predicted worst corner. .ci/run builds before the tests, so the search runs once a chip.
     - doc/sizing.md, section Run time; doc/ci_budget.md.
   * - 24
     - The startup bench's 50 mV osc floor is no Vdd(min) criterion. The extracted core keeps oscillating at 60 mV on tt with a swing under that floor, so osc reads 0, and S1 is missed, although its Vdd(min) is 57.9 mV.
     - medium
     - The vmin bench decides on the sign of sigma or a settled envelope above three times the kick, never on the floor.
     - tests/test_growth.py, small saturated oscillation (31 mV) and a plateau of 2.7 first peaks; tests/test_vmin.py, the bisection against sigma interpolated to zero at three supplies.
   * - 25
     - The hand-sized core fails at the crossings of passives and temperature.
     - high
     - The search works over nine corners that hold these crossings (doc/sizing.md), and ``make crossings`` reruns the study on the extracted core (doc/esilro_teg.md, section Crossings). With its gate wiring mended (doc/esilro_teg.md, section Gate resistance), the searched core meets B2 at ss with high passives, which is now a corner of the sign-off. It does not start at ff, 85 C with high passives, and signoff/pending lists that case.
     - ``make crossings``; signoff at ss and ff with high passives.
   * - 26
     - Least current is the wrong objective for a cold start.
     - medium
     - The search ranks on the start-up source voltage, Vdd(min) + Idd(Vdd(min)) x R, with R = 5 ohm from the chip file.
     - tests/test_sizing.py, the choice with unequal values in both orders and the source voltage against a hand ACM calculation.
   * - 27
     - The spiral check sees neither the shield's shape nor the port sense. The frame's cut closed on li, met1 and met2 passed DRC and the check, every via4 row of one side removed passed too, and so did P and N swapped, since the path check is symmetric in them.
     - high
     - snevo/layout/spiral_check.py now finds any conductor but the winding that closes a loop round the winding's centre, on one layer or on several joined by their cuts, and says where it crosses a ray from the centre through the frame's cut. It finds each stretch of a side over 10 um without a via4 row and each end of a side or of the winding with no row within 2 um. It holds P on the winding's outer end and N beyond the underpass from the inner end. A closed frame would add about 22% to L2's series R at 243 MHz by the estimate in doc/spiral.md, section Closed frame.
     - tests/test_spiral_check.py (loops on li, met1, met2, all three and through an mcon, a strip joined across the cut, one row removed, a row gap and an end row just inside and just past their limits, the last row before the underpass removed, P and N swapped, P on a turn, the tab removed); signoff faults check, entries shield_loop_closed, via4_side_removed and spiral_ports_swapped; tests/test_tile.py, the closed-frame estimate by hand.
   * - 28
     - A stretch row at ff, 85 C and high passives needs a binding corner.
     - high
     - signoff/esilro_teg.toml adds ss and ff with res and cap high at 27 C as corners, so S1 and S2 run there. The project's own stretch rows are P1, the swing at ss with high passives and -40 C, and P2, 60 mV at ff, 85 C with high passives.
     - signoff run at ss_high and ff_high.
   * - 29
     - Spiral and lead models do not follow temperature.
     - high
     - The spiral and lead models take the kit's tc1 and tc2 about its tref of 30 C, in Python and in the SPICE text through ``temper``.
     - tests/test_spiral.py, the spiral's R at 85 C and -40 C against the kit's met3, met4 and met5 resistors in ngspice, and Python against the SPICE text; tests/test_tile.py for one lead and the VSS tree.
   * - 30
     - CI budget understated.
     - high
     - Up to three confirmations in each of the search's two groups and one vmin session. The whole CI job with both chips took 39.8 minutes on two cores at c84d328.
     - doc/sizing.md, section Run time; doc/ci_budget.md, section Both chips on two cores.
   * - 31
     - The PV spiral limit conflicts with the self-resonance target.
     - high
     - The search keeps only the spirals that the model puts above twice the target, and reports a target that no candidate meets with its shortfall. On the PV chip its choice has L1 at 1098 MHz and L2 at 1023 MHz by the model, so the 1 GHz target is met. A chip file whose target no spiral within its limits can reach fails with an error that names its spiral limits. The PV core misses B2 for want of swing, not of self-resonance (doc/esilro_pv.md).
     - the PV sizing report (build/pv/report/sizing.txt); tests/test_sizing.py, the self-resonance rule just past and just inside; tests/test_chips.py, a band that no spiral can reach.
   * - 32
     - CI cannot bisect every candidate for the objective.
     - high
     - The search ranks on the (C7) prediction and bisects the chosen candidate at its predicted worst corner, and the sizing report gives both.
     - the sizing report (build/CHIP/report/sizing.txt); B6.
   * - 33
     - Three smaller slips: B5 only at tt, ss and ff, the reducer's check at ss, and ss at -40 C with high passives missing from the search.
     - low
     - B5 keeps its corner list. ss at -40 C with high passives is one of the search's nine corners. The reducer's check still runs at ss, which is open.
     - tests/test_models.py holds the nine corners' model lines; the reducer's corner is not moved.
   * - 34
     - The sign-off outgrows CI's budget. B5's 120 mismatch runs of 1.2 us took 2330 s of CPU, while the core settles within 0.06 us.
     - high
     - The startup deck judges a short stage of 120 target periods first, with the settle tolerance scaled to its 40-period windows (2.78% against 5% over 72 periods), and ends a run that has settled above the floor there. Every other run resumes to 1.2 us in the same session and is judged as before. A short stage of 100 periods with windows of 20 read the swing at ff 0.56 mV under the one-stage bench, since the swing is a sampled maximum, so the stage was lengthened (doc/esilro_teg.md, section Two-stage startup bench).
     - ``make compare-benches`` at the five corners, the 40 samples at ss, S1, S2, P1, P2 and the vmin sessions, with no osc verdict changed, the swing within 0.39 mV, the frequency within 0.05 MHz, t90 within 0.44% and Vdd(min) unchanged; tests/test_startup_bench.py and tests/test_startup_post.py; the two-core CI run in doc/ci_budget.md.
   * - 37
     - The revised budget does not add up. With the vmin session unchanged the thermoelectric chip still takes 29 to 35 minutes on two cores.
     - high
     - Each vmin step runs 100 target periods in place of 1.2 us, with the same eight halvings, so a session takes about 47 s of CPU in place of 172 s. The tests run over two xdist workers, each in its own folders, with the build made once under a lock.
     - The same comparison, Vdd(min) unchanged at all five corners; tests/test_vmin.py; the two-core CI run in doc/ci_budget.md.
   * - 38
     - The views were to be committed, and they are generated. A committed view written outside CI has no built copy to hold it to, and a committed datasheet prints stale figures after the next search.
     - high
     - ``make views`` writes the LEF of the tile and of the core into build/CHIP/views/ from the built GDS, and ``make datasheet`` writes build/CHIP/datasheet.md from the files of the last sign-off, on every CI run. Only the xschem symbols, the Magic script and the generator are committed. The Verilog-A model is not built yet (signoff/pending).
     - signoff's lef check on both chips' LEFs; tests/test_symbols.py, each symbol against both chips' built .subckt; tests/test_datasheet.py; doc/views.md.
   * - 40
     - Four smaller slips. One fault entry named two rows. OpenVAF keeps no variable's value between time points. At 60 mV some corners print no frequency and lie within 5 mV of Vdd(min). signoff's lef check cannot tell VDD, G1 and G2 apart through the windings.
     - low
     - Each fault entry names one row. make check-tile holds each top-level port label to the metal that the tile's plan gives its port, taken from the leads' pieces and the VSS tree and never from the labels, and the fault tile_g1_label_on_g2 puts G1's label on G2's lead. The model's two slips wait for the Verilog-A model.
     - tests/test_tile_check.py, a label moved onto another port's lead, off its own, on the wrong metal, missing and doubled; the fault entry on both chips.
   * - 41
     - The prediction takes the bias at VG = VD = VDD. The (C7) screen predicted a start at ff, 85 C with high passives, where the chosen candidate's transient does not start, and the prediction read 10 to 15 mV under the bisection at the locked corners.
     - high
     - Every prediction takes the ring's DC operating point, VG = VD = VDD - I R with L1's series R and the drawn strap and drain leads at the corner's res and temperature (doc/device.md, section Operating point). The pole once moved 5% with the drop because the gm/ID method's ACM model read gm about 20% low at the true point, so the device model is now refitted along the ring's DC path with a barrier-lowering term. The screen also asks the network's pole to grow, keeps candidates predicted dead only at -40 C or 85 C as a second group, and confirms up to three of each group (doc/sizing.md, section Search). The chip keeps its core, since no confirmed candidate starts at ff, 85 C.
     - tests/test_predict.py, the operating point against ngspice's .op at tt and ff_hot_high within 1 mV and the network pole against ngspice's pole-zero analysis and impedance fit at all nine corners; tests/test_sizing.py, the screen on two earlier candidates; B6 before and after in doc/esilro_teg.md.
   * - 42
     - The tile's plan for every screened candidate breaks the search's budget, at 0.07 to 0.19 s of CPU a candidate.
     - high
     - The screen's swing stage takes L1's strap and drain leads as its 14 squares, and the rest of the tile from a table made once per pair of spirals: the tile planned around one representative core (48 fingers of the widest width at the device's least length, one MIM unit), its other leads' R and L, their C to ground and between nets, the spirals' k and the VSS tree. A pair that the tile cannot place around that core takes the table's entry of the same L1 with the nearest L2. The stage also takes the spirals' crowding term at each candidate's highest (C4) frequency, as its record would, and not at the target. A confirmed candidate's record takes its own tile's plan.
     - tests/test_swing.py, the stand-in against each fixed-list candidate's own plan at the 27 C corners, with its largest difference printed and held within half the allowance; the swing stage's CPU time in doc/ci_budget.md.
   * - 43
     - The 185 mV target drops the core that meets B2 and empties the screen.
     - high
     - The prediction part: the screen predicts each candidate's settled swing at the 27 C corners, the allowance is a figure in the sizing code set from the fixed list, and the frontier of the predicted worst 27 C swing against the start-up source voltage goes into build/CHIP/report/frontier.md and frontier.png. The screen on the swing, the new targets and the fallback are not built yet and wait for the next sizing change, which re-sizes both chips.
     - tests/test_swing.py, the frontier on made-up screens in both orders, an empty screen, and the table, plot and summary that frontier.write makes.
   * - 44
     - The accuracy check on the fixed list cannot fail.
     - medium
     - tests/cases/swing_teg.json and swing_pv.json hold 23 and 22 candidates with their pre-layout transients at the seven 27 C corners, made by ``python -m snevo.swing_cases``, and a digest of the bench's templates, the corners' model lines and the code of the spirals, tile, netlists, bench reading, core layout and devices. The test takes the allowance from snevo/sizing.py and fails at a corner where the prediction rises above the transient by more than it, falls under it by more than the under-bound, or gives another start verdict. The cases that miss are strict xfails and listed in signoff/pending.
     - tests/test_swing.py, the fixed list, its digest, the bounds just inside and just past, a missing or garbled candidate, and the worst error in both orders.
   * - 45
     - The device fit is held only where VG = VD, and reads the kit's current 11 to 15% low at ss where the cycle runs.
     - medium
     - One DC grid run of the kit per geometry, process and temperature (VG from -0.3 to 0.5 V, VD from -0.1 to 0.4 V, 5 mV steps), with the finger's current and its intrinsic gate and drain charges, interpolated bilinearly and cached in build/CHIP/device/ beside the gm/ID sweeps. The overlap, fringe and junction capacitance, which BSIM's charges leave out, are the finger's admittances less the charges' capacitance at the same bias, taken as linear capacitors.
     - tests/test_swing.py, the grid against ngspice at points half a step off it at ss and ff, within 2%.
   * - 46
     - Newton on I1 + Y B converges to B = 0.
     - medium
     - The balance is written over B, so it has no root at B = 0. Whether a corner grows is decided on the small signal at rest, with the devices' small-signal figures from the grid. A corner that does not grow is recorded dead, its swing absent. A growing one takes a first amplitude from the fundamental inside a bracket from 0.2 mV to the grid's edge, and Newton's method then settles B, the frequency, the gate's fundamental, the drain's and the gate's second to fourth harmonics and the operating point under oscillation together.
     - tests/test_swing.py, the linear hand case at the gain where the pole crosses the axis, the exponential device's Bessel fundamental within 1%, and a dead corner's record without a swing.
   * - 47
     - No document bounds the tile's VDD, though its gate swing can pass the devices' rating.
     - medium
     - The README and both tile notes state the characterised range and the chip's duty to hold VDD down.
     - none, documents only
