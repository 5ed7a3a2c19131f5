Comparator sine-to-edge skew, fourth attempt
============================================

Design: every gain stage biased from ibias (design review finding L3). Stage 1 is a PMOS pair of 128u/0.25u on an 80 uA tail into 6 kOhm rsil loads, whose midpoint gates degenerated NMOS sinks; stage 2 an NMOS pair on a mirrored 38 uA tail into diode and half-strength cross-coupled PMOS loads; stage 3 copies of stage 2's loads folded into an NMOS mirror, then the logic inverters. The drive is the tune bench's amplitude, 380 mV peak at 1.2 V and scaled with the supply.

Runs: `signoff sim signoff/hustune_comp.toml comp_delay --corner tt`, then `--corner slow` and `--corner fast`, with the redrawn comparator extracted (2026-12-24).

Result: the sine minus the edge delay is 0.76, 0.77 and 0.69 ns at tt, slow and fast (1.15, 1.52 and 1.13 ns for the supply-biased design, at the 197 mV drive of that time), so the skew now stays within 0.08 ns over the corners; the sine delay is 2.31, 2.62 and 2.12 ns and the edge delay 1.55, 1.86 and 1.43 ns. On the schematic the skew is 0.61, 0.59 and 0.60 ns (the same runs with `--schematic`). The comparator draws 168, 151 and 183 uA with its inputs equal and at most 182, 164 and 193 uA with them 100 mV apart. The offset is 1.55 mV sigma over 40 samples at tt, extracted (offset bench, signoff sim). Kept, with the row still open.

Analysis: the skew no longer moves with the corner, since every stage's current is a ratio of ibias; what remains is the time the 24 mV/ns slope of the sine needs to build the overdrive that the three stages need to switch, set by stage 1's pole of about 0.69 ns at a gain of 4.5 (schematic AC at tt). The drawn cell adds 0.09 to 0.18 ns to the skew against the schematic; where that capacitance sits was not split out. Halving that pole at the same gain needs twice stage 1's gm with half its load resistance. In weak inversion that means twice the current, about 80 uA a comparator more, which the 0.3 mA budget at tt would still hold, and twice the pair's width, which doubles the 110 fF of gate a side that the reference edge sees; with 310 fF a side in this redesign the slow corner tuned to 9.59 MHz (Design failures, Comparator and detector). That variant was not run. A lower gain raises the offset of the later stages at the input, as the third attempt showed.
