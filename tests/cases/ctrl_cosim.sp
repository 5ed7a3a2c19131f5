Tuning controller in d_cosim: divider, reference delay and reset code

.param vdd=1.2
.param tclk=12.5n

* SUPPLY AND STIMULUS
vdd vdd 0 {vdd}
vclk clk_a 0 pulse(0 {vdd} 2n 100p 100p {tclk/2-100p} {tclk})
vrst rst_a 0 pwl(0 0 30n 0 30.1n {vdd})
vtune tune_a 0 pwl(0 0 60n 0 60.1n {vdd})
vup up_a 0 0
vdn dn_a 0 0

* CONTROLLER
ain [clk_a rst_a tune_a up_a dn_a] [clk rst_n tune up dn] ctrl_in
actrl [clk rst_n tune up dn] [code4 code3 code2 code1 code0 tone ref sel pol done] ctrl_model
aout [code4 code3 code2 code1 code0 tone ref sel pol done]
+ [code4_a code3_a code2_a code1_a code0_a tone_a ref_a sel_a pol_a done_a] ctrl_out

.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model ctrl_model d_cosim(simulation="build/ctrl/hustune_ctrl.so" delay=100p)
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

.control
set num_threads=1
save tone_a ref_a sel_a done_a code4_a code3_a code2_a code1_a code0_a
tran 20p 800n

* Preset every figure, because a failed measure keeps the value it had.
let fails = 0
let period = -1
let high = -1
let lag = -1
let code_start = -1
let code_end = -1
let done_at = -1

meas tran period trig v(tone_a) val=0.6 rise=2 targ v(tone_a) val=0.6 rise=3
meas tran high trig v(tone_a) val=0.6 rise=2 targ v(tone_a) val=0.6 fall=2
meas tran lag trig v(tone_a) val=0.6 rise=2 targ v(ref_a) val=0.6 rise=2
meas tran done_at when v(done_a)=0.6 rise=1
let bits = (v(code4_a) gt 0.6)*16 + (v(code3_a) gt 0.6)*8 + (v(code2_a) gt 0.6)*4
let bits = bits + (v(code1_a) gt 0.6)*2 + (v(code0_a) gt 0.6)
meas tran code_start find bits at=50n
meas tran code_end find bits at=790n

echo "tone period $&period, high $&high, ref lag $&lag"
echo "code after reset $&code_start, at the end $&code_end, done at $&done_at"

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
if code_start <> 16
  echo "fail: code does not reset to 16"
  let fails = fails + 1
end
if code_end <> 16
  echo "fail: code moved with a silent detector"
  let fails = fails + 1
end
if done_at < 500n
  echo "fail: done did not rise after two quiet windows"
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
