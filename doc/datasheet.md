# hustune datasheet

hustune is a fully differential third-order Butterworth low-pass filter with a 10 MHz cut-off, in IHP SG13G2 at 1.2 V.
It is the anti-alias filter of a time-of-flight sensor's receive channel and sits between the pixel column and the column ADC, whose 0.5 pF a side it drives.
The filter tunes its own capacitors. At power-up and between frames it is taken off-line and fed a 10 MHz square wave, and a controller steps a 5-bit capacitor code until the filter's output crosses 135 degrees behind the tone, within the dead zone D of a phase detector.
The filter is an active-RC real pole followed by a Tow-Thomas biquad, built from three two-stage Miller OTAs with rsil resistors and binary cap_cmim banks that span 0.7 to 1.3 of the nominal capacitance.

The figures below come from CI run 26 (`signoff run` on every configuration, clean clone of commit 62ed5c9, 2026-12-26) unless a row names another run, and the long model sweep from CI run 18's model figures (`make model-sweep`), which has not been rerun since. The mismatch runs (make mismatch and a second draw at fast with seed 7) and the crossings (make crossings, make crossing-tune and make crossing-supply) were made on 2026-12-25 on commits 8cdb17f and 3bf3544, before the filter's resistors went from 714 to 712.6 um, which raises every code's cut-off by about 0.2 %.
The comparator and the detector are simulated from their drawn layouts, extracted with capacitance. The filter, mux, bias and banks are simulated from their schematics with estimated wire loads.
Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives).

## Pins

| pin | direction | description |
|---|---|---|
| inp, inn | input | differential signal from the pixel column, common mode 0.45 V |
| outp, outn | output | differential output to the column ADC |
| vcm | input | 0.45 V common-mode reference from a low-impedance chip reference; vcm sources 46.5 uA into the IP at tt (Operating conditions) |
| ibias | input | 10 uA sunk by the chip reference |
| clk | input | 80 MHz clock |
| rst_n | input | asynchronous reset, active low |
| tune | input | a rising edge starts a tuning, and tune must stay high while it runs |
| done | output | high when the code is tuned |
| code[4:0] | output | capacitor code, 16 after reset |
| vdd, vss | supply | 1.2 V nominal |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| vcm | | 0.45 | | V |
| current that vcm sources into the IP | 38.4 | 46.5 | 58.8 | uA |
| source resistance of vcm, as every bench drives it | | | 50 | Ohm |
| ibias | | 10 | | uA |
| clk | | 80 | | MHz |
| cut-off at code 16 before tuning, for row 2's settle time (model sweep of 601 starts, every corner, CI run 18's figures) | 7.90 | | 11.89 | MHz |

vcm is not a gate-only pin. Each OTA's common-mode feedback lowers its reference gate by a level-shift sink (xmlr in hustune_ota_cmfb) whose current flows from vcm through the reference resistors: 15.4 uA into each of the three OTAs at tt. The mux's reference dividers also end at vcm. They balance at 1.2 V and take or return a few uA at the supply's ends. The current above is the pin's total, min and max over ss with wcs passives, tt with typical and ff with bcs passives, each at 1.08, 1.2 and 1.32 V and at -20, 27 and 85 C.
A resistance in series with vcm lowers vcm, and with it the outputs' common mode, by about 4.6 mV per 100 Ohm at tt: 2.3 mV behind 50 Ohm and 41 mV behind 1 kOhm. Behind 10 kOhm vcm falls to 0.26 V and the outputs' common mode to 0.27 V. vcm must therefore come from a low-impedance reference, such as a buffered output, and not from a resistive divider or a high-impedance reference. The tune and lag benches and the model bench's filter deck drive vcm through 50 Ohm, the stability bench through 10 Ohm, and the other decks from an ideal source. None of the benches has been run behind a larger resistance.
These vcm figures come from operating points of the analog top (hustune_analog) on commit f2a8270, made on 2026-12-25 and 2026-12-26 with ngspice alone. They are not a bench of the project and CI does not run them. Each had the inputs at 0.45 V from ideal sources and vcm from an ideal 0.45 V source, directly or behind the resistance named, with code 13 and sel, tone and ref low. At tt the pin's current moved by less than 0.01 uA with ref high, sel high or tone high. Mismatch was not run.

The bank reaches 10 MHz when the untuned cut-off at code 16 lies between about 7.1 and 12.7 MHz, since the cut-off at code 0 is 1.40 times and at code 31 0.787 times the one at code 16 at every corner.
Fast passives when cold and slow passives when hot lie outside the bank's span. Six of the crossings run lie there: bcs passives at -20 C with ss transistors at 1.08 V and with ff at 1.08 and 1.32 V, and wcs passives at 85 C with ff transistors at 1.32 V and with ss at 1.08 and 1.32 V. At these six the loop saturates at code 31 (11.27 to 11.28 MHz) or code 0 (8.79 to 8.84 MHz) with done low, and row 1 fails (make crossing-tune and make crossing-supply on 2026-12-25).

## Tuning sequence

The controller counts clk in windows of 16 periods, two cycles of the 10 MHz tone, with the tone's rising edge at clk 0 of every window.

1. rst_n low sets the code to 16 and done low.
2. While tune is high, sel puts the tone on the filter's input in place of the signal, from the next window boundary.
3. The first window after each rise of tune probes the detector. The reference rises two clk early and falls two clk late, and the detector must answer dn and then up. Until it does, no count is made, done stays low and every second window probes again.
4. Every window after that compares the squared output with the reference three clk after the tone, on rising crossings and on falling crossings in turn, and counts the code up or down by one at clk 14. The k-th count lands 2k + 2.25 tone cycles after the reset release, so 12 counts fit in the 28 cycles of row 2.
5. done rises after two windows in a row with no count, or at the first reversal of direction, where the code is then held. A count or a stuck detector output keeps done low.
6. Taking tune low returns the signal to the filter at the next window boundary, and code and done are held. A later rise of tune re-tunes from the held code. If done was high at that rise, the kept code counts only when two windows in a row, one on each crossing, ask for the same count, and from its first count on the controller counts as in step 4. A lag at the edge of the dead zone, read just outside D on one crossing, then leaves the code where it was.

A user should wait for done after each rise of tune, and at most 36 tone cycles (3.6 us) from the reset release at the three corners (tune bench).

## Electrical characteristics

Min, typ and max are over the three corners. Columns for mismatch and crossings give the spread of those runs, and the last column says where each figure comes from.

| parameter | min | typ (tt) | max | under mismatch and at crossings | unit | source |
|---|---|---|---|---|---|---|
| cut-off after tuning (limit 9.6 to 10.4) | 9.85 | 9.96 | 10.12 | 9.82 to 10.11 over the 26 mismatch samples; 9.66 to 10.13 at the supply and temperature crossings that reach 10 MHz; fails at the six crossings outside the bank's span (Operating conditions); 9.83 at slow with 1.32 V | MHz | whole channel, comparator and detector extracted, tune bench |
| final code | 10 | 13 | 17 | 9 to 17 | | tune bench |
| last code change after reset (limit 28) | 4.3 | 8.3 | 14.3 | at most 24.3 | tone cycles | tune bench |
| D, filter leading and lagging, judged at the controller's capture flop (limit 0.65 to 1.20 at slow) | 0.86 (tt, lagging) | 0.89 / 0.86 | 0.93 (fast, leading) | 0.71 to 1.02 at slow over 80 samples at -20 C and 85 C | ns | detector and comparators extracted, deadzone and model benches |
| comparator offset, sigma | | 1.55 | | 40 samples | mV | comparator extracted, offset bench |
| comparator supply current, inputs equal at 0.45 V | 151 (slow) | 168 | 183 (fast) | | uA | comparator alone, extracted, comp_delay bench |
| comparator supply current, inputs 100 mV apart, the larger sign | 164 (slow) | 182 | 193 (fast) | | uA | comparator alone, extracted, comp_delay bench |
| comparator delay on the filter's sine minus on a 100 ps edge (limit 0.5, not met) | 0.69 (fast) | 0.76 | 0.77 (slow) | | ns | comparator alone, extracted, comp_delay bench at the tune bench's amplitude |
| differential phase margin, worst OTA and code (limit 60) | 61.8 | 65.2 | 68.9 | 63.2 at ss, 1.08 V, -20 C, bcs passives (make crossings, before the stability bench took the filter's bias) | deg | schematic, stability bench |
| common-mode phase margin, loop broken at the loads' gates, worst OTA and code (limit 45) | 63.2 | 65.3 | 66.3 | 58.0 at ss, 1.08 V, -20 C, bcs passives (make crossings, as above) | deg | schematic, stability bench |
| common-mode phase margin, loop broken at the sense gate, worst OTA and code (limit 45) | 76.2 | 77.8 | 76.4 | 69.3 at ss, 1.08 V, -20 C, bcs passives (make crossings, as above) | deg | schematic, stability bench |
| HD3, 1 MHz, 400 mV peak-to-peak differential (limit -50) | -95.2 | -92.7 | -85.2 | | dBc | schematic, linearity bench |
| output noise, 1 kHz to 30 MHz (limit 300) | 203 | 228 | 259 | | uVrms | schematic, .noise estimate |
| analog power during tuning (budget 7.5 at tt) | 4.59 | 5.99 | 7.87 | | mW | tune bench |
| controller power at 80 MHz during a tuning (budget 0.5 at tt) | | 0.30 | | | mW | routed controller simulated in Icarus through a tuning from reset, report_power with the typical library |
| model against transistors, final code | 0 | 0 | 0 | | codes | model bench |
| model against transistors, cut-off | 0.009 | 0.018 | 0.010 | | % | model bench |
| model sweep, starts landing within 3 % (stretch row, at least 99) | 99 | 100 | 100 | 98.5, 99.5 and 86.7 at slow, tt and fast over 601 starts (make model-sweep on CI run 18's model figures) | % | model bench, 100 starts from 7 to 13 MHz |

Row 7 limits the power during tuning at tt to 8 mW, for the whole IP. It is held as two budgets: the analog blocks draw 5.99 mW (at most 7.5) and the controller 0.30 mW (at most 0.5), 6.29 mW in all.

The loop stops at the first code whose lag lies inside the dead zone, so where the final code lies in the dead zone follows the code grid. In the nominal tune runs the final lag is 0.13 ns at tt, 0.64 ns at slow and -0.49 ns at fast, against a D of about 0.9 ns at every corner, which the detector's current-starved clock paths set. The offset path splits the lags of rising and falling crossings under mismatch (lag_offset's worst sample, 0.38 ns a side, at tt). In make mismatch and a second draw at fast every run locks, and no re-tune makes a count (2026-12-25).

## Plots

All plots are made by scripts/datasheet_plots.py from the run folders of CI run 18 and the long model sweep (`make model-sweep`, on CI run 18's model figures).

- doc/response.png: magnitude response after tuning at the three corners, relative to 1.25 MHz, at the code where the transistor run ended.
- doc/cutoff_code.png: cut-off against code at the three corners (model bench, filter deck).
- doc/tuning_code.png: the code from reset during tuning at the three corners (model bench, its transistor run).
- doc/sweep.png: cut-off after tuning against the cut-off at code 16 before tuning (model, 601 starts per corner).
- doc/deadzone.png: D over the dead-zone rows' 80 mismatch samples at slow.
- doc/hustune_pd.png and doc/hustune_comp.png: the drawn detector and comparator.
