Comparator sine-to-edge skew, second attempt
============================================

Design: the input pair at 16u/0.8u, the same gate area with half the drain area on o1p and o1n.

Runs on a scratch copy: `signoff sim signoff/hustune_comp.toml comp_delay --corner tt,slow,fast --schematic` and `signoff sim signoff/hustune.toml offset --corner tt --schematic --samples 40`.

Result: 0.79, 1.11 and 0.80 ns at tt, slow and fast on the schematic against 0.5 ns, and an offset sigma of 4.31 mV against 3. Not kept.
