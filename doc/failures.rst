Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that was made.
Figures in these notes come from the block benches and scratch decks run with signoff sim during design, at the typical corner unless a corner is named, before the fix.

OTA and filter
--------------

- The common-mode error amplifier's pair (2u/2u) pushed its tail out of saturation and the outputs sat at 0.17 V.
  The pair had too little width for a 0.45 V common mode. It is now 40u/0.5u in weak inversion.
- The differential phase margin was about 19 degrees, because the first-stage node capacitance was close to the Miller capacitor.
  The Miller capacitor is now about 300 fF with a larger series resistor, which lowers the GBW to about 500 MHz.
- The common-mode loop could not be broken at the output pin, because its sense resistors sit inside the OTA.
  The stability bench measures it through the vcm pin instead.
- The common-mode phase margin was 32 to 35 degrees, set by the pole of the sense resistors and their parasitics.
  Bypass capacitors of about 120 fF across the sense resistors fixed it.
- ota1 had 58.6 degrees of differential margin at the fast corner. It now runs at drive 4 instead of 3.
- At the slow corner the operating point of the stability, linearity, noise, headroom and startup benches fell back to a transient one.
  Nodesets at the solved operating point did not help, and swapping a zero-current rsil (the compensation or sense resistor) for an ideal one did, so Newton could not settle the kit's rsil model in resistors that carry no current to reltol 1e-4.
  These benches now run at the default reltol of 1e-3, as the tune bench does, and op converges at every corner (through source stepping at slow).
- Narrowing the common-mode feedback loads to 3.1 um to balance the feedback pair on paper unbalanced it in simulation (16.1 against 22.9 uA at slow), raised the output common mode by 14 mV and cost the input tail 11 mV of margin.
  The pair is balanced within 0.5 % at tt with the 6 to 3.5 ratio, because the real tail currents (78.6 and 44.8 uA) scale together, so the ratio was kept.
- With a lead time constant of 0.32 ns the -135 degree frequency lay 4.7 % below the -3 dB frequency.
  The lead resistors now give 0.8 ns, and the two frequencies lie within 0.3 % at the typical corner.
- String tests and vectors created after an analysis did not work in ngspice control blocks.
  The benches use numeric loop variables and declare vectors before the first analysis.
- The OTAs ran about 36 % above the currents their comments stated, and the filter drew 5.45 mA at tt against about 4.07 mA by its own ratios (operating point of the analog top at tt).
  Each mirror from ibias ran at a Vds unlike its diode's: ibias reached each OTA as 11.6 uA, and the pull-up reference xmnm carried 27.8 uA against 20, with 0.55 V across it against its diode's 0.44 V, so the output stages carried 814, 611 and 1018 uA a side against 600, 450 and 750.
  Both mirrors of the bias distribution and the pull-up reference are now cascoded, with each cascode gate one rsil drop above its mirror gate, and the comments state what the operating point shows: 10.2 uA into each OTA and 645, 484 and 806 uA a side at tt (6.26 mW for the analog top, static, at tt).
- With the pull-up reference cascoded, one 4 um finger still carried about 10 % more current than two 2 um fingers at the same bias (operating point at tt), so a ratio of total widths was not a ratio of currents.
  Every finger of that mirror is now 2 um wide, and the output pull-ups are drawn as 5 um fingers like their diode xmph.
- With the output stages at their lower current, the differential phase margin at the fast corner fell to 60.2 degrees and the common-mode margin to 44.4 (stability bench at fast), because the second stage's transconductance fell with its current.
  The Miller capacitors went from 14 um to 15 um squares, and every lead resistor of the banks was lengthened 1.28 times to null the -135 degree point at tt on the bandwidth that leaves (stability bench at tt, codes 0, 16 and 31, within 0.3 %): 63.3 and 49.3 degrees at fast.
- After the common-mode feedback gained its level shift, the stability bench's common-mode loop gain read wrong, because it took the sense node's response to vcm, and the reference network between vcm and the reference gate has a pole and zero of its own.
  The bench now takes the sense node's response to the reference gate cmref.
- With the OTAs at their stated currents the cut-off fell by about 1.4 % at every code (9.32 against 9.44 MHz at code 16 at tt, stability bench), and each corner's final code moved towards the dead zone's edge: 0.24 ns inside it at tt and 0.11 ns at slow (model bench, transistor runs).
  make mismatch then locked only 6 of 11 runs at tt and 3 of 6 at fast, three of them at code 15 with the cut-off 4.1 to 4.2 % high, and the model bench's slow corner ended one code away from the transistors' (model_cutoff 2.26 %), because the model's lag there exceeds the transistors' by 0.15 and 0.47 ns for the two polarities and the margin was smaller.
  Every filter resistor went from 720 um to 714 um, which puts the final lag at 0.07 ns at tt, 0.63 ns at slow and -0.11 ns at fast (tune bench), with margins of 0.57, 0.44 and 0.37 ns in the model bench's transistor runs; 710 um had overshot, leaving tt's final code 13 on the edge (lag 0.65 ns against D of 0.65 ns).
  With 714 um, 5 of the 6 tt runs that make mismatch finished locked, the other being lag_offset's sample 2, 5 of 5 at slow, and 5 of 6 at fast in a run of the fast seeds on their own; seeds 6 to 10 at tt and 5 at slow were not run.
  The final code's place in the dead zone follows the code grid, which any change to the filter's bandwidth moves, so the dead zone's width against a code step and the offset (design review findings 7 and L2) remain the real limit.
- The common-mode margin read 50 to 60 degrees from the sense node's response to the reference gate, but 34.7 (fast) to 42.5 (slow) with the loop broken at the loads' gates, since the pole that the feedback diode and the long loads put at cmc sat near the 64 MHz crossover (stability bench; a copy with them at a quarter of their gate area read 48.9 degrees at fast).
  The bench now breaks the loop at the loads' gates and at the sense gate, and a 5.1 kOhm divider between the sense and reference gates brings the crossover to 38 MHz and the worst margin to 62.4 degrees.
  A 5 kOhm resistor between cmc and the reference diode instead held the loads on with the outputs stuck high, and start-up failed at slow.
- The tuned cut-off fell to 9.58 MHz (code 11, 4.2 % low) at ss, 1.32 V, -20 C, because the lock point spread over 9.83 to 10.21 MHz across the crossings: the OTAs' weak-inversion gm followed ibias / T while the leads follow R C of rsil.
  Each OTA's sink now carries the Vgs difference of a 1:8 pair over rsil, so gm follows 1 / R; the lock point spans 9.89 to 10.08 MHz and that crossing tunes to 9.82 MHz (make crossing-supply).
- With that bias the feedback tail kept 49.1 mV beyond saturation at ss, 1.08 V, -20 C with bcs passives, where each OTA takes 10.9 uA; a level shift 15 % larger gives it 55.3 mV and leaves the feedback pair 28 mV into triode at fast.

Controller and mux
------------------

- Two d_cosim instances in one deck made ngspice 45 stop with a segmentation fault, even when the second loaded a copy of the library.
  The cosimulation test now runs one instance twice, with the detector stand-in switched off and then on.

- Falling-crossing windows never counted. The synchronisers followed the capture flops, which were cleared when arming ended at clk 9, before the count at clk 14.
  A sticky flag per direction in the clk domain, cleared at the window boundary, now holds the capture until the count.
- The reset test flagged 10 unknown bits, because rst_n started at 0 and gave the asynchronous reset no edge in simulation.
  rst_n now starts unknown and falls at 0.5 ns, as at power-up.
- The reference path led the tone path by 0.14 ns, because the capacitance of the long tone resistors delays the tone current by about 1 ns.
  The reference divider's source went from 3 to 3.3 kOhm, and the skew is now at most 16 ps at all three corners.
- ngspice does not expand a {param} inside .control, so the first mux check did not run.
  Decks now use .csparam or literal times inside .control.

Comparator and detector
-----------------------

- A comparator with a current-mirror stage was about 0.7 ns slower on the sine than on the sharp edge, because the 12.6 mV/ns slope charges the high-impedance node too slowly.
  The gain stages are now low-impedance inverter stages.
- Preamp stages with diode-connected NMOS loads gave a gain of only about 1.5 a stage and left the second tail almost no headroom at 1.2 V.
  Their loads are now biased at the inverter trip point.
- In ngspice control, `>` in a let statement is taken as a redirect, so the first bisection ran wrong. The deadzone bench uses gt and lt.
- At the typical corner every deadzone run stopped with 'timestep too small' at the polarity gate's output.
  A 1 fF wire estimate on that node, which belongs there anyway, fixed it.
- The deadzone bench's meas lines printed name = value pairs that were read as figures. Each meas now goes to /dev/null.
- A floating-drain NMOS load on up made it overshoot vdd by 0.1 V. up and dn are now loaded by a real inverter.
- The comparator's offset moved a threshold outside the search range, so three of eight mismatch samples printed no figure.
  The range was widened to 0.05 to 3 ns.
- The first comparator sensed only one side of its last stage with a logic inverter, which trips away from that node's common mode.
  Falling crossings were then 0.4 to 1.1 ns slower on the sine than rising ones, so the rising and falling windows disagreed by more than the dead zone.
  In the tune bench (signoff sim at each corner) the loop reached a reversal and held with the squared output 1.24 ns from the reference at the slow corner, and a re-tune made a count at the slow and fast corners.
  A current comparison of the two sides of the last stage (a PMOS pair into an NMOS mirror) now trips at their crossing.
- Larger input pairs alone barely lowered the comparator's offset (9.3 to 8.3 mV sigma for 20u/0.3u to 40u/0.5u), because the minimum-size diode-inverter loads of the first stage carry about 20 mV of threshold mismatch and the stage gain is only about 3.
  A differential load whose mismatch appears only in common mode was the next attempt (below).
- Gain stages at L = 0.26 um starved at ss, 1.08 V, -20 C and the sine delay reached 2.4 to 4 ns. The later stages stay at minimum length.
- Long-L first-stage loads with sinks sized to the nominal tail current pulled the first stage's common mode to 0.32 V at the slow corner, because the tail gives less than its nominal current with 0.14 V across it.
  The sinks now take their gate from the first stage's own output common mode (below), so they carry whatever the tail gives.
- Mismatch switched off group by group (mm_ok=0 on the other devices, 20 samples of the offset deck at tt) showed where the 8.7 mV sigma came from: 7.8 mV from the later stages, mostly stage 2, 3.8 mV from the first-stage loads and 1.2 mV from the input pair.
  The first stage's gain of 2.7 left stage 2's minimum-size inverters in charge.
  The first stage now drives two load resistors whose midpoint gates its NMOS sinks, which gives a gain of about 8 with the sinks' mismatch divided by it, and stage 2 is 1.5 times wider.
- A first try at that load had a shared diode-connected inverter at the resistors' midpoint and sinks from a fixed mirror.
  The sinks took 15 uA a side more than the pair gave, the difference flowed through the load resistors, and the first stage sat 150 mV below the next stage's trip point with a gain of only 4.6.
  Gating the sinks from the midpoint removed the DC current in the resistors.
- With 15 kOhm loads the offset was 2.3 mV sigma over 20 samples but 3.1 mV over 40 with stage 2 at 1.5 times width.
  The loads are now 20 kOhm, which gives 2.6 mV at tt and slow and 3.1 mV at fast over 40 samples (offset bench).
- The resistive first stage is slower than the old diode-inverter loads (its own crossing lags the input by about 1 ns on the sine at ss, 1.08 V, -20 C, against 0.2 ns before).
  With the 197 mV tone the squaring comparator was 0.79 ns slower on the sine than the reference comparator on the divider's edge at the slow corner (deadzone bench, no mismatch), where the old comparator was 0.24 ns slower.
  Doubling the tone (below) brought it back part of the way, and the rest moves the slow corner's cut-off by about 1 %.
- In the offset path (lag bench, 8 samples at tt) half the difference between the lags of rising and falling crossings reached 0.58 ns with the 197 mV tone, against a dead zone of 0.61 ns at tt.
  The filter's own output offset adds to the comparator's there.
  The tone attenuators now have two equal strands in parallel in every leg, which doubles the tone current and the sine's slope while each strand keeps the delay that the reference divider was matched to, and the worst sample fell to 0.29 ns.
- The doubled tone raised the channel's power during tuning to 7.98 mW at tt (tune bench), against 8 mW, because the comparators' inverter stages draw more current when driven further from their trip point.
  Stage 2 went from twice to 1.5 times the width of stage 3, and the power is 7.84 mW.

The notes below come from the redesign that takes every gain stage's current from ibias (design review finding L3), run in a scratch copy of the comparator with its own bench at the three corners, on the schematic, before each fix.

- The first cut had diode-connected and cross-coupled PMOS loads in stage 1's place of the resistors, and stage 2's tail went into triode at the slow corner, since the diode loads set the stage's output near vdd - |Vthp| and left the tail too little of the 1.08 V.
  The resistive first stage was kept, and the PMOS loads went to stage 2, whose NMOS pair sits below them.
- A single-ended stage 2 (an NMOS pair into a PMOS mirror) put its Miller capacitance on one side of o1 only, which slowed that side's crossing and split the rising and falling delays.
  Stage 2 is now differential, with diode and half-strength cross-coupled PMOS loads, and a separate folded stage 3 makes the single node.
- With PMOS diode loads of L = 0.5 um, their Vsg left stage 2's outputs at 0.2 V above its sources at the slow corner.
  The loads are now 2u/0.26u, with 0.62 V of Vsg at slow.
- With stage 3's mirror and stage 1's sinks at their smallest sizes the offset was 2.5 mV sigma over 40 samples at tt.
  The sinks gained source resistors of 4.8 kOhm, which lower their gm to a sixth of the pair's, and stage 2's cross-coupled loads raise its gain so that stage 3's mismatch is divided by it: 1.4 to 1.6 mV.
- Stage 1's tail had 49 mV beyond saturation at the slow corner.
  The bias diode and the tail are now wider (Vsg 0.45 V at slow) and the pair runs in weak inversion, which gives 72 mV.
- At the fast corner the pair was 9 mV from saturation with long sinks, whose Vgs set a high output common mode.
  Short degenerated sinks (6u/0.26u with the source resistors) now set the output common mode near the NMOS threshold, 0.55 V at fast, with the pair 42 mV beyond saturation there.
- A single 8 um finger for the NMOS reference diode carried 29 uA against two 4 um fingers in stage 2's tail at the same gate voltage, so the tail's current was not a ratio of widths.
  The diode is now two 4 um fingers like the tail's.
- The input pair at 96u/0.5u gave 310 fF of gate a side, which slowed the reference comparator's input from the divider by 0.95 ns against the squaring comparator's, and the slow corner tuned to 9.593 MHz (tune bench, comparator schematic, detector extracted).
  The pair is now 128u/0.25u, 110 fF a side, and the slow corner tunes to 9.80 MHz.

The notes below come from the detector's current-starved clock paths (design review findings L2 and L5), run as scratch decks of the detector alone with the controller's capture flop as its load, at tt, at slow at both temperature ends and at fast, before each fix.

- The first starved stage put the copy of ibias at vdd with a PMOS switch below it, gated by the inverted input.
  The switch's node was left at vdd between edges and dumped its charge into da, and the switch's own Vsg fell as da rose, so at slow and -20 C the switch, not the copy, set the current. The ramp to vdd/2 took 0.51 to 0.65 ns over the corners, but the gate stages behind it still spread D from 1.00 to 1.30 ns.
- With the switch moved above the copy, the copy's source stepped from 0.67 to 1.19 V on every edge and pulled the shared bias line up by 0.12 V through its gate capacitance, which cut the current for about 3 ns, and da never reached the sense threshold in the bench's window.
  The copy now stays on, with its source at vdd like the diode's, and a clear device sinks its 10 uA while the input is low, so nothing steps on the bias line but the slow ramp.
- A reset delay of two long-channel inverters (L = 0.5 um) tracked mobility rather than the clock path's short gates: D came out 0.10 ns higher at slow and -20 C than at slow and 85 C, and 0.09 ns above tt, on the schematic.
  Drawn and extracted it was worse: the weak inverters drove rst across the whole cell, rst crossed vdd/2 0.64 ns later at tt while the clock path grew by 0.31 ns, and D fell to 0.63 ns at tt and 0.56 ns at fast.
  rst now has a 1u/2u driver, and the delay is a minimum-length 0.3u/0.6u inverter loaded by two 1u/1.8u NMOS gates, one in each half, which brings D to 0.85 to 0.92 ns at tt, slow and fast and 0.81 to 0.83 ns at slow and 85 C (detector's own bench, extracted, with the 0.8 um capacitor).
- The detector's own bench still fired a first edge pair to clear the flip-flops, and its measured pair came 6 ns later, when the clear step of the first pair had left the bias line 15 mV low, so D read 0.07 ns short.
  The bench now sets the flip-flops cleared with .ic and fires one edge pair a run, as the 100 ns between the loop's edges allow.
- The deadzone bench's first test landed 0.7 ns above D with the redesigned comparator, where the leading flip-flop's output has reached vdd and its overshoot differs by corner, so the guide curve gave no distance and the search crawled in 20 ps steps until it gave up at 12 tests (tt, nominal).
  The first test now lands about 0.05 ns short of D, the guide curve was redrawn for the new detector and ends at 40 ps above the threshold, and each side takes 2 to 5 tests.

Layout
------

- The detector's first drawing put the NMOS and PMOS rows 7 um apart with one track per net.
  Each chain net carried about 3.4 fF of wire and each clock phase about 13 fF, and the extracted D at the slow corner was 2.2 ns against 0.85 ns on the schematic.
  The chain is now joined in metal1 with its PMOS beside the NMOS, the rows are 3 um apart with the tracks over the devices, and the clock phases and rst and rstb are kept apart, which brought D to 1.37 to 1.45 ns.
- That was still above the 1.20 ns band, because each clock phase still carries about 10.6 fF and rst about 20 fF against minimum-size drivers.
  The clock chains went from seven to three stages in the schematic and the drawing, which puts the extracted D at 1.04 to 1.07 ns at the slow corner (detector's own bench) and 1.00 to 1.14 ns over the 80 mismatch samples of the deadzone rows.
  The schematic's D is now below the band (about 0.5 ns at slow), so the detector must always be simulated extracted.
- Magic loaded the previous build's detector cell and drew over it, which shorted almost every net. Each layout script now deletes its build folder first.
- Minimum-area errors (Metal1 0.09 um2, Metal2 and Metal3 0.144 um2) appeared on gate via pads, short stubs and single-pin tracks. Pads were enlarged and risers and tracks given minimum lengths.
- The detector's own bench first let the second edge of the lagging input overlap the leader's measured edge, so no pulse ever appeared. Its period is now 6 ns with a 2.8 ns high time.
- The comparator's first drawing put o1p and o1n on adjacent tracks with inn beside o1p, which coupled nets of opposite phase (12 fF o1p to o1n). Such nets are now a track or more apart.
- With the two load resistors interleaved strip by strip, about 230 fF of sideways poly coupling between opposite phases loaded o1p and o1n. The resistors are now side by side, which took the comparator's sine-to-edge skew at tt from 1.23 to 1.13 ns extracted.
- A width of 0.225 um cannot be drawn, since the generator centres its device on a 10 nm grid. The cross-coupled NMOS of stage 2 is now 0.23 um in the schematic too.
- The extracted comparator (84 resistor segments of 34 um and 1006 capacitors) made a tune run take about 37 CPU-minutes against 9 on the schematic (one run at tt).
  On the lag bench (tt, mismatch sample 1, one ngspice run each) the comparator as signoff extracts it took 331 CPU-seconds, with its resistor segments merged 273 s, with no comparator capacitors at all 107 s, and with the 741 capacitors under 0.2 fF left out 110 s, so the time went into the many small couplings rather than the segments.
  The kit generator's snake option would have drawn each load as one bent resistor, but Magic extracted it as a device with both terminals on one end and a nonsense width, so the segments stay.
  The channel now simulates signoff's extraction with every coupling capacitor under 0.2 fF moved to ground on both its nodes (make lumped, scripts/lump_caps.py): 659 of 1006 capacitors, 20 fF of 557 fF.
  On the same lag run that took 108 CPU-seconds, and the lag and the offset shift moved by 9 ps and 0 ps against the full extraction.
- With the drawn detector and the comparator's wire estimate gone, one of the 80 dead-zone mismatch samples (slow, 85 C, sample 3) stopped with 'timestep too small' at the comparator's output buffer in CI run 1.
  The deadzone bench now limits its step to 100 ps, which ran that sample through.
- The deadzone bench's window of 32 ns ended before the reference comparator's latest edge at the slow corner with both drawn cells extracted, so a measure found nothing. The window is now 40 ns.

Whole loop under mismatch
-------------------------

- With the drawn comparator and detector extracted, 3 of the 6 tune runs at the fast corner in make mismatch (seeds 1, 4 and 5) ended with locked at 0, each at code 17 within 1.6 % of 10 MHz.
  The first tuning stepped from 16 to 17 and held there at the first reversal, with the lag of one polarity of crossing at about 0.61 ns and of the other at about 0.14 ns, and the re-tune, which clears the reversal hold, stepped back to 16.
  D at the fast corner is 0.47 ns (deadzone bench, no mismatch), while a code moves the lag by about 0.75 ns at 10 MHz and the offset splits the two polarities by up to 0.5 ns, so no code lies inside the dead zone for both polarities; this is the failing case of design review finding 7.
  D comes from gate delays and spreads 2.2 times from slow to fast, and the slow corner's band (0.65 to 1.20 ns) leaves no room to raise it at fast.
  Three attempts at a dead zone that spreads less over the corners are recorded below. None met both the fast corner's lock and the dead-zone rows, so the drawn detector was kept and the miss stays listed.

- After the bias rework, lag_offset read 0.616 ns at tt in mismatch sample 2 against 0.4 ns (lag bench, 8 samples; 0.615 ns with the filter resistors of 714 um), where the worst sample had given 0.3945 ns before.
  The rework added devices ahead of the comparators in the netlist, and ngspice draws the mismatch device by device in netlist order, so each fixed seed now draws other values.
  Scratch runs of that sample's deck found the squaring comparator tripping at 6.9 mV of filter output (3.1 times comp_offset's sigma) and the filter's output offset at -5.1 mV; with the comparators' mismatch set to zero the sample gives 0.218 ns.
  Over 24 seeds of a DC operating point the filter's output offset is 4.83 mV rms, against 4.59 mV before the rework, and the OTA loads xm3 and xm4 set most of it (5.0 mV rms with only their mismatch, 1.9 mV with only the input pair's).
  Loads degenerated by about their 1/gm (2.6 kOhm of rsil, and the feedback diodes likewise) brought the offset to 2.29 mV rms, but the common-mode margin at fast fell to 44.2 degrees and the linearity run at fast stopped with 'timestep too small', so they were reverted.
  Fix, in both places and with no device added, so the draws stay in netlist order.
  The OTA loads went from 6u/1u to 3.5u/2u, nearly the same gate area at a quarter of the W/L, so their gm falls to 0.29 of the input pair's at tt (0.49 before) and each load's current mismatch is referred to the input at 0.59 of its former size.
  The feedback diodes took the loads' size, which needs 40 uA each, so the feedback tail doubled to 80 uA; the feedback pair stayed 40 um wide, because a wider pair's drain capacitance on cmc cost about 9 degrees of common-mode margin at fast, and the level shift doubled to 13.2 uA to give the feedback tail back what the pair's larger source-gate voltage took (scratch runs of the stability and headroom benches with 3u/2u loads: 43.1 degrees with an 80 um pair against 52.0 with 40 um, and tail_margin 32.0 mV at slow before the level shift was doubled).
  In the comparator, stages 2 and 3 went to L = 0.26 um at the same W/L: scratch runs of the offset bench on the extracted netlist with each group of devices scaled put about two thirds of comp_offset's variance in stages 2 and 3 and about a fifth in the input pair.
  Scratch runs of the lag bench's 8 decks with both changes gave 0.05 to 0.26 ns; the drawn comparator, extracted, gives 0.024 to 0.201 ns, and comp_offset's sigma is 1.70 mV against 2.24 (signoff sim of the lag and offset benches on 2026-12-24).

- With the current-starved detector, make mismatch at tt (seed 2) ended with locked at 0 (2026-12-24, commit 9bbeb39).
  Its first tuning stepped from 16 to 14 and went quiet with both polarities' lag at 0.80 to 0.84 ns, just inside its dead zone of about 0.85 ns; the re-tune's first counting window, the first rising crossing after the signal, read 0.846 ns and counted down to 13.
  The later windows of that re-tune repeat the first tuning's lags, so one window alone made the count. The loop stops at the first code inside the dead zone, so a final lag within a few hundredths of a nanosecond of D can recur in any run, wherever the code grid puts that code.
  Fix, in the controller: a code that was done at the rise of tune steps only when two decided windows in a row, which are one rising and one falling crossing, ask for the same step; a window that asks alone counts as quiet for done, and after the first step the re-tune counts as before. The first tuning from reset never meets a kept code.
  The controller's testbench checks that rising crossings alone and falling crossings alone leave a kept code held with done high, and that both together step it once.
  make mismatch with the seed 7 draw at fast, rerun on 2026-12-25 on commit 1d0875d, locks every run; seed 2's re-tune keeps code 14, and every other run's figures are unchanged to the printed digit.

Recorded attempts on the fast corner's lock
-------------------------------------------

The tune bench's locked figure must hold in every run of make mismatch, and the dead-zone rows ask for D within 0.65 to 1.20 ns at the slow corner, at both temperature ends, over 40 samples.

- First attempt, scratch decks of the detector alone on the schematic: an rsil and cap_cmim time constant in each clock chain. With 5 kOhm and 96 fF D went from about 0.53 / 0.35 / 0.25 ns to about 1.28 / 0.81 / 0.57 ns at slow / tt / fast (-20 C), still a spread of 2.4 times, because the minimum inverters after the slow ramp set most of it; with 20 kOhm fast fell to 0.81 of tt against 0.71 with gate delays alone, but 85 C gave 1.21 times the delay at -20 C through rsil's temperature coefficient. Not drawn.
- Second attempt, drawn and extracted: a 17.1 kOhm rsil line (36 segments of 34 um) in each clock path after a strong driver, sensed at its far end, and a reset delay of a 0.3u/0.13u inverter loaded by two 1u/4u NMOS gates. All 23 tune runs of make mismatch locked, within 3.6 % of 10 MHz, and D at fast and 85 C rose from 0.47 to 0.75 ns. Its own bench first ran at the old 6 ns period, which left the line's far end not fully emptied before the measured edge; the bench's period went to 12 ns for this detector. But the dead-zone rows failed: over 40 samples D reached 1.15 ns at -20 C and 1.33 ns at 85 C (mean 0.86 and 1.10, sigma 0.09 and 0.08). The line's 3100 ppm/K puts 0.24 ns between the slow corner's temperature ends, and the weak reset inverter's mismatch moves both sides of D at once.
- Third attempt, the reset delay of the second made larger or stacked (the detector's own bench, extracted, and 8 mismatch samples): inverters four times the area halved the sigma (0.036 ns) but put D at slow about 0.7 ns above D at fast, and stacks of two or four short devices cut the sigma by a tenth to a fifth only. Short devices at a low overdrive give both the slow corner's compensation and the large mismatch. An rppd line, whose temperature coefficient is small, failed LVS: the GDS that Magic writes of the kit's rppd generator carries no EXTBlock layer, so no resistor was extracted; it was dropped, not simulated.

The records of the three attempts (Fast-corner lock under mismatch, first, second and third attempt) hold their figures and the analysis: a dead zone within the band at both ends and above about 0.65 ns at fast needs a line of about 0.75 ns at slow and -20 C and a reset path whose gates track the clock path's own gates at every corner, which was not drawn.

- Fourth attempt, the plan's own fix of design review finding L2, drawn and extracted: each clock path charges its delay node from a 10 uA copy of ibias (a fourth output of the bias block) into a 6 fF PMOS capacitor, and the reset path's delay is a minimum-length inverter loaded by two NMOS gates, so that the gates that remain track the clock path's own. D is judged at the controller's capture flop (finding L5). The detector's own bench gives 0.85 to 0.92 ns at tt, slow and fast and 0.81 to 0.83 ns at slow and 85 C, and make mismatch with a second draw at fast locks every run at slow and fast (Whole-loop mismatch in the README). One run at tt, seed 2, counted once on its re-tune, with its final lag about 0.01 ns inside its dead zone; the controller now keeps such a code on a re-tune (Whole loop under mismatch, above).

Model, logic bench and flow
---------------------------

- The model bench's filter deck first printed a tone phase of 0 at every code, because the phase was taken as element 0 of a one-point AC result, which ngspice holds as a scalar.
  The deck now takes the scalar itself.
- Decks that the model bench writes itself found no MOS model when they were run by hand, since ngspice loads the kit's OSDI models from the start-up file that signoff names in SPICE_USERINIT_DIR.
  The model bench runs its decks only under signoff, which sets that variable for commands too.
- The first model run at the slow corner took 2 min 50 s for the filter deck alone, most of it in the 64 operating points of the AC runs (about 3 s each, with or without the comparator's load).
  It was kept, since the filter's response at all 32 codes is what the model needs. The tune deck runs beside the block decks, so a corner takes about 8 minutes of wall time (12 CPU-minutes at slow).
- In the controller's flow, pins on the left and right edges met the power ring's stacked vias, and one Metal3 spacing violation on up lasted 19 router iterations.
  The pins are now placed on the top and bottom edges only.
- OpenSTA does not time through clear pins by default, so the clears of the capture flops from arm and probe_arm were not timed.
  The flow script's corner runs enable the preset and clear arcs. The assertion of rst_n is then timed through every register too, which sets the worst setup path (4.77 ns of slack against the flow's own 8.09 ns).

Power with the controller
-------------------------

- Row 7 counts the whole IP during tuning, and the controller at 80 MHz adds about 0.34 mW to the tune bench's 7.86 mW at tt, about 8.2 mW in all.
  A first attempt cut every OTA's current by 7.7 % (bias diode 24u to 26u) and lengthened the lead resistors by 6.5 % to restore the -135 degree point. It gave 7.44 mW and held the tune, stability and block rows, but the lag_offset row rose from 0.3945 to 0.4026 ns against 0.4, so it was reverted and the item stays open (Power with the controller, first attempt).
  A second attempt with a 4 % cut gave 7.64 mW and lag_offset 0.3976 ns at tt, both within a few hundredths of their limits and not run at slow and fast, so it was not adopted (second attempt).
- The cause was the OTAs running about 36 % above their stated currents (OTA and filter, above). With the mirrors cascoded the tune bench gives 6.57 mW at tt, and the controller's power from a simulated tuning is 0.29 mW (flow bench), 6.86 mW in all (signoff sim on 2026-12-24). Row 7 is now held as two project rows, 7.5 mW for the analog blocks and 0.5 mW for the controller.
- The controller's figure had come from the flow's default switching activity (0.34 mW with the typical library). The flow bench now simulates the routed controller through a tuning from reset in Icarus and reads that activity into report_power, which gives 0.29 mW.

Bench cost
----------

- With both drawn cells extracted, CI run 2 took 2575 s and 237 user CPU-minutes, which on 2 cores would come near the 120-minute limit. Per the run folders' times, the 80 dead-zone runs took 122 CPU-minutes, about 93 s each against 55 s with the comparator's schematic (one sample rerun both ways).
  The deadzone bench now places the crossing at 15 ns with 30 ns windows and searches 4 ns spans in seven halvings (31 ps), which the 80 samples' thresholds of that run (1.40 to 2.49 ns leading, -0.69 to 0.37 ns lagging) clear by 1 ns or more. On four of its samples, the extreme ones among them, a run took 65 to 73 s and D moved by 21 ps or less.
- Even so, the dead-zone rows took about 85 of CI's 226 to 233 user CPU-minutes, which left CI near its 120-minute limit on 2 cores.
  Each sample ran ten transients of 30 ns, two for the span's ends and seven halvings, with the 100 ps step limit throughout.
  The bench now runs one short transient a test, with one edge on each detector input, and places the next test from the peak of the leading flip-flop's output, which rises smoothly through the threshold, until a test with a pulse and one without lie within 20 ps. Over the 80 samples a run took 4 to 9 transients for both sides, and 23 s against 140 s for the bisection side by side on one loaded machine; on the 11 samples run both ways D moved by 20 ps or less (signoff sim on 2026-12-24).
- The first version of that search failed at ff, 1.32 V, 85 C with wcs passives (make crossings): its first test lay 0.7 ns beyond D, where the flip-flop's peak sits above the guide curve's top, and the search then stepped 20 ps a test until its limit of 12.
  A peak beyond either end of the curve now only bounds the threshold, and the search steps 250 ps away from the tested end, doubling each time, until a test falls on the curve or both ends are tested; that crossing then gave 0.47 ns on both sides in 13 tests.
- A signoff run of hustune.toml alone on commit c273339, with the machine to itself, took 165 user CPU-minutes; by the run folders' times the five tune runs took 61 of them, the dead-zone rows 32, the model bench 26, the lag bench 15, and the linearity and stability benches 10 each. With the comparator's and detector's configurations and the builds and tests, CI run 9 then took 166, inside the aim of 170, but CI run 10 took 191 for the same work with the same figures, so the aim is not held.
  Two cheap savings were tried on copies of that run's decks and not adopted. The KLU solver gave the same figures but saved only 6 to 9 % on the tune, linearity and stability decks and cost 5 to 7 % on the lag and dead-zone decks (runs side by side). A 400 ps step limit in the tune deck, against 200 ps, saved 25 % at tt with the power and tone amplitude within 0.01 %, but with 300 ps the same deck stopped after 14359 time points with no error message and a tone amplitude of 0, so the step limit stays at 200 ps until the cause is known.
- The stability bench took 362 s at the slow corner against 111 s at tt and 72 s at fast in CI run 9, and the fault miller_half repeats it. Each of its 30 ac analyses solves the operating point again, and in every one Newton's direct attempt failed on the two comparator copies (without them it converged at once, at slow); gmin stepping then finished it, except for 10 of the 30 at slow, where it failed too and source stepping finished it. Going straight to source stepping (noopiter gminsteps=0) gave the same figures, within 0.006 degrees and 10 Hz, in 45, 41 and 29 s at tt, slow and fast (scratch runs of that run's decks). The model bench's filter deck, 32 ac analyses after gmin stepping, took 49 s against 117 s at tt the same way. The dead-zone deck was 17 % slower with source stepping (one sample, 28 s against 24 s) and keeps gmin stepping.
  The linearity bench analyses two periods after one, in place of four after two: HD3 came out within 0.001 dB at the three corners in 97 to 106 s of user time (scratch runs), against 176 to 184 s by CI run 9's run folders. The lag bench averages two cycles a polarity in place of three, whose lags agreed within 4 ps (sample 5), with the same 160 ns after the polarity change: 110 s against 132 s of user time for that sample, both scratch runs. The two retarget tune runs, whose rows read only the cut-off, end with the multitone window (47860 time points against 59319 at 72 MHz, the same 9.081 MHz and code 18).
  CI run 11 with these changes took 157 user CPU-minutes against 166 and 191 for runs 9 and 10, with the same figures. By its run folders the stability bench took 2.2 minutes (9.1 in run 9), the fault miller_half's copy 2.1 (8.4), linearity 5.6 (9.0) and lag 13.3 (16.4), while the tune runs at the three corners, unchanged, took 8 to 12 % longer than in run 9.
- With the comparator biased from ibias and redrawn, a clean-clone run of .ci/run (commit a0085a1) was green but took 2333 s and 240 user CPU-minutes against 126 for CI run 13: by the run folders' times the 80 dead-zone runs took 72 minutes against 32 in CI run 9, and the tune runs 79 against 61.
  The drawn comparator has 136 transistors against 74, since the tails, bias diodes and input pair are drawn as 8 um fingers (104 of them), and each finger was a separate model instance in the simulated netlist; four dead-zone runs at slow took 157 s against 99 s for the earlier comparator (signoff sim of two samples at both temperatures, side by side).
  scripts/lump_caps.py now merges identical fingers in exact parallel into one instance with m set to their count, which gives the same nominal figures (comp_delay deck: the same delays to 0.1 ps, in 51 against 109 CPU-seconds). A first try summed the widths with ng set to the count and moved the delays by about 0.05 ns and the tune bench's worst lag by 0.11 ns at tt, because the model takes such an instance as one multi-finger device; it was replaced before it landed.

- With the capture load included from pair_drive.spice, the model bench's comparator deck stopped in CI run 16 ('Cannot read environmental variable ROOT'), because the bench fills in $ROOT only in the deck it writes, and ngspice reads a nested include's $ROOT from the environment. The model bench now starts ngspice with ROOT set.
- In the same run the dead-zone rows took 74 CPU-minutes: the lead side's first test landed up to 0.7 ns beyond D at slow, and when the guide curve's level at the threshold differed from a sample's, the tests crept up on it from below, so 33 of 80 lead sides took 10 or 11 tests. The lead side's second test now goes to a fixed guess near D when the first lies off the curve, each test is placed past the estimate on the far side from the one before, halving starts once both ends lie within four brackets, and the sine crosses at 8 ns rather than 15 ns: 35 CPU-minutes in CI run 18, 7.1 tests a run on average (signoff sim of the rows before the crossing moved).

Recorded attempts on the tail margin
------------------------------------

The project's tail_margin row asks for 50 mV beyond saturation at every OTA tail (the input pair's and, since the third attempt, the common-mode feedback pair's).

- First cut (120u/0.5u pair, 70 uA tail): 44.7 mV at the slow corner, met at tt (215 mV) and fast (399 mV), in the clean-clone CI run of 2026-12-22.
- Second attempt, a 160u/0.5u pair for a lower source-gate voltage in weak inversion: 56.4 mV at the slow corner (headroom bench, signoff sim at slow), but the differential phase margin at the fast corner fell to 57.2, 59.2 and 56.3 degrees for ota1 to ota3 (stability bench at fast), because the larger input capacitance lowers the feedback factor at high frequency.
  Reverted. The next attempt is to lengthen the pair for a lower threshold together with a smaller Miller capacitor, which needs the stability bench at every corner.
- Third attempt, every tail measured and the mirrors from ibias (xmb, xmb2, xmt, xmct, xma1, xma2) shortened from L = 1 um to 0.5 um for a lower saturation voltage (headroom and stability benches, signoff sim at each corner, scratch decks for the variants):

  ======================================================  ==========================  ===============================================
  variant                                                 slow, xmt / xmct (mV)       common-mode margin, ota1 / ota2 / ota3 (deg)
  ======================================================  ==========================  ===============================================
  mirrors at 0.5 um (kept)                                58.7 / 37.5                 fast 48.0 / 47.6 / 48.0
  and a feedback pair of 80u/0.5u                         57.8 / 66.4                 fast 36.3 / 35.8 / 36.2, tt 43.6 / 43.1 / 43.5
  and mirrors twice as wide, feedback at 30 uA            55.5 / 53.2                 fast 30.2 to 31.1, tt 35.9 to 36.6
  ======================================================  ==========================  ===============================================

  The kept design has 37.5 mV at the slow corner, now set by the feedback tail xmct.
  Both variants that met 50 mV broke the 45 degree common-mode limit and were reverted.
  xmct has vdd - vcm less the source-gate voltage of xmc1 across it, because the sense node sits at vcm, which is about 1.08 - 0.45 - 0.48 = 0.15 V at the slow corner against a saturation voltage of about 0.12 V.
  The missing 12.5 mV must come from a lower source-gate voltage in the feedback pair, where a wider pair loads the sense node against its 121 fF bypass capacitors and less current lowers the pole of the load diodes, or from a lower saturation voltage in a larger mirror, which gave only about 11 mV when doubled.
  Either way the common-mode margin falls well below 45 degrees, so the row stays open with 37.5 mV.
- Fourth attempt, a matched DC level shift in the common-mode feedback: an equal sink of 6.0 uA at the sense node and at the end of a copy of the sense network from vcm, which feeds the reference gate, lowers both feedback gates by 30 mV with the outputs still at vcm and no new pole in the loop.
  Made with the bias rework above, it gives 60.9 mV at the slow corner (236 mV at tt and 423 mV at fast) with the common-mode margin at 49.3 degrees or more, at fast (signoff sim of the headroom and stability benches at the three corners on 2026-12-24). The row is met (Tail margin, fourth attempt).

Recorded attempts on the comparator's sine-to-edge skew
-------------------------------------------------------

The comparator's own row comp_sine_skew asks that its delay on the filter's sine be within 0.5 ns of its delay on a 100 ps edge, at every corner.
Stage 1 sets most of it: on the schematic at tt the differential crossing of o1p and o1n lags the input by 1.44 ns on the sine and 0.69 ns on the edge, and stages 2 and 3 add 0.19 ns against 0.15 ns (scratch deck with the stage crossings probed).
The stage's pole is the 20 kOhm loads against about 70 fF on each output, the pair's drains and the resistors' own capacitance to the substrate.

Each attempt below was run with `signoff sim signoff/hustune_comp.toml comp_delay --corner tt,slow,fast --schematic` and `signoff sim signoff/hustune.toml offset --corner tt --schematic --samples 40` on a scratch copy.

======================================================  =====================================  =======================
variant                                                 skew tt / slow / fast (ns)             offset sigma, tt (mV)
======================================================  =====================================  =======================
first attempt, as drawn (32u/0.4u pair, 20 kOhm)        0.91 / 1.36 / 0.92 (1.13 / 1.93 /      2.62
                                                        1.09 extracted)
second attempt, pair 16u/0.8u for half the drain area   0.79 / 1.11 / 0.80                     4.31
third attempt, 15 kOhm loads                            0.65 / 1.21 / 0.66                     3.14
both                                                    0.57 / 1.05 / 0.56                     5.34
======================================================  =====================================  =======================

No variant meets 0.5 ns at the slow corner, and each one that comes closer breaks the 3 mV offset row, so the drawn design is kept and the row stays open with 1.93 ns.
Halving the stage's time constant at the same gain needs twice the pair's current at the same drain area; two comparators at 180 uA of stage-1 current add about 0.22 mW, which puts the typical power of 7.86 mW over its 8 mW limit.
A capacitor that feeds the input forward to cancel the pole would need about the stage gain times the output capacitance, some 0.6 pF a side, on the filter's output.
In the loop the reference comparator sees the divider's edges of about 2.7 ns rather than a sharp edge, and the squaring comparator is 0.4 to 0.6 ns slower than it on the schematic (deadzone bench); row 1's cut-off figures carry that difference.

A fourth attempt, the plan's own fix of design review finding L3, biased every gain stage from ibias and was redrawn, and comp_delay now drives it with the tune bench's amplitude (Comparator sine-to-edge skew, fourth attempt).
The skew is 0.76, 0.77 and 0.69 ns at tt, slow and fast, extracted (0.61, 0.59 and 0.60 ns on the schematic), so it no longer moves with the corner but still misses 0.5 ns; stage 1's pole of about 0.69 ns at a gain of 4.5 sets what remains.
A stage 1 with twice the current and pair width was not run.
