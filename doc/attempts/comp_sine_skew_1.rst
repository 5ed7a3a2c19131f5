Comparator sine-to-edge skew, first attempt
===========================================

Design: as drawn. First stage a 32u/0.4u PMOS pair at 90 uA into two 20 kOhm rsil loads whose midpoint gates the sinks, stage 2 at 1.5 times the width of stage 3, loads side by side in the layout.

Runs: `signoff run signoff/hustune_comp.toml` in the clean-clone CI run of 2026-12-23 (extracted), and `signoff sim signoff/hustune_comp.toml comp_delay --corner tt,slow,fast --schematic`.

Result: 1.13, 1.93 and 1.09 ns extracted at tt, slow and fast; 0.91, 1.36 and 0.92 ns on the schematic; against 0.5 ns. Offset sigma 2.62 mV at tt (40 samples). On the schematic at tt the differential crossing of o1p and o1n lags the input by 1.44 ns on the sine and 0.69 ns on the edge, so stage 1 sets most of the skew.
