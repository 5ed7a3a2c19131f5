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

The figures below come from `signoff run signoff/hustune.toml` in the clean-clone runs of .ci/run on 2026-12-23 (CI run 1, commit 7ac4a12; in that run one of the 80 dead-zone samples, slow at 85 C, stopped on a time step too small, which the bench's 100 ps step limit has since mended on that sample).
The comparator and the rest of the channel are simulated from their schematics. The detector is simulated from its drawn layout, extracted with capacitance, in the tune, deadzone and lag benches.
Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives).

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| cut-off after tuning (tuned_typical, cutoff) | 9.6 to 10.4 MHz | 9.97 | 10.06 | 10.34 |
| final code | | 13 | 9 | 16 |
| last code change after reset (settle) | at most 28 reference cycles | 8.3 | 16.3 | no change |
| changes in cycles 28 to 36 (quiet) | 0 | 0 | 0 | 0 |
| locked (done, code held, lag within 1.2 ns, quiet re-tune) | 1 | 1 | 1 | 1 |
| lag between the squared output and the reference, last 8 cycles | within 1.2 ns | 0.59 ns | 0.32 ns | -0.46 ns |
| tone at the filter output, peak differential | | 381 mV | 341 mV | 443 mV |
| power during tuning (power) | at most 8 mW at tt | 7.86 mW | 5.82 mW | 10.09 mW |
| D, 40 mismatch samples at -20 C and 85 C, detector extracted (dead_zone_lead, dead_zone_lag) | 0.65 to 1.20 ns | | 1.00 to 1.14 ns (79 of 80 samples, CI run 1; one did not run) | |
| comparator offset, sigma of 40 samples (comp_offset) | at most 3 mV at tt | 2.62 mV | 2.64 mV | 3.11 mV |
| offset path, half the rise-fall lag difference, 8 samples (lag_offset) | at most 0.4 ns at tt | 0.26 ns | | |
| differential phase margin, worst OTA and code (pm_dm_*) | at least 60 deg | 62.2 | 63.6 | 61.4 |
| common-mode phase margin, worst OTA and code (pm_cm_*) | at least 45 deg | 53.6 | 58.3 | 47.6 |
| HD3, 1 MHz, 400 mV peak-to-peak, worst code (hd3) | at most -50 dBc | -88.8 | -92.8 | -82.1 |
| output noise 1 kHz to 30 MHz, worst code (noise) | at most 300 uVrms | 233 | 206 | 268 |
| smallest switch overdrive (switch_overdrive) | at least 150 mV | 426 | 228 | 633 |
| smallest OTA tail margin, every tail (tail_margin) | at least 50 mV | 201 | **37.5 (open)** | 381 |
| recovery from every OTA output at vdd (startup) | 1 | 1 | 1 | 1 |
| controller outputs unknown after reset (logic_reset) | 0 | 0 | | |

The comparator offset at slow and fast comes from `signoff sim signoff/hustune.toml offset --corner slow,fast`, since the row runs at tt.
The phase margins, HD3 and noise at tt and slow are from the same benches run with `signoff sim` while the loads and operating points were mended (the CI run prints only the worst of the three corners), and agree with the CI run's worst figures.
At the fast corner the loop makes no count: code 16 already lies within the dead zone there, and its cut-off is 3.4 % high.

The retarget rows run the tune bench at tt with other clocks, where the loop must move the code:

| clock | target | cut-off | error (limit 4 %) | final code |
|---|---|---|---|---|
| 72 MHz | 9 MHz | 9.10 MHz | 1.1 % | 18 |
| 88 MHz | 11 MHz | 11.04 MHz | 0.4 % | 8 |

The stability bench also prints the -135 degree and -3 dB frequencies of the untuned filter. At code 16 and fast they are 10.20 and 10.35 MHz (CI run 1).

### Drawn cells

| cell | configuration | size | DRC | LVS | own row |
|---|---|---|---|---|---|
| detector | signoff/hustune_pd.toml | 76.3 x 9.0 um, 94 MOS | 0 errors | match | D at slow, extracted: 1.04 to 1.07 ns at -20 C and 85 C (0.65 to 1.20) |
| comparator | signoff/hustune_comp.toml | 164.8 x 36.8 um, 74 MOS, 84 rsil segments | 0 errors | match | sine minus sharp-edge delay, extracted: 1.13 / 1.93 / 1.09 ns at tt / slow / fast against 0.5 ns (open) |

Both configurations ran whole in CI run 1. The detector's configuration ends SIGNOFF PASS with its two planted faults caught. Pictures of the cells are in doc/hustune_pd.png and doc/hustune_comp.png (`make pictures`).
The comparator is simulated from its schematic in signoff/hustune.toml, because its extracted netlist made a tune run take 37 CPU-minutes against 9. With it extracted, one tune run at tt (the nominal run of an interrupted `make mismatch-tt`) tuned to code 12, 10.18 MHz, locked, at 7.86 mW.

### Whole-loop mismatch

`make mismatch` has not completed on the present design. Two runs were started and stopped when the design changed under them. The completed samples of the first run are kept here because they show how mismatch acts on the loop. That run had the comparator of this landing with 15 kOhm loads, the doubled tone and the first-cut detector (seven chain stages), all as schematics, and used signoff's fixed seeds 1 to N:

| run | sample | code | cut-off | lag | locked |
|---|---|---|---|---|---|
| tt | nominal | 13 | 9.971 MHz | 0.59 ns | 1 |
| tt | 1 to 5 | 12 each | 10.155 to 10.191 MHz | -0.55 to -0.27 ns | 1 each |
| slow | nominal | 9 | 10.062 MHz | 0.32 ns | 1 |
| slow | 1 to 4 | 9 each | 10.042 to 10.078 MHz | 0.42 to 0.75 ns | 1 each |
| fast | nominal | 16 | 10.339 MHz | -0.46 ns | 1 |

Every sample at tt moved one code down from the nominal run. The nominal lag at code 13 (0.59 ns) sits just inside the dead zone at tt (0.61 ns on the schematic detector), so any offset that shifts one polarity's window past it makes the loop take one more step. The offset path at code 13 (lag bench, 8 samples) showed no mean shift of the lag against the nominal run (0.32 to 0.52 ns against 0.38 ns), so the kit's mismatch libraries add no shift of their own to this path.

### Crossings

`make crossings` (the block benches at slow and cold, fast and hot at 1.08 V, and the two crossings of transistors against passives, and the tune bench at the last two) has not been run yet.

Open items are listed in signoff/pending, which CI prints: the real-number model, the closed-loop logic bench and the controller's flow are not built, the controller's planted fault is not built, the OTA tail margin misses by 12.5 mV at the slow corner after three attempts, the comparator is slower on the sine than on a sharp edge, and the drawn comparator is not yet simulated in the channel.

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

CI runs `bash .ci/run`, which installs what it uses, builds the controller's cosimulation library from source, runs `make test`, draws the detector and the comparator and writes the comparator's simulated netlist (`make lumped`, into build/), and then `signoff run` on every configuration in signoff/.
CI run 1 on this 8-core machine took 2037 s (34 minutes) on a clean clone with an empty HOME on 2026-12-23, and its processes used 175 CPU-minutes (user time, from the `times` line that .ci/run prints). On 2 cores the same work would take about 90 to 110 minutes, inside the 120-minute limit but with little room.
The five tune runs (three corners and two retarget clocks) take about 9 CPU-minutes each and the 80 dead-zone runs about 1 CPU-minute each.

Runs kept outside CI:

    make -j2 mismatch JOBS=4     # the tune bench with seeds 1 to 10 at tt and 1 to 5 at slow and fast
    make crossings               # block benches at the crossings, and the tune bench at the two passive crossings
    make pictures                # the layout pictures in doc/

Verification
------------

| bench | deck | what it shows |
|---|---|---|
| tune | benches/tune.sp with scripts/tune_post.py | the whole channel from a supply ramp, the controller in d_cosim, 36 reference cycles of tuning, the cut-off from a multi-tone input after tuning, and a re-tune between frames with 1 MHz and 9 MHz tones of 400 mV peak-to-peak present |
| deadzone | benches/deadzone.sp | the reference through the mux's own drivers and divider and the filter's sine at the corner's amplitude, into the two comparators and the detector; the lead on each side at which a pulse first appears, found by bisection, taken between the detector inputs (D) and also referred to the comparator inputs |
| offset | benches/offset.sp | the squaring comparator's input-referred trip point from a DC sweep |
| lag | benches/lag.sp | the analog top at code 13 with the controller's tone and reference from sources, the lag of rising and of falling crossings between the squared output and the reference, and half their difference |
| stability | benches/stability.sp | each OTA's differential and common-mode loop inside the filter at codes 0, 16 and 31, and the -135 degree and -3 dB frequencies |
| linearity | benches/linearity.sp | HD3 of a 1 MHz, 400 mV peak-to-peak tone through the input switches at codes 0, 16 and 31 |
| noise | benches/noise.sp | .noise from 1 kHz to 30 MHz at codes 0, 16 and 31 |
| headroom | benches/headroom.sp | the smallest switch overdrive and the smallest margin of every OTA tail |
| startup | benches/startup.sp | the filter recovering from every OTA output at vdd with vcm and ibias arriving late |
| logic | make logic-reset | the controller's outputs after reset in Icarus |
| pd_deadzone | benches/pd_deadzone.sp | the detector alone (signoff/hustune_pd.toml), driven by transistor inverters, D on each side |
| comp_delay | benches/comp_delay.sp | the comparator alone (signoff/hustune_comp.toml), its delay on the filter's sine and on a sharp edge |

Every filter bench loads the outputs with the column ADC (0.5 pF a side) and an instance of the squaring comparator. The filter benches run at reltol 1e-3 and reach their operating point without ngspice's transient fallback.

The tune bench measures the cut-off with four equal tones at 0.1, 0.9, 1.0 and 1.1 times the reference frequency, whole periods in ten reference cycles.
The -3 dB crossing of the gain relative to the lowest tone is interpolated between the two tones around it as a Butterworth response, in which log(10^(-G/10) - 1) is a straight line in log f.
The locked figure is 1 only if done is high after 36 reference cycles, the code did not change in the last 8, the lag between the squared output and the reference stayed within 1.2 ns in the last 8, and the re-tune made no count and raised done again.
Power is the average vdd current during tuning times the supply. It does not include the controller, which runs in d_cosim.

After each rise of tune the controller probes the detector in the first window: the reference rises two clk early before the rising crossing and falls two clk late after the falling crossing, and only a dn and then an up, each alone, pass. Until the detector has passed, nothing counts, done stays low and the code holds, and every second window probes again.

Noise is an estimate from .noise on the filter alone, since ngspice has no periodic noise analysis and its devices are silent in transient.
The stability bench repeats the filter's netlist from its cells with a probe at each OTA output, so it must be kept in step with hustune_filter by hand.

Planted faults, each a patch that signoff applies to a copy:

| fault | configuration | slip | caught by |
|---|---|---|---|
| miller_half | signoff/hustune.toml | both Miller capacitors of the OTA at half area | the phase-margin rows |
| fault_circuit_model | signoff/hustune_pd.toml | one clock chain of the detector left at seven stages, in schematic and layout | the detector's D row |
| fault_layout | signoff/hustune_pd.toml | the slave input switch of both flip-flops drawn at twice its width, in the layout alone | LVS |

Documents
---------

- doc/design_review.rst: the review findings, their fixes and the runs that cover them.
- doc/failures.rst: design failures met, with cause and fix.
- doc/hustune_pd.png and doc/hustune_comp.png: the drawn cells.
