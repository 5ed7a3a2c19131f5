hustune
=======

hustune is a fully differential 10 MHz third-order Butterworth low-pass filter in IHP SG13G2 that tunes its own capacitors.
It is the anti-alias filter of a time-of-flight sensor's receive channel, in front of the column ADC.
At power-up and between frames the filter is taken off-line and fed a 10 MHz square wave from the controller's divide-by-8 of the 80 MHz clock.
A dead-zone phase detector compares the squared filter output with the divider's edge three clock periods later (135 degrees), and the controller steps a 5-bit capacitor word until the lag error lies inside the detector's dead zone D.

```
 inp/inn ──5k──TG(sel low)──┐      ┌──────────────────────────────┐ outp/outn
                            ├─────►│ ota1 real pole               ├──────────► ADC (0.5 pF a side)
 tone ──drivers──R──TG(sel)─┘      │ ota2/ota3 Tow-Thomas, banks  │──┐
                                   └──────────────▲───────────────┘  │
                                              b0..b4                 ▼
 ref ──drivers──divider to vcm──► comp (ref) ──B──► ┌──────────┐  comp (squaring) ◄─┘
                         pol ──► both comparators   │ detector │──► up, dn
                                                    └──────────┘
 clk 80 MHz ─► hustune_ctrl (SystemVerilog): divide-by-8 → tone, ref = tone + 3 clk,
               windows, capture, polarity, saturating counter → code, sel, pol, done
```

Results
-------

The figures in the first two tables come from `signoff run signoff/hustune.toml` in CI run 26, the clean-clone run of .ci/run on 2026-12-26 at commit 62ed5c9, unless a cell names another run.
Every bench simulates the comparator and the detector from their drawn layouts: the detector as signoff extracts it, with capacitance, and the comparator from that extraction with each coupling capacitor under 0.2 fF moved to ground on both its nodes and identical parallel fingers merged (`make lumped`; 22 fF of 607 fF moved, 102 fingers in 7 instances).
The filter, mux, bias and banks are not drawn and are simulated from their schematics.
The last column gives CI run 1 (commit 7ac4a12), in which the comparator was still simulated from its schematic and the OTAs ran about 36 % above their stated currents, for comparison.
Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives).

| row | limit | tt | slow | fast | under mismatch (make mismatch, or the row's own samples) | comparator schematic, CI run 1 (tt / slow / fast) |
|---|---|---|---|---|---|---|
| cut-off after tuning (tuned_typical, cutoff) | 9.6 to 10.4 MHz | 9.96 | 9.85 | 10.12 | 9.93 to 9.95 / 9.82 to 10.03 / 10.10 to 10.11 (make mismatch and the seed 7 draw at fast, 2026-12-25, before the resistors' change) | 9.97 / 10.06 / 10.34 |
| cut-off after tuning at the slow corner with the supply at 1.32 V (tuned_slow_high_supply) | 9.6 to 10.4 MHz | | 9.83 | | | |
| final code | | 13 | 10 | 17 | 13 / 9 to 10 / 17 | 13 / 9 / 16 |
| last code change after reset (settle) | at most 28 reference cycles | 8.3 | 14.3 | 4.3 | at most 10.3 / 18.3 / 4.3 | 8.3 / 16.3 / 0 |
| changes in cycles 28 to 36 (quiet) | 0 | 0 | 0 | 0 | 0 in every run made | 0 / 0 / 0 |
| locked (done, code held, lag within 1.2 ns, quiet re-tune) | 1 | 1 | 1 | 1 | 10 of 10 / 5 of 5 / 5 of 5, and 6 of 6 in the seed 7 draw at fast | 1 / 1 / 1 |
| worst lag between the squared output and the reference, last 8 cycles | within 1.2 ns | 0.13 ns | 0.64 ns | -0.49 ns | 0.17 to 0.45 / -0.75 to 0.81 / -0.83 to -0.41 ns | 0.59 / 0.32 / -0.46 ns |
| tone at the filter output, peak differential | | 378 mV | 327 mV | 427 mV | |
| power during tuning, analog blocks (power; power_analog, the budget of 7.5 mW) | at most 8 mW at tt | 5.99 mW | 4.59 mW | 7.87 mW | | 7.86 / 5.82 / 10.09 mW |
| controller power during a tuning from reset (power_controller, the budget of 0.5 mW) | | 0.30 mW | | | | |
| row 7, the two figures added | at most 8 mW at tt | 6.29 mW | | | | |
| D between the detector inputs, judged at the controller's capture flop (dead_zone_lead, dead_zone_lag; model bench's deadzone runs at the corners) | 0.65 to 1.20 ns at slow | 0.89 / 0.86 ns | 0.90 / 0.86 ns | 0.93 / 0.90 ns | 0.71 to 1.02 ns (40 samples each at -20 C and 85 C, slow; 0.99 to 1.16 ns in CI run 15, gate delays alone, at the detector's pin) | 1.00 to 1.14 ns (79 of 80 samples ran) |
| comparator offset, sigma of 40 samples (comp_offset) | at most 3 mV at tt | | | | 1.55 mV at tt (1.70 in CI run 9, 2.24 in CI run 8) | 2.62 mV at tt; 2.64 and 3.11 mV at slow and fast (signoff sim) |
| offset path, half the rise-fall lag difference, 8 samples at code 13 (lag_offset) | at most 0.4 ns at tt | | | | 0.07 to 0.38 ns (worst 0.383 ns, sample 1) | 0.26 ns |
| differential phase margin, worst OTA and code (pm_dm_*) | at least 60 deg | 65.2 | 68.9 | 61.8 | not run | worst 61.4 (fast) |
| common-mode phase margin, loop broken at the loads' gates, worst OTA and code (pm_cm_*) | at least 45 deg | 65.3 | 66.3 | 63.2 | not run | 47.6 (fast), read from the reference gate and not comparable |
| common-mode phase margin, loop broken at the sense gate, worst OTA and code (pm_cm_sense_*) | at least 45 deg | 77.8 | 76.2 | 76.4 | not run | |
| HD3, 1 MHz, 400 mV peak-to-peak, worst code (hd3) | at most -50 dBc | -92.7 | -95.2 | -85.2 | not run | worst -82.1 |
| output noise 1 kHz to 30 MHz, worst code (noise) | at most 300 uVrms | 228 | 203 | 259 | not run | worst 268 |
| smallest switch overdrive (switch_overdrive) | at least 150 mV | 421 | 223 | 631 | not run | 426 / 228 / 633 |
| smallest tail margin, every OTA tail and the squaring comparator's two (tail_margin) | at least 50 mV | 93.0 | 63.6 | 80.4 | not run | 201 / 37.5 / 381 |
| recovery from every OTA output at vdd (startup) | 1 | 1 | 1 | 1 | not run | 1 / 1 / 1 |
| controller outputs unknown after reset (logic_reset) | 0 | 0 | | | | 0 |
| closed-loop logic bench failures (logic_bench) | 0 | 0 | | | | |
| model against transistors, final code (model_code) | at most 1 code | 0 (13 and 13) | 0 (10 and 10) | 0 (17 and 17) | | |
| model against transistors, cut-off (model_cutoff) | at most 1 % | 0.018 % | 0.010 % | 0.009 % | | |
| transistor run's margin to the nearer dead-zone edge at its final code | | 0.72 ns | 0.22 ns | 0.52 ns | |
| model sweep, starts landing within 3 % of 10 MHz (model_yield, stretch) | at least 99 % | 100 % | 99 % | 100 % | | |
| model sweep, starts for which row 2 holds | | 7.79 to 12.21 MHz | 7.79 to 12.21 MHz | 7.73 to 12.21 MHz | |
| controller flow, worst setup and hold slack at its slow and fast corners (flow_setup, flow_hold) | at least 0 ns | 5.36 ns (slow) and 0.131 ns (fast) | | | | |
| controller flow, detailed-route violations (flow_route) | 0 | 0 | | | | |

The dead-zone, offset and lag rows run only at the corner their row names, with mismatch. The noise figure is an estimate from .noise on the filter alone (see Verification).
The model rows come from the model bench, which runs its own block decks and a shortened tune deck at each corner (see Verification). The logic and flow rows have no analog corner.
Row 7 counts the whole IP during tuning. The tune bench's figure leaves the controller out, because the controller runs in d_cosim, so the row is held as two project rows in signoff/hustune.toml: the analog blocks at most 7.5 mW (tune.power_mw) and the controller at most 0.5 mW (flow.power_mw). The flow bench simulates the routed controller in Icarus through a tuning from reset against the real-number model, and report_power with the typical library (1.2 V, 25 C) reads that switching activity: 0.30 mW, against 0.35 mW with the flow's default activity. The two figures add to 6.29 mW.
lag_offset is met with 0.38 ns at worst. ngspice draws mismatch device by device in netlist order, so a change that adds devices ahead of the comparators, such as the filter's bias sinks, makes the same seeds draw other values. The OTA loads now run at a quarter of their former W/L on about the same gate area, so their gm is 0.29 of the input pair's at tt rather than 0.49, with the feedback diodes, tail and level shift resized to match, and the comparator's stages 2 and 3 run at L = 0.26 um, which brings comp_offset's sigma from 2.24 to 1.70 mV (Design failures, Whole loop under mismatch). The analog power rose by 0.43 mW at tt: the doubled feedback tails and level shifts draw about 0.20 mW by their currents, and the rest has not been split out by measurement; the comparators' longer stages are the remaining change. With the OTAs' bias following 1 / R of rsil the analog power during tuning is 5.99 mW at tt, 4.59 at slow and 7.87 at fast.

The retarget rows run the tune bench at tt with other clocks, where the loop must move the code:

| clock | target | cut-off | error (limit 4 %) | final code |
|---|---|---|---|---|
| 72 MHz | 9 MHz | 9.10 MHz | 1.13 % | 18 |
| 88 MHz | 11 MHz | 10.78 MHz | 2.03 % | 9 |

The corners tune to codes 13, 10 and 17 at tt, slow and fast. The OTAs' bias follows 1 / R of rsil (design review findings N2 and 26), so the filter's phase at the tone keeps its place against its -3 dB point, and over the supply and temperature crossings at which the bank reaches 10 MHz the lock point lies at 9.89 to 10.08 MHz (Crossings, below). The loop stops at the first code inside the dead zone, whose edges lie about D (0.9 ns of lag, about 2.2 % of cut-off) to either side of the lock point, so the final cut-off lies up to that far from it, on the side the count came from. The filter's resistors are 712.6 um long so that no corner's final lag lies nearer the dead zone's edge than the model's lag error there, which is up to 0.40 ns at slow.

### Drawn cells

| cell | configuration | size | DRC | LVS | own rows |
|---|---|---|---|---|---|
| detector | signoff/hustune_pd.toml | 84.6 x 9.0 um, 87 MOS | 0 errors | match | D judged at the capture flop, extracted, lagging / leading side: 0.85 / 0.88 ns at tt, 0.85 / 0.88 ns at slow, 0.89 / 0.92 ns at fast, 0.80 / 0.83 ns at slow and 85 C (0.65 to 1.20; CI run 26) |
| comparator | signoff/hustune_comp.toml | 298.8 x 24.4 um, 136 MOS (two of them dummies), 72 rsil segments | 0 errors | match | sine minus sharp-edge delay, extracted: 0.76 / 0.77 / 0.69 ns at tt / slow / fast against 0.5 ns, so the row fails at every corner (out of reach after four attempts); supply current at tt 168 uA with the inputs equal and 182 uA 100 mV apart, against 0.3 mA (CI run 26) |

The detector's clock paths are current-starved: each charges its delay node from a 10 uA copy of ibias (the bias block's fourth output) into a 6 fF PMOS capacitor, and the reset path's delay is a minimum-length inverter loaded by two NMOS gates, which tracks the gate stages left in the clock path (design review finding L2; Design failures, Comparator and detector). The detector's configuration ends SIGNOFF PASS with its two planted faults caught; the comparator's ends SIGNOFF OPEN on its skew row, whose four attempts are recorded in doc/attempts/.

### Comparator

Every gain stage of the comparator takes its current from ibias (design review finding L3): stage 1 is a PMOS pair of 128u/0.25u on an 80 uA tail into 6 kOhm rsil loads, whose midpoint gates degenerated NMOS sinks; stage 2 an NMOS pair on a mirrored 38 uA tail into PMOS diode and half-strength cross-coupled loads; stage 3 copies of stage 2's loads folded into an NMOS mirror, then the logic inverters, the polarity gate and the output buffer.
The figures come from the comparator's configuration in CI run 26, the comparator alone and extracted, driven with the tune bench's amplitude (380 mV peak differential at 1.2 V, scaled with the supply), except where a cell names another run.

| figure | tt | slow | fast | before (supply-biased stages, 197 mV drive) |
|---|---|---|---|---|
| supply current, inputs equal at 0.45 V | 168 uA | 151 uA | 183 uA | 232 / 79 / 592 uA |
| supply current, inputs 100 mV apart (inp high / inn high) | 142 / 182 uA | 131 / 164 uA | 149 / 193 uA | 406 / 236 / 591 uA |
| delay on the sine, rising / falling crossing | 2.31 / 2.29 ns | 2.62 / 2.63 ns | 2.12 / 2.05 ns | |
| delay on a 100 ps edge, rising / falling | 1.55 / 1.56 ns | 1.86 / 1.86 ns | 1.43 / 1.43 ns | |
| sine minus edge, the worse crossing (comp_sine_skew, at most 0.5 ns) | **0.76 ns** | **0.77 ns** | **0.69 ns** | 1.15 / 1.52 / 1.13 ns |
| sine minus edge on the schematic (signoff sim --schematic) | 0.61 ns | 0.59 ns | 0.60 ns | 0.91 / 1.36 / 0.92 ns |
| stage 1's tail beyond saturation (headroom bench, squaring comparator in the channel) | | 69.8 mV | | in triode at slow |

Between slow and fast the current changes by 1.21 times with the inputs equal and 1.18 times with them apart, within the aim of 1.5, and the skew stays within 0.08 ns over the corners, within the aim of 0.3 ns; its size still misses comp_sine_skew's 0.5 ns (Comparator sine-to-edge skew, fourth attempt).
Operating-point figures are given beside the devices in cells/hustune_comp.spice (schematic, inputs equal).

Pictures of the cells are in doc/hustune_pd.png and doc/hustune_comp.png (`make pictures`).

### Whole-loop mismatch

The tune bench with both drawn cells extracted, signoff's fixed seeds 1 to 10 at tt and 1 to 5 at slow and fast, a second draw of 6 samples at fast with seed 7 (numbered 70001 to 70006 by signoff), and the nominal run at each corner, on 2026-12-25. `make mismatch-ends JOBS=4` ran on the design of commit 3bf3544, and `make mismatch-tt JOBS=3` and `make mismatch-draw JOBS=4` on commit 8cdb17f, which differs from 3bf3544 only by the common-mode level shift. The slow and fast runs, made on both commits, end at the same codes, with cut-offs within 0.005 % and final lags within 5 ps of each other.

| corner | draw | commit | seed | code | cut-off (MHz) | error | worst lag | settle (cycles) | re-tune counts | locked |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | make mismatch | 8cdb17f | nominal | 13 | 9.941 | -0.59 % | 0.20 ns | 8.3 | 0 | 1 |
| tt | make mismatch | 8cdb17f | 1 | 13 | 9.937 | -0.63 % | 0.45 ns | 8.3 | 0 | 1 |
| tt | make mismatch | 8cdb17f | 2 | 13 | 9.940 | -0.60 % | 0.24 ns | 10.3 | 0 | 1 |
| tt | make mismatch | 8cdb17f | 3 | 13 | 9.934 | -0.66 % | 0.32 ns | 8.3 | 0 | 1 |
| tt | make mismatch | 8cdb17f | 4 | 13 | 9.944 | -0.56 % | 0.39 ns | 8.3 | 0 | 1 |
| tt | make mismatch | 8cdb17f | 5 | 13 | 9.952 | -0.48 % | 0.32 ns | 8.3 | 0 | 1 |
| tt | make mismatch | 8cdb17f | 6 | 13 | 9.947 | -0.53 % | 0.38 ns | 10.3 | 0 | 1 |
| tt | make mismatch | 8cdb17f | 7 | 13 | 9.942 | -0.58 % | 0.26 ns | 8.3 | 0 | 1 |
| tt | make mismatch | 8cdb17f | 8 | 13 | 9.932 | -0.68 % | 0.31 ns | 8.3 | 0 | 1 |
| tt | make mismatch | 8cdb17f | 9 | 13 | 9.939 | -0.61 % | 0.17 ns | 8.3 | 0 | 1 |
| tt | make mismatch | 8cdb17f | 10 | 13 | 9.935 | -0.65 % | 0.28 ns | 8.3 | 0 | 1 |
| slow | make mismatch | 3bf3544 | nominal | 10 | 9.828 | -1.72 % | 0.72 ns | 14.3 | 0 | 1 |
| slow | make mismatch | 3bf3544 | 1 | 9 | 10.018 | +0.18 % | -0.75 ns | 16.3 | 0 | 1 |
| slow | make mismatch | 3bf3544 | 2 | 10 | 9.828 | -1.72 % | 0.74 ns | 14.3 | 0 | 1 |
| slow | make mismatch | 3bf3544 | 3 | 10 | 9.822 | -1.78 % | 0.81 ns | 14.3 | 0 | 1 |
| slow | make mismatch | 3bf3544 | 4 | 9 | 10.024 | +0.24 % | -0.23 ns | 18.3 | 0 | 1 |
| slow | make mismatch | 3bf3544 | 5 | 9 | 10.032 | +0.32 % | -0.22 ns | 16.3 | 0 | 1 |
| fast | make mismatch | 3bf3544 | nominal | 17 | 10.102 | +1.02 % | -0.41 ns | 4.3 | 0 | 1 |
| fast | make mismatch | 3bf3544 | 1 | 17 | 10.099 | +0.99 % | -0.83 ns | 4.3 | 0 | 1 |
| fast | make mismatch | 3bf3544 | 2 | 17 | 10.099 | +0.99 % | -0.44 ns | 4.3 | 0 | 1 |
| fast | make mismatch | 3bf3544 | 3 | 17 | 10.096 | +0.96 % | -0.43 ns | 4.3 | 0 | 1 |
| fast | make mismatch | 3bf3544 | 4 | 17 | 10.107 | +1.07 % | -0.44 ns | 4.3 | 0 | 1 |
| fast | make mismatch | 3bf3544 | 5 | 17 | 10.113 | +1.13 % | -0.44 ns | 4.3 | 0 | 1 |
| fast | seed 7 draw | 8cdb17f | 70001 | 17 | 10.095 | +0.95 % | -0.66 ns | 4.3 | 0 | 1 |
| fast | seed 7 draw | 8cdb17f | 70002 | 17 | 10.106 | +1.06 % | -0.49 ns | 4.3 | 0 | 1 |
| fast | seed 7 draw | 8cdb17f | 70003 | 17 | 10.112 | +1.12 % | -0.48 ns | 4.3 | 0 | 1 |
| fast | seed 7 draw | 8cdb17f | 70004 | 17 | 10.101 | +1.01 % | -0.82 ns | 4.3 | 0 | 1 |
| fast | seed 7 draw | 8cdb17f | 70005 | 17 | 10.103 | +1.03 % | -0.47 ns | 4.3 | 0 | 1 |
| fast | seed 7 draw | 8cdb17f | 70006 | 17 | 10.104 | +1.04 % | -0.49 ns | 4.3 | 0 | 1 |

Every run locks and lies within 1.8 % of 10 MHz, and no re-tune makes a count (design review findings 7 and L2).
These runs were made before the filter's resistors went from 714 to 712.6 um (commit 35e3c9f), which raises every code's cut-off by about 0.2 % and moves each final lag by about -0.08 ns. They have not been rerun on that commit.
ngspice draws mismatch device by device in netlist order, and the filter's bias now has more devices ahead of the comparators, so each seed draws other values than in the runs before it.

### Crossings

On 2026-12-25 each block bench of make crossings ran once at each crossing with no mismatch on the design of commit 3bf3544 (its signoff sim line with -j 2), and the tune bench ran at the two crossings of transistors against passives (make crossing-tune) and at the supply and temperature crossings of tt, ss and ff (make crossing-supply) on commit 8cdb17f, which differs from 3bf3544 only by the common-mode level shift. make crossings itself stops after its block benches, because the lag bench finds no crossing at ff, 1.32 V, 85 C with wcs passives. The slow corner is the slow-and-cold crossing, whose tune run is the nominal slow run of make mismatch.

| figure | slow (ss, 1.08 V, -20 C, wcs passives) | ff, 1.08 V, 85 C, bcs passives | ss, 1.08 V, -20 C, bcs passives | ff, 1.32 V, 85 C, wcs passives |
|---|---|---|---|---|
| smallest switch overdrive (at least 150 mV) | 223 mV | 391 mV | 226 mV | 629 mV |
| smallest tail margin, every OTA tail and the squaring comparator's two (at least 50 mV) | 63.6 mV | 65.9 mV | 55.3 mV | 136 mV |
| differential phase margin, worst OTA and code (at least 60 deg) | 67.4 | 63.2 | 63.2 | 65.0 |
| common-mode phase margin, broken at the loads' gates, worst OTA and code (at least 45 deg) | 65.9 | 61.0 | 58.0 | 71.0 |
| common-mode phase margin, broken at the sense gate (at least 45 deg) | 75.8 | 74.2 | 69.3 | 82.5 |
| -3 dB frequency at codes 0 / 16 / 31 (MHz) | 12.31 / 8.78 / 6.91 | 14.48 / 10.31 / 8.11 | 20.31 / 14.40 / 11.29 | 8.79 / 6.30 / 4.97 |
| recovery from every OTA output at vdd | 1 | 1 | 1 | 1 |
| comparator offset, no mismatch | 0.03 mV | 0.68 mV | 0.08 mV | 1.18 mV |
| D leading / lagging, detector extracted | 0.90 / 0.86 ns | 0.81 / 0.77 ns | 0.89 / 0.86 ns | 0.93 / 0.90 ns |
| lag bench at code 13, mean lag | 3.11 ns | -3.25 ns | -14.09 ns | **no crossing in its window** |
| tune bench | code 10, 9.83 MHz, locked | code 17, 10.11 MHz, locked | **code 31, 11.27 MHz, done low** | **code 0, 8.79 MHz, done low** |

With fast passives when cold, the bank spans 11.3 to 20.3 MHz, so the loop saturates at code 31 with the cut-off 12.7 % high.
With slow passives when hot, the bank spans 4.97 to 8.79 MHz and the loop saturates at code 0 with the cut-off 12.1 % low; the lag bench's fixed code 13 is then so far from tune that its measure finds no crossing.
In both, done stays low, as it should when the loop cannot tune, and row 1 fails. Both crossings lie outside the bank's span of 0.7 to 1.3 of the nominal capacitance, which the specification fixes, as design review finding 11 expected, and are listed in signoff/pending as out of reach within that span.
With fast passives when cold each OTA takes 10.9 uA, since the OTAs' bias follows 1 / R of rsil, and the feedback tail's margin there sets the level shift in the common-mode feedback.

The tune bench at the supply and temperature crossings, each process corner with its own passives, before the bias change (commit 17f7903, and for tt, slow and fast make mismatch's nominal runs on commit f08f31f, the same circuit) and after it (commit 8cdb17f, whose make mismatch runs give the tt, slow and fast rows):

| process and passives | supply | temperature | before: code, cut-off, error | after: code | cut-off | error | final lag | settle (cycles) | locked |
|---|---|---|---|---|---|---|---|---|---|
| tt, typical | 1.08 V | -20 C | 21, 10.123 MHz, +1.23 % | 21 | 10.126 MHz | +1.26 % | -0.10 ns | 12.3 | 1 |
| tt, typical | 1.08 V | 85 C | 5, 9.881 MHz, -1.19 % | 5 | 9.876 MHz | -1.24 % | -0.04 ns | 24.3 | 1 |
| tt, typical (make mismatch's nominal tt run) | 1.2 V | 27 C | 13, 9.939 MHz, -0.61 % | 13 | 9.941 MHz | -0.59 % | 0.20 ns | 8.3 | 1 |
| tt, typical | 1.32 V | -20 C | 21, 10.112 MHz, +1.12 % | 21 | 10.118 MHz | +1.18 % | -0.31 ns | 12.3 | 1 |
| tt, typical | 1.32 V | 85 C | 6, 9.663 MHz, -3.37 % | 6 | 9.661 MHz | -3.39 % | 0.69 ns | 22.3 | 1 |
| ss, wcs (slow) | 1.08 V | -20 C | 10, 9.799 MHz, -2.01 % | 10 | 9.828 MHz | -1.72 % | 0.71 ns | 14.3 | 1 |
| ss, wcs | 1.08 V | 85 C | 0, 8.816 MHz, -11.84 %, done low | 0 | 8.835 MHz | **-11.65 %** | 7.34 ns | 34.3 | **0, done low** |
| ss, wcs (tuned_slow_high_supply) | 1.32 V | -20 C | **11, 9.580 MHz, -4.20 %** | 10 | 9.815 MHz | -1.85 % | 0.39 ns | 14.3 | 1 |
| ss, wcs | 1.32 V | 85 C | 0, 8.799 MHz, -12.01 %, done low | 0 | 8.821 MHz | **-11.79 %** | 6.86 ns | 34.3 | **0, done low** |
| ff, bcs | 1.08 V | -20 C | 31, 11.306 MHz, +13.06 %, done low | 31 | 11.278 MHz | **+12.78 %** | -5.82 ns | 32.3 | **0, done low** |
| ff, bcs | 1.08 V | 85 C | 16, 10.347 MHz, +3.47 % | 17 | 10.107 MHz | +1.07 % | -0.23 ns | 4.3 | 1 |
| ff, bcs | 1.32 V | -20 C | 31, 11.294 MHz, +12.94 %, done low | 31 | 11.270 MHz | **+12.70 %** | -5.97 ns | 32.3 | **0, done low** |
| ff, bcs (fast) | 1.32 V | 85 C | 16, 10.338 MHz, +3.38 % | 17 | 10.102 MHz | +1.02 % | -0.41 ns | 4.3 | 1 |

Every crossing at which the bank reaches 10 MHz tunes within 3.4 % of it and locks. ss with wcs passives when hot and ff with bcs passives when cold lie outside the bank's span, like the two crossings of transistors against passives above, so the loop saturates with done low and row 1 fails there; they are listed in signoff/pending.
Split into the model's parts (scratch runs of the model bench's filter, pair and dead-zone decks at each crossing), the lock point lay at 9.83 to 10.21 MHz over the nine points of the table that tune before the bias change and lies at 9.89 to 10.08 MHz after it. The lowest is now tt at 1.32 V and 85 C, whose tuned cut-off did not move.
These tune runs were made before the filter's resistors went from 714 to 712.6 um (commit 35e3c9f), and the block benches above on commit 3bf3544, before it too. Of the tune runs, only tt at 85 C was repeated on commit 35e3c9f (signoff sim, 2026-12-25): code 5, 9.895 MHz (-1.05 %) at 1.08 V and code 6, 9.679 MHz (-3.22 %) at 1.32 V, both locked. The slow corner at 1.32 V is CI's row tuned_slow_high_supply.

### Model sweeps

`make model-sweep MODEL_RUNS=...` on 2026-12-25, on the model figures of CI run 18's model bench: 601 starts from 7 to 13 MHz at each corner, with D and the pair's delays drawn from seed 1 as in the bench's own 100-start sweep.

| corner | within 3 % of 10 MHz | row 2 holds for starts (MHz) | slowest settle (cycles) | bench's 100 starts: within 3 %, row 2 span |
|---|---|---|---|---|
| tt | 99.5 % | 7.90 to 12.03 | 34.25 | 100 %, 7.79 to 12.21 |
| slow | 98.5 % | 7.84 to 11.89 | 34.25 | 99 %, 7.67 to 12.03 |
| fast | 86.7 % | 7.75 to 12.26 | 34.25 | 89 %, 7.79 to 12.39 |

The span is the unbroken run of starts around the corner's own start for which the last change comes within 28 cycles with none after, so one drawn start that misses ends it.
Starts below about 7.1 MHz or above about 12.7 MHz need a code beyond the bank's 0 to 31 and end at the bank's edge.
Most of the misses of the 3 % band are starts that stop near the upper edge of the dead zone, whose centre does not sit on 10 MHz (design review finding 23); at fast, where D is now near 0.93 ns, a wider dead zone lets starts stop further above 10 MHz, by analysis; no run isolated it. The plot is doc/sweep.png.

### CI cost

CI run 26 (clean clone of commit 62ed5c9, empty HOME, 2026-12-26, the machine to itself) took 2289 s of wall time on 8 cores and 186.8 user CPU-minutes by the `times` line of .ci/run, over the aim of 170 (the same benches and circuits took 195.5 in CI run 25 and 164 in CI run 24), which would be about 94 minutes on 2 cores, inside the 120-minute limit.

Open items are listed in signoff/pending, which CI prints: the comparator's sine-to-edge skew misses its 0.5 ns after four attempts, and six crossings lie outside the bank's span, which the specification fixes: the two of transistors against passives, and ss with wcs passives when hot and ff with bcs passives when cold, each at both supply ends.

Blocks and ports
----------------

One hand-written SPICE subcircuit a file in cells/, and the controller in rtl/.

| block | subcircuit | ports |
|---|---|---|
| OTA | hustune_ota, made of hustune_ota_core and its common-mode feedback amplifier hustune_ota_cmfb in the same file | inp inn outp outn vcm ibias vdd vss (parameter drive) |
| capacitor bank | hustune_bank | top vg b0 b1 b2 b3 b4 vdd vss |
| filter | hustune_filter, with its bias distribution hustune_filter_bias in the same file | inp inn tonep tonen sel outp outn b0..b4 vcm ibias vdd vss |
| tone and reference mux | hustune_mux | tone ref sel tonep tonen refp refn vcm vdd vss |
| comparator | hustune_comp | inp inn pol out ibias vdd vss |
| phase detector | hustune_pd | a b up dn ibias vdd vss |
| bias | hustune_bias | ibias n1 n2 n3 n4 vdd vss |
| analog top | hustune_analog | inp inn outp outn vcm ibias tone ref sel pol b0..b4 up dn vdd vss |
| controller | hustune_ctrl | clk rst_n tune up dn code[4:0] tone reference sel pol done |

The IP's pins are vdd, vss, inp, inn, outp, outn, vcm (0.45 V from a low-impedance chip reference, since vcm sources the OTAs' level-shift current into the IP; the datasheet's Operating conditions give its size), ibias (10 uA sunk by the chip reference), clk (80 MHz), rst_n, tune, done and code[4:0].
Every block's ibias port is a diode-connected PMOS that the bias block sinks 10 uA from.
The filter hands each OTA the Vgs difference of a 1:8 pair over 6.5 kOhm of rsil rather than a copy of its 10 uA (10.2 uA at tt, 9.1 at slow and 11.8 at fast), so the OTAs' weak-inversion gm follows 1 / R of rsil as the banks' lead resistors do, and the filter's phase at the tone keeps its place against its -3 dB point over the corners.
The bias block has four outputs (the filter, the two comparators and the detector), since the filter shares its current among its three OTAs and the mux needs none. The detector's current charges the delay node of each clock path, so D follows C V / I.
The controller's ref output is named reference in SystemVerilog, where ref is a keyword.

Using it
--------

The project needs `signoff`, the sign-off command installed on the design machines, besides the kit, ngspice 45 with OSDI, Verilator, Icarus Verilog, OpenROAD-flow-scripts with its ihp-sg13g2 platform (in $FLOW_HOME), Python 3 with numpy and scipy, and make. The datasheet's plots also need matplotlib.
Only a run whose last line reads SIGNOFF PASS is signed off. In CI run 26 signoff/hustune.toml and signoff/hustune_pd.toml end with SIGNOFF PASS, and signoff/hustune_comp.toml ends with SIGNOFF OPEN until its skew row in signoff/pending is closed. The whole channel is not signed off while signoff/pending lists items: the lock of every make mismatch run and the crossings, six of which lie outside the bank's span, are judged by make mismatch and make crossings, which signoff run does not run.

The whole channel tuning itself at the typical corner, printing the final code (code_final), the cut-off (fc_mhz) and the settle time (settle_cycles) among the tune bench's figures:

    make tune

The project's tests (controller testbench and reset test in Icarus, the controller in ngspice through d_cosim, and the tests of the measurement, netlist, model bench and flow report scripts):

    make test

CI runs `bash .ci/run`, which installs what it uses, builds the controller's cosimulation library from source, runs `make test`, draws the detector and the comparator and writes the comparator's simulated netlist (`make lumped`, into build/), and then `signoff run` on every configuration in signoff/.
The wall and CPU time of the latest CI run are under CI cost in Results.

Runs kept outside CI:

    make -j2 mismatch JOBS=4     # the tune bench with seeds 1 to 10 at tt and 1 to 5 at slow and fast
    make mismatch-draw           # a second draw of 6 samples at fast, seed 7 (SEED=N for another)
    make -j2 crossings JOBS=4    # block benches at the crossings, then the tune bench at the crossings
    make crossing-tune           # the tune bench at the two crossings of transistors against passives
    make crossing-supply         # the tune bench at the supply and temperature crossings of tt, ss and ff
    make pictures                # the layout pictures in doc/
    make model-runs              # the model bench at tt, slow and fast, into build/sweeps/model
    make model-sweep             # 601 starts from 7 to 13 MHz on each corner's model figures
    make datasheet-plots         # the datasheet's plots in doc/, from MODEL_RUNS, VALUES and the long sweeps

Verification
------------

| bench | deck | what it shows |
|---|---|---|
| tune | benches/tune.sp with scripts/tune_post.py | the whole channel from a supply ramp, the controller in d_cosim, 36 reference cycles of tuning, the cut-off from a multi-tone input after tuning, and a re-tune between frames with 1 MHz and 9 MHz tones of 400 mV peak-to-peak present; the two retarget runs, whose rows read only the cut-off, end with the multitone window (retune = 0) |
| deadzone | benches/deadzone.sp | the reference through the mux's own drivers and divider and the filter's sine at the corner's amplitude, into the two comparators and the detector, whose up and dn drive the controller's capture flop (sg13g2_dfrbpq_1) through its three clock-tree buffers (benches/capture_load.spice); the lead on each side at which the flop first captures, taken between the detector inputs (D) and also referred to the comparator inputs; each test is one short transient with one edge on each input, placed from the peak of the leading flip-flop's output in the tests before (by plain halving after six), until a test with a capture and one without lie within 20 ps |
| offset | benches/offset.sp | the squaring comparator's input-referred trip point from a DC sweep |
| lag | benches/lag.sp | the analog top at code 13 with the controller's tone and reference from sources, the lag of rising and of falling crossings between the squared output and the reference, and half their difference |
| stability | benches/stability.sp | each OTA's differential loop and its common-mode loop, broken at two points, inside the filter at codes 0, 16 and 31, and the -135 degree and -3 dB frequencies |
| linearity | benches/linearity.sp | HD3 of a 1 MHz, 400 mV peak-to-peak tone through the input switches at codes 0, 16 and 31 |
| noise | benches/noise.sp | .noise from 1 kHz to 30 MHz at codes 0, 16 and 31 |
| headroom | benches/headroom.sp | the smallest switch overdrive and the smallest margin of every OTA tail and of the squaring comparator's two tails (read from copies of the tails at their own gate and drain voltages, since the comparator is simulated extracted) |
| startup | benches/startup.sp | the filter recovering from every OTA output at vdd with vcm and ibias arriving late |
| model | scripts/model_bench.py with benches/model_filter.sp, benches/model_comp.sp, benches/deadzone.sp and benches/tune.sp | at each corner: the filter's lag at code 16 from a transient and its AC response at all 32 codes, the two comparators' delays on the filter's sine and the reference for both polarities, D, and a tune deck shortened to 28 cycles with no re-tune; the real-number model (model/) with the real controller in Icarus on those figures, compared with the tune deck's code and cut-off; and a sweep of 100 starts from 7 to 13 MHz |
| logic | make logic | the controller's outputs after reset in Icarus, and the closed-loop bench tests/cases/loop_tb.sv: the controller with the model from reset both ways, a re-tune the other way, up and dn each stuck and each silent, saturation at codes 0 and 31 |
| flow | make flow (flow/run.sh) | the controller through the stock OpenROAD flow for ihp-sg13g2, 80 MHz on clk, up and dn as clocks of their own, 5 % derate, each of the slow and fast corners timed on its own after routing; then the routed netlist simulated in Icarus through a tuning from reset (flow/power_tb.sv), its switching activity read into report_power with the typical library (flow.power_mw) |
| pd_deadzone | benches/pd_deadzone.sp | the detector alone (signoff/hustune_pd.toml) with 10 uA into ibias, driven by transistor inverters and loaded by the capture flop as in the deadzone bench, D on each side judged at the capture, at tt, slow and fast and at slow and 85 C |
| comp_delay | benches/comp_delay.sp | the comparator alone (signoff/hustune_comp.toml), its delay on the filter's sine at the tune bench's amplitude (380 mV peak at 1.2 V, scaled with the supply) and on a sharp edge, and its supply current with the inputs equal at 0.45 V and 100 mV apart each way |

The comparator's simulated netlist is signoff's Magic extraction (`signoff extract`) passed through scripts/lump_caps.py, which moves each coupling capacitor under 0.2 fF to ground on both its nodes and keeps every node's total capacitance, and merges fingers that are identical and lie exactly in parallel (same model, nodes, sizes, areas and perimeters) into one instance with m set to their count: 102 fingers of the tails, bias diodes and input pair become 7 instances. The nominal figures stay as they were: the comp_delay deck run on the lumped netlist with and without the merge gave the same delays to 0.1 ps and the same supply currents, in 51 against 109 CPU-seconds (ngspice alone, 2026-12-24). Under mismatch the merged instance draws one threshold shift for its whole area, with the spread of its fingers' mean, and one width offset rather than one for each finger, so a seed's draws differ from the unmerged netlist's. Summing the widths with ng set to the count instead moved the delays by about 0.05 ns, since the model then takes the fingers as one multi-finger device.
Signoff checks that this netlist matches the schematic and holds at least half of the capacitance that Magic finds.
Its many small couplings made the full extraction three times slower: one lag-bench run at tt took 331 CPU-seconds with it and 108 s with the lumped netlist, and the lag and offset shift moved by 9 ps and 0 ps.

Every filter bench loads the outputs with the column ADC (0.5 pF a side) and an instance of the squaring comparator. The filter benches run at reltol 1e-3. At tt and fast they reach every operating point by gmin or source stepping. At slow some operating points need ngspice's transient fallback: all 57 of the stability bench's and 2 of the 12 analyses in each of the linearity, noise and headroom benches (CI run 26). signoff notes each such bench as one in which a node may float or be unsettled. In scratch runs of the stability deck at slow, source stepping fails only with both of its comparator instances present, and with either one removed it converges in about 1 CPU-second; nodesets on the bias and the comparators' outputs, a 0.5 mV input offset and higher iteration limits did not help, and the cause is not known. The fallback makes the stability bench at slow take 10.4 minutes and the fault miller_half's copy of it 9.3, against 1.0 minute at tt (CI run 26's folders).

The tune bench measures the cut-off with four equal tones at 0.1, 0.9, 1.0 and 1.1 times the reference frequency, whole periods in ten reference cycles.
The -3 dB crossing of the gain relative to the lowest tone is interpolated between the two tones around it as a Butterworth response, in which log(10^(-G/10) - 1) is a straight line in log f.
The locked figure is 1 only if done is high after 36 reference cycles, the code did not change in the last 8, the lag between the squared output and the reference stayed within 1.2 ns in the last 8, and the re-tune made no count and raised done again.
Power is the average vdd current during tuning times the supply. It does not include the controller, which runs in d_cosim, and whose power comes from the routed controller (see Results).

The model represents the filter by its cut-off at each code and the lag beyond the third-order Butterworth phase at the tone, the comparator pair by its delays for rising and falling crossings, and the detector by D on each side, with reset and clock paths as in the circuit.
The filter's lag at code 16 comes from a transient from the tone pin, tone path included, and the AC phase at the tone carries it to the other codes. Its cut-off is the AC -3 dB point against the gain at 1.25 MHz, as the tune bench measures it.
The filter's own difference between rising and falling crossings is given to the squaring comparator's delays. The sweep scales every code's cut-off to the start and draws D (0.06 ns sigma), the split between the polarities (0.2 ns) and the pair's common difference (0.1 ns) from seed 1. The first two sigmas come from the dead-zone and lag_offset rows, the third is chosen.
The model samples the code on clk's falling edge and the tune bench on its rising edge, so the model's settle figures read 1/16 of a cycle lower.

After each rise of tune the controller probes the detector in the first window: the reference rises two clk early before the rising crossing and falls two clk late after the falling crossing, and only a dn and then an up, each alone, pass. Until the detector has passed, nothing counts, done stays low and the code holds, and every second window probes again.

Noise is an estimate from .noise on the filter alone, since ngspice has no periodic noise analysis and its devices are silent in transient.
The stability bench repeats the filter's netlist from its cells, with probes at each OTA's outputs and between the two halves of each OTA, so it must be kept in step with hustune_filter and hustune_ota by hand. Its probed OTAs take their currents from the filter's own bias subcircuit, hustune_filter_bias.
It breaks every loop by Middlebrook's double injection: the differential loop at the OTA's outputs, and the common-mode loop between the feedback amplifier and the loads' gates (the pm_cm rows) and at the feedback pair's sense gate (the project rows pm_cm_sense).

Planted faults, each a patch that signoff applies to a copy:

| fault | configuration | slip | caught by |
|---|---|---|---|
| miller_half | signoff/hustune.toml | both Miller capacitors of the OTA at half area | the phase-margin rows |
| fault_circuit_model | signoff/hustune_pd.toml | path a's delay capacitor drawn three times as wide as path b's, in schematic and layout | the detector's D row |
| fault_layout | signoff/hustune_pd.toml | the slave input switch of both flip-flops drawn at twice its width, in the layout alone | LVS |
| fault_logic | signoff/hustune.toml | the controller's count up loses its limit at code 31, so the code wraps to 0 | the logic bench's saturation checks |

Documents
---------

- doc/design_review.rst: the review findings, their fixes and the runs that cover them.
- doc/failures.rst: design failures met, with cause and fix.
- doc/attempts/: the records of the three attempts on each item kept open as out of reach (comp_sine_skew, and the fast corner's lock under mismatch, which the current-starved detector then met), the four attempts on tail_margin, the fourth of which met it, and the first two attempts on the power with the controller counted, which the OTAs at their stated currents then met.
- doc/datasheet.md: the IP's datasheet, with its plots in doc/ (response, cutoff_code, tuning_code, sweep and deadzone PNGs, written by scripts/datasheet_plots.py from CI run 18's folders and the model sweeps).
- doc/hustune_pd.png and doc/hustune_comp.png: the drawn cells.
