Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that was made.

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
