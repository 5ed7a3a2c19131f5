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
- With a lead time constant of 0.32 ns the -135 degree frequency lay 4.7 % below the -3 dB frequency.
  The lead resistors now give 0.8 ns, and the two frequencies lie within 0.3 % at the typical corner.
- String tests and vectors created after an analysis did not work in ngspice control blocks.
  The benches use numeric loop variables and declare vectors before the first analysis.

Controller and mux
------------------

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
  No fix yet. A differential load whose mismatch appears only in common mode is the next attempt.
- Gain stages at L = 0.26 um starved at ss, 1.08 V, -20 C and the sine delay reached 2.4 to 4 ns. The later stages stay at minimum length.
- Long-L first-stage loads with sinks sized to the nominal tail current pulled the first stage's common mode to 0.32 V at the slow corner, because the tail gives less than its nominal current with 0.14 V across it.
  No fix yet. The sinks would have to track the real tail current, for example from a replica.

Recorded attempts on the tail margin
------------------------------------

The project's tail_margin row asks for 50 mV beyond saturation at the input pairs' tails.

- First cut (120u/0.5u pair, 70 uA tail): 44.7 mV at the slow corner, met at tt (215 mV) and fast (399 mV), in the clean-clone CI run of 2026-12-22.
- Second attempt, a 160u/0.5u pair for a lower source-gate voltage in weak inversion: 56.4 mV at the slow corner (headroom bench, signoff sim at slow), but the differential phase margin at the fast corner fell to 57.2, 59.2 and 56.3 degrees for ota1 to ota3 (stability bench at fast), because the larger input capacitance lowers the feedback factor at high frequency.
  Reverted. The next attempt is to lengthen the pair for a lower threshold together with a smaller Miller capacitor, which needs the stability bench at every corner.
