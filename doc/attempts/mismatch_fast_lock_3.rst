Fast-corner lock under mismatch, third attempt
==============================================

Design: the second attempt's line detector with a reset delay whose mismatch is smaller. Turning mismatch off group by group in the schematic (10 samples, slow, -20 C) gave a sigma of the leading D of 0.072 ns with every device drawn, 0.027 ns with the reset path's mismatch off and 0.055 ns with the clock paths' mismatch off, so the reset-delay stage set most of it.

Runs, 2026-12-23: the detector's own bench, extracted, with `signoff sim` at slow and fast, both temperature ends; the sigma from 8 mismatch samples at slow and -20 C. The variants marked (netlist) were simulated as the extracted netlist of the drawn cell with the reset devices edited, and the schematic edited to match, without a new drawing.

================================================================  ============================  ===========================  ===========
reset-delay stage                                                 D at slow, -20 / 85 C (ns)    D at fast, -20 / 85 C (ns)   sigma (ns)
================================================================  ============================  ===========================  ===========
second attempt, its PMOS at 1.2u/0.26u (netlist)                  0.76 / 0.99                   0.51 / 0.73                  0.066
both inverters 0.6u/0.26u, four times the area (drawn)            1.41 / 1.52                   0.68 / 0.84                  0.036
first inverter at L = 0.4 um (drawn)                              1.30 / 1.34                   0.60 / 0.72
first inverter at L = 0.6 um (drawn)                              1.11 / 1.05                   0.48 / 0.51
two 0.3u/0.13u NMOS in series, 1u/2u loads (netlist)              0.70 / 0.94                   0.49 / 0.70                  0.059
four in series, 1u/1u loads, second inverter 0.6u/0.26u (netlist) 0.45 / 0.64                   0.32 / 0.48                  0.053
================================================================  ============================  ===========================  ===========

An rppd line (170 ppm/K against rsil's 3100) would have removed most of the temperature spread. It was drawn with the kit's rppd generator, 2 um wide, but the GDS that Magic writes of that generator carries no EXTBlock layer, so LVS saw no resistor and it was not simulated.

Result: no variant was both small in mismatch and right over the corners. Short minimum devices run at a low overdrive at the slow corner, which slows the reset there and pulls D at slow down towards D at fast, and the same low overdrive makes their current mismatch large. Longer devices halve the sigma, but then D at slow and 85 C stands 0.5 to 0.7 ns above D at fast and 85 C, so a line short enough for the slow corner's band leaves the fast corner at 0.4 to 0.5 ns, no better than the 0.47 ns of the drawn design. Stacks of short devices cut the sigma by a tenth to a fifth only. The drawn detector with gate-delay chains was kept.

Analysis: D at slow must lie within 0.65 to 1.20 ns at both temperature ends over 40 samples, while the fast corner at 85 C needs D above about 0.65 ns for every sample to lock (the worst lag at code 16 over the second attempt's fast runs of make mismatch was 0.62 ns). With the line's delay L at the slow and cold end and a net gate delay G (clock path less reset path), D is about L + G at slow and -20 C, 1.38 L + G at slow and 85 C, and 1.04 L + G/2.2 at fast and 85 C. The band then needs G near zero and L near 0.75 ns, that is a reset path whose gates track the clock path's own gates at every corner, built from devices large enough for a mismatch sigma of about 0.04 ns. That direction, a reset path made of the clock path's own stages, was not drawn or run.
