Fast-corner lock under mismatch, first attempt
==============================================

Design: a dead zone set by an rsil and cap_cmim time constant in each clock chain of the detector, so that D spreads less over the corners than gate delays (2.2 times from slow to fast with the drawn detector).

Runs: scratch decks of the detector alone, the pd_deadzone bench on the schematic at -20 C, with `signoff sim`. None was drawn or run in the loop.

======================================================================  ==============================================
variant                                                                 D at slow / tt / fast (ns)
======================================================================  ==============================================
drawn detector, three long-channel inverters a chain                    about 0.53 / 0.35 / 0.25
5 kOhm rsil and 96 fF cap_cmim after a 2u/4u first stage               about 1.28 / 0.81 / 0.57
20 kOhm rsil and a 1u/2u second stage                                   past the 2.5 ns search span / 1.88 / 1.52
======================================================================  ==============================================

Result: with 5 kOhm the added delay still spread 2.4 times, because the minimum inverters after the slow ramp set most of it. With 20 kOhm fast fell to 0.81 of tt against 0.71 with gate delays alone, but 85 C gave 1.21 times the delay at -20 C through rsil's temperature coefficient, and a cap_cmim load spreads D a further 1.6 to 2.0 times over the passives' corners. By reading, such a time constant is 1.07 and 0.91 of nominal at the slow and fast corners but 1.48 with slow passives at 85 C, where the dead-zone rows also look. Not drawn.
