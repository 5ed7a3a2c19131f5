Fast-corner lock under mismatch, second attempt
===============================================

Design: each clock path of the detector a strong driver (NMOS 1u, PMOS two of 2u) into a 17.1 kOhm rsil line, 0.5 um wide and 1224 um long, drawn as 36 segments of 34 um under the supply rail, sensed at its far end by a 1u/1u inverter and restored by a 0.3u/0.6u one. The kit gives rsil's own capacitance no corner, so the line's delay moves with its sheet resistance alone. The reset path gained a delay stage: the NOR drives a 0.3u/0.6u inverter (L = 0.13 um) loaded by two 1u/4u NMOS gates, then a second 0.3u/0.6u inverter, so that the reset edge is slowest at the slow corner. Drawn in Magic, DRC clean and LVS matched (4039 um2); its own configuration passed with both planted faults caught.

Runs, 2026-12-23, with the detector extracted:

- the detector's own bench (`signoff run signoff/hustune_pd.toml` at slow, `signoff sim` of the bench at tt and fast): D of 0.81 / 1.03 to 1.04 ns at slow, 0.64 to 0.65 / 0.89 ns at tt and 0.53 to 0.54 / 0.75 to 0.76 ns at fast, at -20 / 85 C;
- `make -j2 mismatch JOBS=4`: all 23 tune runs locked (10 samples and nominal at tt, 5 and nominal at slow and fast), within 3.6 % of 10 MHz; every fast run held code 16 with no count;
- the deadzone bench in the loop with no mismatch: D of 0.86 ns at slow, 0.75 ns at fast, 0.77 ns at ff with 1.08 V and 85 C, 0.61 ns with fast passives at -20 C and 1.07 ns with slow passives at 85 C;
- the dead-zone rows, `signoff sim signoff/hustune.toml deadzone --corner slow --samples 40`: D from 0.69 to 1.15 ns at -20 C (mean 0.86, sigma 0.09) and from 0.95 to 1.33 ns at 85 C (mean 1.10, sigma 0.08). Five leading and three lagging samples at 85 C lay above 1.20 ns.

Result: the fast corner locked in every run, but the dead-zone rows, which hold in the drawn design, failed. The line's temperature coefficient (3100 ppm/K) puts 0.24 ns between the two temperature ends of the slow corner, and the mismatch of the weak reset-delay inverter moves D on both sides at once (leading and lagging D correlate at 0.8 over the samples), which leaves no room in the 0.65 to 1.20 ns band. Reverted.
