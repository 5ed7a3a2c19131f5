Comparator sine-to-edge skew, third attempt
===========================================

Design: the loads at 15 kOhm (rsil l = 1071 um) for a faster first stage at a lower gain, alone and with the 16u/0.8u pair of the second attempt.

Runs on a scratch copy: `signoff sim signoff/hustune_comp.toml comp_delay --corner tt,slow,fast --schematic` and `signoff sim signoff/hustune.toml offset --corner tt --schematic --samples 40`.

Result: 15 kOhm loads: 0.65, 1.21 and 0.66 ns at tt, slow and fast, offset sigma 3.14 mV. With the narrower pair too: 0.57, 1.05 and 0.56 ns, offset sigma 5.34 mV. Neither meets 0.5 ns at slow, and both break the 3 mV offset row. Not kept.

Analysis: halving the first stage's time constant at the same gain needs twice the pair's current at the same drain area, and two comparators at 180 uA of first-stage current add about 0.22 mW, which puts the typical power of 7.86 mW over its 8 mW limit. A capacitor feeding the input forward to cancel the pole would need about the stage gain times the output capacitance, some 0.6 pF a side, on the filter's output.
