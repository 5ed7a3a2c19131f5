Design review
=============

The plan was reviewed before design work, and the channel was then built to the revised plan.
The table keeps each finding with its failing case, its severity, the fix or the reason for none, and the test or run that covers it.
Findings 12 to 14 came from a second reading of the plan and were checked on the first-cut circuits.
Findings 15 to 22 came from a reading of the first landing's netlists, benches and controller.
Findings 23 and 24 came from the model bench and the controller's flow.
Findings L3, L4, L6 and L7 came from a reading of the drawn channel and its model with operating points at the three corners, and keep the numbers of that reading.
Where the covering run belongs to work that is not built yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The loop locks the -135 degree point, but the OTAs' finite bandwidth moves it away from the -3 dB point. With 400 MHz OTAs the cut-off lands 7 % high.
     - high
     - An rsil lead resistor in series with every capacitor unit, with R_z C_u equal for every unit (0.8 ns including the switch), nulled at the typical corner.
     - The stability bench prints the -135 degree and -3 dB frequencies at codes 0, 16 and 31 at every corner. Then tuned_typical and cutoff in the tune bench.
   * - 2
     - Switches and input pairs at a 0.6 V common mode do not conduct or saturate at ss, 1.08 V, -20 C.
     - high
     - vcm = 0.45 V, PMOS input pairs, every switch at a virtual-ground node, switch lengths of 0.5 um.
     - The headroom bench (project rows switch_overdrive and tail_margin) at every corner, then linearity and tune at the slow corner, which is the slow-and-cold crossing. make crossings (block benches at slow, at ff with 1.08 V and 85 C, and at the two crossings of transistors against passives): the smallest switch overdrive is 228 mV and every tail but the slow corner's feedback tail (37.5 mV, open) has at least 147 mV.
   * - 3
     - DC offsets shift the sine's crossing, by about 1.8 % of fc with small devices.
     - high
     - pol toggles every window, so the detector compares falling crossings in alternate windows and an offset narrows the dead zone instead of shifting it. Input pairs are 60 um2 a side. The comparator was redesigned (finding 15) and the tuning tone doubled, so that the offset's time shift stays well inside D.
     - The project rows comp_offset (comparator offset sigma over 40 samples) and lag_offset (half the difference between the lags of rising and falling crossings through filter, comparators and detector, 8 samples at tt) in CI. make mismatch with both drawn cells extracted: every run at tt (10 samples and nominal) and at slow (5 and nominal) locked within 3.0 % of 10 MHz; at fast 3 of 6 did not lock (finding 7). After the bias rework of finding L4 the fixed seeds drew other values, and lag_offset read 0.615 ns in sample 2 against 0.4 (signoff sim on 2026-12-24): the squaring comparator tripped at 6.9 mV there, and the filter's output offset was 4.83 mV rms over 24 seeds, mostly from the OTA loads. The loads then went to 3.5u/2u, a quarter of their W/L on about the same gate area (gm 0.29 of the input pair's at tt, against 0.49), with the feedback diodes, tail and level shift resized to match, and the comparator's stages 2 and 3 to L = 0.26 um: comp_offset's sigma is 1.70 mV (2.24 before) and lag_offset 0.02 to 0.20 ns over its 8 samples (CI run 9, commit c273339). make mismatch has not been rerun on these circuits.
   * - 4
     - A switch from signal to tuning between frames leaves the signal's state in the filter and can make a false count.
     - medium
     - A rise of tune restarts the window count and blanks the first whole window, a count needs tune high through its whole window, and sel changes only at a window boundary.
     - The tune bench ends with a re-tune while 1 MHz and 9 MHz tones of 400 mV peak-to-peak are present, tune rising late in a window. The locked figure needs no count there.
   * - 5
     - A silent or stuck detector reads as lock.
     - medium
     - The controller samples up and dn as levels where a working detector has both low, and a high level holds the code and keeps done low. Since finding 17 the window after each rise of tune also proves that the detector answers both ways. The locked figure also needs the lag between A and B within 1.2 ns.
     - The controller's testbench (silent, stuck, one-sided, shorted, dead then alive) and the cosimulation test. The project rows retarget_72 and retarget_88 run the tune bench with 72 MHz and 88 MHz clocks, where the loop must move the code.
   * - 6
     - model_cutoff can fail at random while the loop works, because a one-code difference moves fc by 1.5 to 2.8 %.
     - medium
     - The model takes D, the comparator pair's delay difference and the per-code lag from block runs at the same corner and prints the transistor run's margin at the deciding code.
     - The model bench (model_code, model_cutoff) at tt, slow and fast, signoff sim on 2026-12-23 with the comparator and detector extracted: the model lands on the transistors' code at every corner (12, 9 and 16) and its cut-off lies within 0.02 % of theirs. Its lags at the final code lie within 0.16 ns of the transistor run's (tt: 0.06 and 0.04 ns against -0.10 and -0.08 ns for rising and falling crossings), and the transistor run's margin to the nearer dead-zone edge is 0.56 ns at tt, 0.44 ns at slow and 0.10 ns at fast, so the fast corner is the one where a model error of 0.1 ns could move the code.
   * - 7
     - D built from gate delays is too small where fast transistors meet slow passives, and the counter toggles between two codes.
     - medium
     - The code holds at the first reversal of direction, which bounds the error by one step.
     - The controller's testbench checks the hold. D of the drawn detector is 0.47 ns at the fast corner and at ff with slow passives and 85 C, and 0.66 to 0.68 ns at ff with 1.08 V and 85 C (deadzone bench in make crossings). In make mismatch 3 of the 6 runs at the fast corner held at code 17 on a reversal with one polarity's lag at 0.61 ns, and their re-tune stepped back to 16, so locked was 0 with the cut-off within 1.6 %: a code's lag step of about 0.75 ns and the offset's split of the two polarities exceed 2D. Three attempts at a dead zone that spreads less over the corners are recorded with the design failures: an rsil-line detector, drawn and extracted, locked all 23 runs of make mismatch (D 0.75 ns at fast) but reached 1.33 ns over the dead-zone rows' 40 samples at slow and 85 C, and larger reset devices that cut its mismatch lost the balance between the corners. They were out of reach until the fourth attempt, the current-starved detector below. The model bench's sweep at fast (D 0.47 ns drawn with 0.04 ns sigma, 100 starts) holds row 2 for starts from 7.91 MHz up, and its starts from 7.0 to 7.6 MHz end at codes 0 to 2 with done low after 36 cycles, because they need more than 12 steps (finding 8). With the current-starved detector of finding L2, D is 0.89 / 0.90 / 0.93 ns leading and 0.86 / 0.86 / 0.90 ns lagging at tt / slow / fast (CI run 18, commit 7a13f50), and make mismatch with a second draw at fast (seed 7) locked every run at slow and fast and 9 of 10 at tt (2026-12-24). The tt miss was a kept code re-tuned from the edge of its dead zone; with the controller's rule that a kept code steps only on two windows in a row, one on each crossing, the same runs lock 10 of 10 at tt (2026-12-25, commit 1d0875d; README, Whole-loop mismatch).
   * - 8
     - The ends of the 7 to 13 MHz span cannot settle in 28 reference cycles from code 16.
     - low
     - None within the specification, which fixes code 16 and the step rate. The k-th step lands 2k + 2.25 reference cycles after reset, so 12 steps fit in 28 cycles and row 2 holds only for starts that need at most 12 steps from code 16.
     - The model bench's sweep (100 starts from 7 to 13 MHz with D and the pair's delays drawn, signoff sim on 2026-12-23): row 2 holds for starts from 7.85 to 12.39 MHz at tt, 7.91 to 12.58 MHz at slow and 7.91 to 12.39 MHz at fast, and the slowest start settles at 34.25 cycles. The model figures settle_span_low_mhz and settle_span_high_mhz print the span at every corner.
   * - 9
     - With planted faults the CI run goes past 30 minutes.
     - low
     - Faults are aimed at short benches.
     - The wall time of .ci/run is recorded in the README. The tune bench alone takes longer than planned (see the README).
   * - 10
     - The capture window works only if it is aligned with the divider.
     - low
     - The window count and the divider share one count, with the divider's rising edge at clk 0.
     - The controller's testbench and the cosimulation test check the tone's phase against the window; the tune bench's settle figure.
   * - 11
     - The bank span does not cover rsil's temperature coefficient with fast passives when cold or slow passives when hot.
     - medium
     - None within the specification's span of 0.7 to 1.3 of the nominal capacitance, which the specification fixes. CI pairs slow with cold and fast with hot.
     - make crossings: with bcs passives at -20 C the bank spans 11.3 to 20.5 MHz and the tune bench ends at code 31 with 11.28 MHz; with wcs passives at 85 C it spans 4.97 to 8.88 MHz and the tune bench ends at code 0 with 8.87 MHz. done stays low in both. Listed in signoff/pending as out of reach within the fixed span; the datasheet will state the covered RC range.
   * - 12
     - A re-tune inherits the old reversal state and done flag, so it can stop after one step, and done stays high from the first tuning.
     - high
     - On each rise of tune the controller clears done, the quiet count, the last direction and the reversal hold, and keeps the code.
     - The controller's testbench runs a re-tune that needs several steps opposite to the first tuning and checks that they are taken and that done falls first. A kept code (done high at the rise of tune) steps only when two windows in a row, one on each crossing, ask for the same step; the testbench checks that either crossing alone leaves it held with done high and that both step it once.
   * - 13
     - Windows that compare falling crossings can never count, because ref falls at clk 7 and 15 while capture is armed from clk 8 to 13.
     - high
     - Falling-crossing windows sample the levels at clk 4 and arm capture from clk 4, still counting at clk 14.
     - The controller's testbench proves that each polarity alone can cause a count.
   * - 14
     - The OTAs can latch with every output at vdd when vcm or ibias arrives late, because the PMOS pairs are cut off and the common-mode feedback can only lower the load current.
     - high
     - A start-up bleed current from the bias into each first-stage output lifts the second-stage gates when the pair is cut off.
     - The startup bench (project row startup) starts every OTA output at vdd with vcm and ibias arriving late, at every corner.
   * - 15
     - The comparator's offset (8.7 mV sigma, mostly from stage 2's minimum-size inverters behind a first stage of gain 2.7) moves the sine's crossing by more than D, so rising and falling windows disagree and the loop holds at the first reversal.
     - high
     - The first stage drives two 20 kOhm load resistors whose midpoint gates its sinks, for a gain of about 8 with no DC current in the resistors, and stage 2 is 1.5 times wider. The tone was doubled (finding 16).
     - Project row comp_offset (offset bench, 40 samples at tt): 2.6 mV on the schematic, 2.24 mV with the comparator extracted (CI run 3). At slow 2.6 mV and at fast 3.1 mV (signoff sim with --corner). The comparator is slower on the sine than on a sharp edge (row comp_sine_skew of its own configuration, out of reach after three attempts).
   * - 16
     - The deadzone bench drove the reference comparator through 1 kOhm with 1 ns ramps and the squaring comparator with 200 mV, which the chip does not have.
     - medium
     - The reference comes from the ref pin through the mux's own drivers and divider, and the sine has the filter's amplitude at the corner (380 mV peak at 1.2 V, scaled with vdd, from the tune bench at tt). The tone attenuators now have two equal strands a leg, which doubles the tone while each strand keeps its delay.
     - The deadzone rows at slow (D 0.99 to 1.15 ns over the 80 samples with the comparator and the detector extracted, CI run 3 of 2026-12-23), and the deadzone bench's thresholds referred to the comparator inputs.
   * - 17
     - A dead detector reads as tuned, because with up and dn both low every window is quiet and done rises at code 16 (9.44 MHz at tt, 8.79 MHz at slow).
     - high
     - The window after each rise of tune probes the detector: the reference rises two clk early before the rising crossing and falls two clk late after the falling one, and only dn and then up alone pass. Until then nothing counts, done stays low and the code holds, and every second window probes again. The first count still lands in window 1.
     - The controller's testbench (silent, stuck, one-sided, shorted, dead then alive, 13 ns of lag error each way) and the cosimulation test (silent and answering detector). The tune bench at every corner locks with the probe.
   * - 18
     - The stability, linearity, noise, headroom and startup benches reached their operating point only through ngspice's transient fallback at the slow corner.
     - medium
     - The benches run at reltol 1e-3, because Newton could not settle the kit's rsil model in zero-current resistors to 1e-4. Nodesets at vcm stay.
     - The five benches at tt, slow and fast converge op without the fallback (through source stepping at slow).
   * - 19
     - The filter-only benches left the squaring comparator's input off the filter's outputs.
     - medium
     - Every filter bench loads the outputs with the 0.5 pF ADC and an instance of hustune_comp.
     - The stability bench at every corner: worst differential margin 61.1 degrees and worst common-mode margin 47.6 degrees, both at fast (CI run 3).
   * - 20
     - The library listed hustune_filter and hustune_analog beside their children, and a listed parent hides its child's layout.
     - medium
     - Only leaf blocks are listed. The benches include the two levels above.
     - Every bench in CI, and the tune and deadzone benches simulating the drawn comparator and detector.
   * - 21
     - The headroom bench checked only the input pairs' tails, and the feedback tail had 23 mV at slow.
     - high
     - Every tail is measured. The mirrors from ibias run at L = 0.5 um. The feedback pair is balanced within 0.5 % at tt with the present ratio.
     - Project row tail_margin: 37.5 mV at slow after three recorded attempts, then 60.9 mV at slow with the level shift of finding L6 (Tail margin, fourth attempt).
   * - 22
     - Comments that read wrong: the re-tune time, the tone's resistance in the filter, repeated device comments in the comparator, header lines in two cells.
     - low
     - The tune bench starts its windows 2.5 clk after reset and raises tune 13.5 clk into a window, between clock edges. The rest were corrected.
     - None needed.
   * - 23
     - The loop's lock point sits above 10 MHz, so filters that start above the target and count up land near the upper edge of the dead zone. The lag beyond the Butterworth phase (1.4 to 1.7 ns, tone path included) is larger than the pair's delay difference (a 0.68 ns ahead of b), and the centre of the dead zone lies at 10.19 MHz at tt, 10.26 MHz at slow and 10.25 MHz at fast.
     - medium
     - None yet. About 0.75 ns more delay in the reference path would centre the lock point on 10 MHz.
     - The model bench's stretch row model_yield: 94 % of the 100 starts land within 3 % at tt, 54 % at slow and 76 % at fast (signoff sim on 2026-12-23), against 99 %. Starts above the corner's own cut-off land up to 4.8 % high at slow in the model. Row 1 at the three corners is met (10.18, 10.06 and 10.34 MHz).
   * - 24
     - The tune bench's power leaves the controller out, and the controller at 80 MHz adds about 0.34 mW at 1.2 V and 25 C, which brings the total during tuning to about 8.2 mW against row 7's 8 mW.
     - medium
     - The OTAs ran 36 % above their stated currents and were brought to them (finding L4). The controller's power now comes from a simulated tuning.
     - The flow bench reports the controller's power at its slow and fast corners (0.27 and 0.41 mW with the flow's default switching activity), and a report_power run on the routed controller with the typical library gives 0.34 mW. A first attempt, every OTA's current cut by 7.7 % with the lead resistors lengthened 6.5 %, met the power with the controller (7.78 mW) and every row of the tune and stability benches, but moved lag_offset to 0.4026 ns against 0.4 and was reverted (Power with the controller, first attempt). A second with a 4 % cut met both at tt by 0.02 mW and 2.4 ps, within the uncertainty of the controller's figure, and was not adopted (second attempt). With the OTAs at their stated currents (finding L4) the project rows power_analog and power_controller are met: 6.57 mW and 0.29 mW at tt, the latter from a simulated tuning (signoff sim on 2026-12-24).
   * - 25
     - Read from the reference gate, the common-mode margin hid 35 degrees at fast.
     - high
     - 5.1 kOhm divider between the sense and reference gates.
     - Stability bench broken at the loads' and sense gates; make crossings.
   * - 26
     - Row 1 missed at ss, 1.32 V, -20 C (9.58 MHz): OTA gm followed 1 / T, the leads R C, so the lock point spread 3.8 %.
     - high
     - OTA sinks carry a Vgs difference over rsil (finding N2).
     - tuned_slow_high_supply; make crossing-supply.
   * - L2
     - D was pure gate delay: each clock path was three long-channel inverters and the detector had no bias input. D was 1.07, 0.65 and 0.47 ns at slow, tt and fast, and at fast no code was quiet for both polarities under offset, so make mismatch left 3 of 6 fast runs unlocked and a second seed draw at fast 3 of its first 4.
     - high
     - Each clock path charges its delay node da or db from a 10 uA copy of ibias, taken from a fourth output of the bias block through a diode at the detector's new ibias pin, into a 6 fF PMOS capacitor, and a sense inverter and a restoring inverter clock the flip-flop, so D follows C V / I. The copy stays on and a clear device sinks its current while the input is low, so no switching step reaches the bias line. The reset path gained a minimum-length inverter loaded by two NMOS gates and a strong rst driver, whose delay tracks the gate stages left in the clock path (the flip-flop's clock buffers and slave and the capture's minimum pulse). Redrawn with layout/hustune_pd.tcl: mirror-image clock paths, the bias diode on the axis and the ibias line symmetric to both copies, 84.6 x 9.0 um, 87 MOS. The detector's own row runs at tt, slow and fast, and at slow and 85 C.
     - CI run 18 (commit 7a13f50), detector configuration, extracted, D judged at the capture flop: 0.85 / 0.85 / 0.89 ns (lagging side) and 0.88 / 0.88 / 0.92 ns (leading side) at tt / slow / fast, 0.80 and 0.83 ns at slow and 85 C; DRC 0 errors, LVS match, both planted faults caught (SIGNOFF PASS). Channel configuration, both cells extracted: D 0.89 / 0.90 / 0.93 ns leading and 0.86 / 0.86 / 0.90 ns lagging at tt / slow / fast (model bench's deadzone runs); the dead-zone rows over their 80 samples 0.71 to 1.02 ns (both sides, 40 samples each at -20 C and 85 C, slow; 0.99 to 1.16 ns before). make mismatch and a second draw of 6 samples at fast with seed 7 (2026-12-24, design of commit 9bbeb39): every run at slow (5 of 5) and at fast (5 of 5 and 6 of 6) locks; at tt 9 of 10, seed 2 counting once on its re-tune with its final lag about 0.01 ns inside its own dead zone. Rerun on 2026-12-25 with the controller of commit 1d0875d, which steps a code that was done at the rise of tune only when two windows in a row, one on each crossing, ask for the same step: every run locks, 10 of 10 at tt, and every figure but seed 2's re-tune count is unchanged.
   * - L3
     - The comparator's gain stages were biased by the supply rather than by ibias. With its inputs equal at 0.45 V it drew 79, 232 and 592 uA at slow, tt and fast; stage 3's NMOS carried 0.78 uA at slow and 45 uA at fast; stage 1's tail sat in triode at slow (0.12 V across it). The self-biased inverters followed vdd - Vthn - |Vthp|, so the sine-against-edge delay read 1.93 ns at slow against 1.13 at tt and 1.09 at fast, and comp_delay drove the comparator with 197 mV peak where the loop gives about 390 mV at tt.
     - high
     - Every gain stage takes its current from ibias: stage 1 a 128u/0.25u PMOS pair on an 80 uA tail into 6 kOhm rsil loads whose midpoint gates degenerated NMOS sinks; stage 2 an NMOS pair on a mirrored 38 uA tail into PMOS diode and half-strength cross-coupled loads; stage 3 copies of stage 2's loads folded into an NMOS mirror; an inverter only at the logic level. The bias diode and tail are wide enough for 72 mV beyond saturation at slow. comp_delay drives the tune bench's amplitude at each corner and prints the supply current with the inputs equal and 100 mV apart; the headroom bench's tail_margin takes both comparator tails. Redrawn with layout/hustune_comp.tcl: a common-centroid pair of 16 fingers a side with a dummy at each end.
     - CI run 15 (commit 259b73c), comparator configuration, comp_delay at each corner, extracted: supply current 168 / 151 / 183 uA at tt / slow / fast with the inputs equal and 182 / 164 / 193 uA at most with them 100 mV apart (1.21 and 1.18 times between slow and fast); sine minus edge delay 0.76 / 0.77 / 0.69 ns, within 0.08 ns over the corners but above 0.5 ns, so comp_sine_skew stays open (Comparator sine-to-edge skew, fourth attempt); DRC 0 errors, LVS match. The channel's configuration in the same run, with the comparator extracted: SIGNOFF PASS, 32 of 32 rows; comp_offset 1.55 mV sigma over 40 samples; lag_offset 0.13 ns at worst over 8 samples; headroom: the comparator tails 93.1 / 69.8 / 80.4 mV beyond saturation, tail_margin 93.1 / 63.0 / 80.4 mV; tune bench: codes 13 / 10 / 17, cut-off 9.94 / 9.80 / 10.14 MHz, each locked, 6.00 mW at tt against 7.00 in CI run 9; D 0.99 to 1.16 ns over the dead-zone rows' 80 samples; model against transistors 0 codes and at most 0.023 % at every corner. CI run 15 took 144 user CPU-minutes once identical parallel fingers were merged in the simulated netlist (240 in CI run 14 without).
   * - L4
     - The OTAs ran about 36 % above their stated currents: ibias reached each OTA as 11.6 uA, the pull-up reference xmnm carried 27.8 uA against 20 (Vds 0.55 V against its diode's 0.44 V), and the output stages carried 814, 611 and 1018 uA a side against 600, 450 and 750. The filter drew 5.45 mA against about 4.07 mA, and row 7 with the controller missed by about 0.2 mW.
     - medium
     - The bias distribution and the pull-up reference cascoded, each cascode gate one rsil drop above its mirror gate; every finger of the reference 2 um wide; comments state the operating point (10.2 uA into each OTA, 645, 484 and 806 uA a side at tt). Miller capacitors 15 um squares and lead resistors 1.28 times longer, nulled at tt; the filter's resistors 714 um rather than 720 um, which keeps each corner's final code clear of the dead zone's edge. Row 7 split into the project rows power_analog (tune.power_mw at most 7.5 mW) and power_controller (flow.power_mw at most 0.5 mW), the latter from the routed controller's activity over a tuning from reset simulated in Icarus.
     - signoff sim on 2026-12-24: tune bench 6.57 mW at tt (5.10 at slow, 8.34 at fast), cut-off 10.12 / 9.96 / 10.31 MHz at tt / slow / fast, locked at every corner, final lag 0.07 / 0.63 / -0.11 ns; flow bench 0.29 mW; stability bench, worst margins 63.3 (differential) and 49.3 degrees (common mode), both at fast, -135 degree and -3 dB frequencies within 0.3 % at tt; linearity, noise, headroom and startup met at the three corners. lag_offset was then open (finding 3). After the OTA loads and the comparator's stages were resized for it (commit c273339, CI run 9): 7.00 mW at tt (5.48 at slow, 8.77 at fast) and 0.29 mW for the controller, 7.29 mW in all; cut-off 10.14 / 9.99 / 10.34 MHz, locked at every corner, final lag -0.01 / 0.32 / -0.15 ns; worst margins 63.1 and 49.9 degrees, both at fast; -135 degree and -3 dB frequencies within 0.23 % at tt (signoff sim of the stability bench); every row of the stability, linearity, noise, headroom, startup, lag and tune benches met at the three corners.
   * - L5
     - The dead zone was judged at the detector's pin (a pulse past vdd/2 on up or dn), while the controller's capture flop needs a minimum clock pulse, so the loop's dead zone was wider than the figure that row 3 judged.
     - medium
     - Both dead-zone benches load up and dn with the kit's transistor netlists of the routed controller's capture path (three sg13g2_buf_4 of its clock tree and the sg13g2_dfrbpq_1 capture, the probe flop and level buffer as their input capacitance, benches/capture_load.spice) and count a lead outside the dead zone only when the capture flop takes it. The guide curve of the deadzone bench was redrawn for the capture.
     - CI run 18 (commit 7a13f50): the dead-zone rows 0.71 to 1.02 ns (both sides, 40 samples each at -20 C and 85 C, slow; 0.99 to 1.16 ns before) and the detector's row as in finding L2, each judged at the capture. On the detector alone (scratch bench, schematic) the capture's threshold lay 0.01 to 0.07 ns beyond the pin's.
   * - L6
     - tail_margin was held out of reach at 37.5 mV at slow with a plain change untried.
     - medium
     - A matched DC level shift in the common-mode feedback: 6.0 uA sunk at the sense node and at the end of a copy of the sense network from vcm, which feeds the reference gate, lowers both feedback gates by 30 mV.
     - Headroom bench: 60.9 mV at slow, 236 at tt and 423 at fast; stability bench: common-mode margin at least 49.3 degrees at fast, measured from the reference gate (signoff sim on 2026-12-24; Tail margin, fourth attempt). With the feedback tail at 80 uA for the resized loads (finding 3), the level shift is 13.2 uA and 64 mV, and tail_margin is 63.0 mV at slow, 228 at tt and 403 at fast, with the common-mode margin at least 49.9 degrees (CI run 9).
   * - L7
     - CI took 233 user CPU-minutes, about 117 minutes on 2 cores against its 120-minute limit; the dead-zone rows' 80 runs took about 85 of them.
     - medium
     - The deadzone bench places each test by the peak of the leading flip-flop's output and stops at a 20 ps bracket, with about 6 short transients a side in place of 10 of 30 ns, and the same failure guards.
     - The dead-zone rows over their 80 samples: 0.99 to 1.14 ns, within 20 ps of the bisection on the 11 samples run both ways, in 23 s of wall time a run against 140 s for the bisection, side by side on one loaded machine (signoff sim on 2026-12-24). CI run 8 (commit ec229b8) took 218 user CPU-minutes and 3429 s, but other simulations shared its machine for its first 45 minutes, so the aim of 170 CPU-minutes was not shown there. CI run 9 (commit c273339), with the machine to itself: 1885 s and 166 user CPU-minutes by its times line, green, with every sample, corner and row of CI run 8. CI run 10 (commit 403cd3b, documents only changed) gave the same figures in 2070 s and 191 user CPU-minutes, also with the machine to itself, so the same work varies by about 15 % on this machine and the aim is not held with margin. The stability and model filter decks then went straight to source stepping for their operating points, the linearity bench analyses two periods after one, the lag bench two cycles a polarity, and the retarget tune runs end with the multitone window (Bench cost in the design failures): CI run 11 (commit b5eb00c), with the machine to itself, took 1525 s and 157 user CPU-minutes with every row's figure as in run 9, and CI run 12 (commit c86e7de, documents only changed) the same figures in 1271 s and 130 user CPU-minutes; both within 170, with the same spread of about 20 % between two runs of the same work.
