Tune bench: whole channel from a supply ramp, controller in d_cosim, cut-off after tuning, re-tune between frames

* LEVELS ABOVE THE LISTED CELLS
.include $ROOT/cells/hustune_filter.spice
.include $ROOT/cells/hustune_analog.spice

* SCHEDULE
* every time is counted in clk periods so that the retarget runs scale with fclk
.param fclk=80e6
.param tclk={1/fclk}
.param tref={8/fclk}
.param t_rst={40*tclk}
.param tune_cycles=36
.param t_tune_end={t_rst + tune_cycles*tref}
.param t_mt0={t_tune_end + 5*tref}
.param t_mt1={t_mt0 + 10*tref}
* Windows start 2.5 clk after reset, once tune has passed the synchroniser. tune rises
* 13.5 clk into a window, between clock edges, so that the tune and clk bridges never race.
.param t_window0={t_rst + 2.5*tclk}
.param t_retune={t_window0 + 2*tref*ceil((t_mt1 - t_window0)/(2*tref) + 0.5) + 13.5*tclk}
* retune=0 ends the run with the multitone window, for runs that read only the cut-off (the
* retarget rows and the model bench); the post script then prints no re-tune or lock figure
.param retune=1
.param t_end={t_mt1 + retune*(t_retune + 10*tref - t_mt1)}
.param fref={fclk/8}
.csparam fclk={fclk}
.csparam t_rst={t_rst}
.csparam t_tune_end={t_tune_end}
.csparam t_mt0={t_mt0}
.csparam t_mt1={t_mt1}
.csparam t_retune={t_retune}
.csparam t_end={t_end}
.csparam retune={retune}
.csparam vddnom={vdd}

* SUPPLY AND REFERENCES
* vcm and the 10 uA sink stand for the chip reference
Vdd vdd 0 pwl(0 0 200n {vdd})
Vcm vcmsrc 0 pwl(0 0 200n 0.45)
Rcm vcmsrc vcm 50
Iref ibias 0 pwl(0 0 200n 10u)

* SIGNAL
* four equal tones for the cut-off, whole periods in 10 reference cycles, then 1 and 9 MHz
* at 400 mV peak-to-peak each while the loop re-tunes
.param amt=0.025
.param a2t=0.1
.func multitone(t) {amt*(sin(6.2831853*0.1*fref*t) + sin(6.2831853*0.9*fref*t) + sin(6.2831853*fref*t)
+ + sin(6.2831853*1.1*fref*t))}
.func twotone(t) {a2t*(sin(6.2831853*1e6*t) + sin(6.2831853*9e6*t))}
Bsigp sigp 0 V = 0.45 + (time < t_mt1 ? multitone(time) : twotone(time))
Bsign sign 0 V = 0.45 - (time < t_mt1 ? multitone(time) : twotone(time))
* source impedance of the pixel column's buffer
Rsp sigp inp 100
Rsn sign inn 100

* CLOCK, RESET AND TUNE
Vclk clk_a 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
Vrst rst_a 0 pwl(0 0 {t_rst} 0 {t_rst+100p} {vdd})
Vtune tune_a 0 pwl(0 {vdd} {t_tune_end} {vdd} {t_tune_end+100p} 0 {t_retune} 0 {t_retune+100p} {vdd})

* CONTROLLER
Ain [clk_a rst_a tune_a up dn] [clk rst_n tune upd dnd] ctrl_in
Actrl [clk rst_n tune upd dnd] [c4 c3 c2 c1 c0 toned refd seld pold doned] ctrl_model
Aout [c4 c3 c2 c1 c0 toned refd seld pold doned] [c4_a c3_a c2_a c1_a c0_a tone_a ref_a sel_a pol_a done] ctrl_out
.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model ctrl_model d_cosim(simulation="$ROOT/build/ctrl/hustune_ctrl.so" delay=100p)
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
* output impedance of the controller's drivers
Rb0 c0_a b0 200
Rb1 c1_a b1 200
Rb2 c2_a b2 200
Rb3 c3_a b3 200
Rb4 c4_a b4 200
Rtone tone_a tone 200
Rref ref_a ref 200
Rsel sel_a sel 200
Rpol pol_a pol 200

* CHANNEL
Xdut inp inn outp outn vcm ibias tone ref sel pol b0 b1 b2 b3 b4 up dn vdd 0 hustune_analog
* column ADC input
Cadcp outp 0 0.5p
Cadcn outn 0 0.5p
* controller's input pins
Cup up 0 5f
Cdn dn 0 5f

* gear with a looser reltol and a 200 ps step limit runs the 8 us record in a third of the time
.options method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save b0 b1 b2 b3 b4 done pol xdut.a xdut.b inp inn outp outn vdd#branch
tran 50p $&t_end 0 200p

* POWER DURING TUNING
let power_mw = -1
meas tran ivdd avg vdd#branch from=$&t_rst to=$&t_tune_end > /dev/null
let power_mw = -ivdd*vddnom*1e3
echo "power_mw = $&power_mw"

* TONE AMPLITUDE AT THE FILTER OUTPUT
* peak differential in the last 8 reference cycles of tuning, for the deadzone bench's sine
let tone_from = t_tune_end - 8*8/fclk
let vout_diff = v(outp) - v(outn)
meas tran vout_max max vout_diff from=$&tone_from to=$&t_tune_end > /dev/null
meas tran vout_min min vout_diff from=$&tone_from to=$&t_tune_end > /dev/null
let tone_amplitude_mv = (vout_max - vout_min) / 2 * 1e3
echo "tone_amplitude_mv = $&tone_amplitude_mv"

* WAVEFORMS AND SCHEDULE FOR THE POST SCRIPT
let code0 = v(b0)
let code1 = v(b1)
let code2 = v(b2)
let code3 = v(b3)
let code4 = v(b4)
let a = v(xdut.a)
let b = v(xdut.b)
let vinp = v(inp)
let vinn = v(inn)
let voutp = v(outp)
let voutn = v(outn)
let polarity = v(pol)
wrdata tune.dat code0 code1 code2 code3 code4 done polarity a b vinp vinn voutp voutn
let tone0 = 0.1*fclk/8
let tone1 = 0.9*fclk/8
let tone2 = fclk/8
let tone3 = 1.1*fclk/8
echo "fclk $&fclk" > tune.par
echo "vdd $&vddnom" >> tune.par
echo "t_rst $&t_rst" >> tune.par
echo "t_tune_end $&t_tune_end" >> tune.par
echo "t_mt0 $&t_mt0" >> tune.par
echo "t_mt1 $&t_mt1" >> tune.par
echo "t_retune $&t_retune" >> tune.par
echo "t_end $&t_end" >> tune.par
echo "retune $&retune" >> tune.par
echo "tone0 $&tone0" >> tune.par
echo "tone1 $&tone1" >> tune.par
echo "tone2 $&tone2" >> tune.par
echo "tone3 $&tone3" >> tune.par
.endc
.end
