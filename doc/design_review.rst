Design review
=============

The plan was reviewed before design work, and the channel was then built to the revised plan.
The table keeps each finding with its failing case, its severity, the fix or the reason for none, and the test or run that covers it.
Findings 12 to 14 came from a second reading of the plan and were checked on the first-cut circuits.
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
     - The headroom bench (project rows switch_overdrive and tail_margin) at every corner, then linearity and tune at the slow corner. The slow-and-cold crossing run is not done yet.
   * - 3
     - DC offsets shift the sine's crossing, by about 1.8 % of fc with small devices.
     - high
     - pol toggles every window, so the detector compares falling crossings in alternate windows and an offset narrows the dead zone instead of shifting it. Input pairs are 60 um2 a side.
     - The controller's testbench shows that each polarity alone can count. The 10-seed mismatch run of the tune bench at the typical corner is not done yet. Two weaknesses remain open: the OTA's NMOS loads leave about 1 mV of offset per OTA (about 3.7 mV at the filter output against the 2 mV target), and the comparator's offset is about 8 mV sigma, which the deadzone bench shows as thresholds referred to the comparator inputs from -1.0 to 2.7 ns over 40 samples at the slow corner. Where that exceeds D the two kinds of window disagree and the loop holds at the first reversal, so the cut-off error under mismatch can exceed the budget until the comparator is redesigned.
   * - 4
     - A switch from signal to tuning between frames leaves the signal's state in the filter and can make a false count.
     - medium
     - A rise of tune restarts the window count and blanks the first whole window, a count needs tune high through its whole window, and sel changes only at a window boundary.
     - The tune bench ends with a re-tune while 1 MHz and 9 MHz tones of 400 mV peak-to-peak are present, tune rising late in a window. The locked figure needs no count there.
   * - 5
     - A silent or stuck detector reads as lock.
     - medium
     - The controller samples up and dn as levels where a working detector has both low, and a high level holds the code and keeps done low. The locked figure also needs the lag between A and B within 1.2 ns.
     - The project rows retarget_72 and retarget_88 run the tune bench with 72 MHz and 88 MHz clocks, where the loop must move the code. The planted comparator polarity swap is not built yet.
   * - 6
     - model_cutoff can fail at random while the loop works, because a one-code difference moves fc by 1.5 to 2.8 %.
     - medium
     - The model takes D, the comparator pair's delay difference and the per-code lag from block runs at the same corner and prints the transistor run's margin at the deciding code.
     - The model bench is not built yet.
   * - 7
     - D built from gate delays is too small where fast transistors meet slow passives, and the counter toggles between two codes.
     - medium
     - The code holds at the first reversal of direction, which bounds the error by one step.
     - The controller's testbench checks the hold. The model sweep with D = 0.45 ns and the crossing run at ff, 1.32 V, 60 C with wcs passives are not done yet.
   * - 8
     - The ends of the 7 to 13 MHz span cannot settle in 28 reference cycles from code 16.
     - low
     - None within the specification, which fixes code 16 and the step rate. Row 2 holds for starts of about 7.2 to 12.9 MHz.
     - The model's settle figures across its sweep, not built yet.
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
     - None within the specification's span. CI pairs slow with cold and fast with hot.
     - The crossing runs are not done yet. The datasheet will state the covered RC range.
   * - 12
     - A re-tune inherits the old reversal state and done flag, so it can stop after one step, and done stays high from the first tuning.
     - high
     - On each rise of tune the controller clears done, the quiet count, the last direction and the reversal hold, and keeps the code.
     - The controller's testbench runs a re-tune that needs several steps opposite to the first tuning and checks that they are taken and that done falls first.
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
