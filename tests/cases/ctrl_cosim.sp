Tuning controller in d_cosim: divider, reference delay, reset code and the detector probe

.param vdd=1.2
.param tclk=12.5n

* SUPPLY AND STIMULUS
* ven connects the detector stand-in, low in the first run and high in the second
vdd vdd 0 {vdd}
vclk clk_a 0 pulse(0 {vdd} 2n 100p 100p {tclk/2-100p} {tclk})
vrst rst_a 0 pwl(0 0 30n 0 30.1n {vdd})
vtune tune_a 0 pwl(0 0 60n 0 60.1n {vdd})
ven en_a 0 0

* CONTROLLER
ain [clk_a rst_a tune_a en_a] [clk rst_n tune en] ctrl_in
actrl [clk rst_n tune up dn] [code4 code3 code2 code1 code0 tone ref sel pol done] ctrl_model
aout [code4 code3 code2 code1 code0 tone ref sel pol done up dn]
+ [code4_a code3_a code2_a code1_a code0_a tone_a ref_a sel_a pol_a done_a up_a dn_a] ctrl_out

* DETECTOR STAND-IN
* The filter is the tone three clk later, so it meets the reference exactly. The detector
* sets up on a rising A and dn on a rising B after 0.8 ns, and clears both while A and B
* are high, as hustune_pd does.
afilter tone filtered filter_delay
axora [filtered pol] a polarity
axorb [ref pol] b polarity
achaina a a_late chain
achainb b b_late chain
aboth [a b] clear both
ahigh one pullup
alow zero pulldown
aupflop one a_late zero clear up_flop up_flop_n flop
adnflop one b_late zero clear dn_flop dn_flop_n flop
aupgate [up_flop en] up both
adngate [dn_flop en] dn both

.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model ctrl_model d_cosim(simulation="build/ctrl/hustune_ctrl.so" delay=100p)
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model filter_delay d_buffer(rise_delay=37.5n fall_delay=37.5n)
.model polarity d_xor(rise_delay=100p fall_delay=100p)
.model chain d_buffer(rise_delay=800p fall_delay=800p)
.model both d_and(rise_delay=10p fall_delay=10p)
.model pullup d_pullup
.model pulldown d_pulldown
.model flop d_dff(clk_delay=100p set_delay=100p reset_delay=10p rise_delay=10p fall_delay=10p)

.control
set num_threads=1
save tone_a ref_a done_a code4_a code3_a code2_a code1_a code0_a up_a dn_a
let fails = 0

* SILENT DETECTOR
* Preset every figure, because a failed measure keeps the value it had.
tran 20p 1000n
let period = -1
let high = -1
let lag = -1
let lag_probe = -1
let code_start = -1
let code_end = -1
let done_max = -1
let pulse_max = -1

* tone rise 4 is clk 8 of window 1, and rise 6 clk 8 of window 2, where the retried probe raises ref at clk 9
meas tran period trig v(tone_a) val=0.6 rise=2 targ v(tone_a) val=0.6 rise=3
meas tran high trig v(tone_a) val=0.6 rise=2 targ v(tone_a) val=0.6 fall=2
meas tran lag trig v(tone_a) val=0.6 rise=4 targ v(ref_a) val=0.6 rise=4
meas tran lag_probe trig v(tone_a) val=0.6 rise=6 targ v(ref_a) val=0.6 rise=6
meas tran done_max max v(done_a)
let pulses = v(up_a) + v(dn_a)
meas tran pulse_max max pulses
let bits = (v(code4_a) gt 0.6)*16 + (v(code3_a) gt 0.6)*8 + (v(code2_a) gt 0.6)*4
let bits = bits + (v(code1_a) gt 0.6)*2 + (v(code0_a) gt 0.6)
meas tran code_start find bits at=50n
meas tran code_end find bits at=990n

echo "silent: tone period $&period, high $&high, ref lag $&lag, in the retried probe $&lag_probe"
echo "silent: code after reset $&code_start, at the end $&code_end, highest done $&done_max"

if abs(period - 100n) > 0.1n
  echo "fail: tone is not clk/8"
  let fails = fails + 1
end
if abs(high - 50n) > 0.2n
  echo "fail: tone duty is not 50 %"
  let fails = fails + 1
end
if abs(lag - 37.5n) > 0.1n
  echo "fail: ref does not lag tone by three clk"
  let fails = fails + 1
end
if abs(lag_probe - 12.5n) > 0.1n
  echo "fail: the probe is not retried two windows later"
  let fails = fails + 1
end
if code_start <> 16
  echo "fail: code does not reset to 16"
  let fails = fails + 1
end
if code_end <> 16
  echo "fail: code moved with a silent detector"
  let fails = fails + 1
end
if pulse_max < 0 or pulse_max > 0.6
  echo "fail: the detector pulsed while disconnected"
  let fails = fails + 1
end
if done_max < 0 or done_max > 0.6
  echo "fail: done rose with a silent detector"
  let fails = fails + 1
end

* ANSWERING DETECTOR
alter ven dc=1.2
tran 20p 1000n
let code_end = -1
let done_at = -1
let dn_at = -1
let up_at = -1
let dn_again = -1
let up_again = -1

meas tran dn_at when v(dn_a)=0.6 rise=1
meas tran up_at when v(up_a)=0.6 rise=1
meas tran dn_again when v(dn_a)=0.6 rise=2
meas tran up_again when v(up_a)=0.6 rise=2
meas tran done_at when v(done_a)=0.6 rise=1
let bits = (v(code4_a) gt 0.6)*16 + (v(code3_a) gt 0.6)*8 + (v(code2_a) gt 0.6)*4
let bits = bits + (v(code1_a) gt 0.6)*2 + (v(code0_a) gt 0.6)
meas tran code_end find bits at=990n

echo "answering: dn at $&dn_at, up at $&up_at, done at $&done_at, code at the end $&code_end"

if dn_at < 0 or up_at < dn_at
  echo "fail: the probe did not draw dn and then up"
  let fails = fails + 1
end
if dn_again > 0 or up_again > 0
  echo "fail: the detector pulsed outside the probe with the filter tuned"
  let fails = fails + 1
end
if done_at < up_at
  echo "fail: done did not rise after the probe"
  let fails = fails + 1
end
if code_end <> 16
  echo "fail: code moved with the filter tuned"
  let fails = fails + 1
end

if fails > 0
  echo "ctrl_cosim: FAIL"
  quit 1
end
echo "ctrl_cosim: pass"
quit 0
.endc
.end
