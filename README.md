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

Every figure below comes from the schematic (no block is drawn yet) and from `signoff run signoff/hustune.toml` in the clean-clone run of .ci/run on 2026-12-22.
Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives).

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| cut-off after tuning (tuned_typical, cutoff) | 9.6 to 10.4 MHz | 9.97 | 9.86 | 10.15 |
| final code | | 13 | 10 | 17 |
| last code change after reset (settle) | at most 28 reference cycles | 8.3 | 14.3 | 4.3 |
| changes in cycles 28 to 36 (quiet) | 0 | 0 | 0 | 0 |
| locked (done, code held, lag within 1.2 ns, quiet re-tune) | 1 | 1 | 1 | 1 |
| lag between the squared output and the reference, last 8 cycles | within 1.2 ns | 0.50 ns | 0.81 ns | 0.19 ns |
| power during tuning (power) | at most 8 mW at tt | 7.41 mW | 5.65 mW | 9.39 mW |
| D, 40 mismatch samples at -20 C and 85 C (dead_zone_lead, dead_zone_lag) | 0.65 to 1.20 ns | | 0.85 to 0.99 ns | |
| differential phase margin, worst OTA and code (pm_dm_*) | at least 60 deg | 62.6 | 63.2 | 61.6 |
| common-mode phase margin, worst OTA and code (pm_cm_*) | at least 45 deg | 54.0 | 58.6 | 48.4 |
| HD3, 1 MHz, 400 mV peak-to-peak, worst code (hd3) | at most -50 dBc | -89.2 | -93.1 | -82.6 |
| output noise 1 kHz to 30 MHz, worst code (noise) | at most 300 uVrms | 232 | 204 | 268 |
| smallest switch overdrive (switch_overdrive) | at least 150 mV | 426 | 228 | 633 |
| smallest input-pair tail margin (tail_margin) | at least 50 mV | 215 | **45 (open)** | 399 |
| recovery from every OTA output at vdd (startup) | 1 | 1 | 1 | 1 |
| controller outputs unknown after reset (logic_reset) | 0 | 0 | | |

The retarget rows run the tune bench at tt with other clocks, where the loop must move the code to a new target:

| clock | target | cut-off | error (limit 4 %) | final code |
|---|---|---|---|---|
| 72 MHz | 9 MHz | 9.10 MHz | 1.1 % | 18 |
| 88 MHz | 11 MHz | 11.05 MHz | 0.4 % | 8 |

The stability bench also prints the -135 degree and -3 dB frequencies of the untuned filter. At code 16 they are 9.41 and 9.44 MHz at tt, 8.82 and 8.79 MHz at slow, and 10.19 and 10.36 MHz at fast, so the lead resistors hold the two within 0.3 % at tt and 1.7 % at fast.

Open items are listed in signoff/pending, which CI prints: the real-number model, the closed-loop logic bench and the controller's flow are not built, the comparators and the detector are not drawn, the four planted faults are not built, and the OTA tail margin misses by 5 mV at the slow corner.
The comparator's offset (about 8 mV sigma) is a known weakness that the corner runs do not show: the deadzone bench prints thresholds referred to the comparator inputs from -1.0 to 2.7 ns over its 40 samples, and the 10-seed mismatch run of the tune bench has not been run.

Blocks and ports
----------------

One hand-written SPICE subcircuit a file in cells/, and the controller in rtl/.

| block | subcircuit | ports |
|---|---|---|
| OTA | hustune_ota | inp inn outp outn vcm ibias vdd vss (parameter drive) |
| capacitor bank | hustune_bank | top vg b0 b1 b2 b3 b4 vdd vss |
| filter | hustune_filter | inp inn tonep tonen sel outp outn b0..b4 vcm ibias vdd vss |
| tone and reference mux | hustune_mux | tone ref sel tonep tonen refp refn vcm vdd vss |
| comparator | hustune_comp | inp inn pol out ibias vdd vss |
| phase detector | hustune_pd | a b up dn vdd vss |
| bias | hustune_bias | ibias n1 n2 n3 vdd vss |
| analog top | hustune_analog | inp inn outp outn vcm ibias tone ref sel pol b0..b4 up dn vdd vss |
| controller | hustune_ctrl | clk rst_n tune up dn code[4:0] tone reference sel pol done |

The IP's pins are vdd, vss, inp, inn, outp, outn, vcm (0.45 V from the chip reference), ibias (10 uA sunk by the chip reference), clk (80 MHz), rst_n, tune, done and code[4:0].
Every block's ibias port is a diode-connected PMOS that the bias block sinks 10 uA from.
The bias block has three outputs (filter and the two comparators), since the filter shares its current among its three OTAs and the detector and mux need none.
The controller's ref output is named reference in SystemVerilog, where ref is a keyword.

Using it
--------

The project needs `signoff`, the sign-off command installed on the design machines, besides the kit, ngspice 45 with OSDI, Verilator, Icarus Verilog, Python 3 with numpy and scipy, and make.
Only a run whose last line reads SIGNOFF PASS is signed off. Until the open items in signoff/pending are closed, `signoff run` ends with SIGNOFF OPEN.

The whole channel tuning itself at the typical corner, printing the final code (code_final), the cut-off (fc_mhz) and the settle time (settle_cycles) among the tune bench's figures:

    make tune

The project's tests (controller testbench and reset test in Icarus, the controller in ngspice through d_cosim, and the measurement scripts' tests):

    make test

CI runs `bash .ci/run`, which installs what it uses, builds the controller's cosimulation library from source, runs `make test`, and then `signoff run` on every configuration in signoff/.
On this 8-core machine the whole .ci/run took 2041 s (34 minutes) on a clean clone, with an empty HOME, on 2026-12-22.
The five tune runs (three corners and two retarget clocks) set that time: each takes 15 to 20 minutes of one core, because the whole channel holds about 550 PSP transistors and the record is 8 us long.

Verification
------------

| bench | deck | what it shows |
|---|---|---|
| tune | benches/tune.sp with scripts/tune_post.py | the whole channel from a supply ramp, the controller in d_cosim, 48 reference cycles of tuning, the cut-off from a multi-tone input after tuning, and a re-tune between frames with 1 MHz and 9 MHz tones of 400 mV peak-to-peak present |
| deadzone | benches/deadzone.sp | the two comparators driving the detector; the lead on each side at which a pulse first appears, found by bisection, taken between the detector inputs (D) and also referred to the comparator inputs |
| stability | benches/stability.sp | each OTA's differential and common-mode loop inside the filter at codes 0, 16 and 31, and the -135 degree and -3 dB frequencies |
| linearity | benches/linearity.sp | HD3 of a 1 MHz, 400 mV peak-to-peak tone through the input switches at codes 0, 16 and 31 |
| noise | benches/noise.sp | .noise from 1 kHz to 30 MHz at codes 0, 16 and 31 |
| headroom | benches/headroom.sp | the smallest switch overdrive and input-pair tail margin |
| startup | benches/startup.sp | the filter recovering from every OTA output at vdd with vcm and ibias arriving late |
| logic | make logic-reset | the controller's outputs after reset in Icarus |

The tune bench measures the cut-off with four equal tones at 0.1, 0.9, 1.0 and 1.1 times the reference frequency, whole periods in ten reference cycles.
The -3 dB crossing of the gain relative to the lowest tone is interpolated between the two tones around it as a Butterworth response, in which log(10^(-G/10) - 1) is a straight line in log f.
The locked figure is 1 only if done is high after 48 reference cycles, the code did not change in the last 8, the lag between the squared output and the reference stayed within 1.2 ns in the last 8, and the re-tune made no count and raised done again.
Power is the average vdd current during tuning times the supply. It does not include the controller, which runs in d_cosim.

Noise is an estimate from .noise on the filter alone, since ngspice has no periodic noise analysis and its devices are silent in transient.

signoff notes that the operating points of the stability, linearity, noise, headroom and startup benches converged only through ngspice's transient fallback, so a node there may be unsettled. The fallback has not been removed yet.
The stability bench repeats the filter's netlist from its cells with a probe at each OTA output, so it must be kept in step with hustune_filter by hand.

Documents
---------

- doc/design_review.rst: the review findings, their fixes and the runs that cover them.
- doc/failures.rst: design failures met, with cause and fix.
