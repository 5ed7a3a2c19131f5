Model figures of the filter: lag of the tone at code 16, and the response at every code

* LEVELS ABOVE THE LISTED CELLS
.include $ROOT/cells/hustune_filter.spice

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vcmsource vcmsrc 0 0.45
rcm vcmsrc vcm 50
iref ibias 0 10u
xbias ibias nfilter ncompsq ncompref npd vdd 0 hustune_bias

* CONTROLLER PINS
* The tone rises at 10 ns and every 100 ns after, through the controller's 200 ohm driver. The
* code starts at 16, the reset code, and the control block below steps it for the AC runs.
.param fclk=80e6
.param tclk={1/fclk}
vtone tone_a 0 pulse(0 {vdd} 10n 100p 100p {4*tclk-100p} {8*tclk})
vsel sel_a 0 {vdd}
vb0 b0_a 0 0
vb1 b1_a 0 0
vb2 b2_a 0 0
vb3 b3_a 0 0
vb4 b4_a 0 {vdd}
rtone tone_a tone 200
rsel sel_a sel 200
rb0 b0_a b0 200
rb1 b1_a b1 200
rb2 b2_a b2 200
rb3 b3_a b3 200
rb4 b4_a b4 200

* SIGNAL INPUT
* pixel column buffer, quiet except in the signal-path AC run
vsigp sigp 0 dc 0.45 ac 0
vsign sign 0 dc 0.45 ac 0
rsp sigp inp 100
rsn sign inn 100

* TONE INJECTION FOR AC
* The tone drivers sit at a rail in AC, so a differential current is put into the tone nodes
* beside the mux, whose attenuators still load them as in the loop.
iinjp 0 tonep dc 0 ac 0
iinjn 0 tonen dc 0 ac 0

* FILTER, MUX AND LOADS
xmux tone 0 sel tonep tonen refp refn vcm vdd 0 hustune_mux
xfilter inp inn tonep tonen sel outp outn b0 b1 b2 b3 b4 vcm nfilter vdd 0 hustune_filter
xcompsq outp outn 0 a ncompsq vdd 0 hustune_comp
cwtp tonep 0 15f
cwtn tonen 0 15f
cwrp refp 0 10f
cwrn refn 0 10f
cwa a 0 5f
cadcp outp 0 0.5p
cadcn outn 0 0.5p

.options method=gear reltol=1e-3 noopiter gminsteps=0
* Each ac analysis solves the operating point again. Newton's direct attempt fails on this circuit
* and gmin stepping then finished it; going straight to source stepping gives the same cut-offs
* (within 10 Hz) in under half the time (scratch runs of this deck at tt).
.nodeset v(outp)=0.45 v(outn)=0.45 v(xfilter.o1p)=0.45 v(xfilter.o1n)=0.45 v(xfilter.o2p)=0.45 v(xfilter.o2n)=0.45
.csparam vddc={vdd}
.csparam fclk={fclk}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn tone
* vectors that outlive the analyses' plots
let half = vddc / 2
let failed = 0
let lag_rise = 0
let lag_fall = 0
let amplitude_mv = 0
let ftone = fclk / 8
let code = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
let fc_mhz = 0
let phase_deg = 0
let gain_db = 0

* LAG OF THE TONE AT CODE 16
* The first differential crossing after each tone edge, from the third period on, when the
* biquad's 32 ns decay has gone.
tran 50p 500n 0 200p
let vd = v(outp) - v(outn)
foreach period 2 3
  let t_tone = -1
  let t_out = -1
  let from = {$period} * 100e-9
  meas tran t_tone when v(tone)=half rise=1 from=$&from > /dev/null
  meas tran t_out when vd=0 rise=1 from=$&t_tone > /dev/null
  if t_tone lt 0 or t_out lt 0
    let failed = 1
  end
  let lag_rise = lag_rise + (t_out - t_tone) / 2
  let t_tone = -1
  let t_out = -1
  meas tran t_tone when v(tone)=half fall=1 from=$&from > /dev/null
  meas tran t_out when vd=0 fall=1 from=$&t_tone > /dev/null
  if t_tone lt 0 or t_out lt 0
    let failed = 1
  end
  let lag_fall = lag_fall + (t_out - t_tone) / 2
end
let vmax = -1
let vmin = 1
meas tran vmax max vd from=300n to=500n > /dev/null
meas tran vmin min vd from=300n to=500n > /dev/null
if vmax le vmin
  let failed = 1
end
let lag_rise_ns = lag_rise * 1e9
let lag_fall_ns = lag_fall * 1e9
let amplitude_mv = (vmax - vmin) / 2 * 1e3
if failed = 0
  echo "anchor lag_rise_ns $&lag_rise_ns lag_fall_ns $&lag_fall_ns amplitude_mv $&amplitude_mv"
else
  echo "model_filter: a tone edge or an output crossing was not found"
end
destroy all

* RESPONSE AT EVERY CODE
* the -3 dB point against the gain at 1.25 MHz from the signal input with sel low, as the tune
* bench measures it, and the phase at the tone frequency from the tone nodes with sel high
while code lt 32
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4) % 2
  let bit3 = floor(code / 8) % 2
  let bit4 = floor(code / 16) % 2
  alter vb0 dc = $&bit0 * $&vddc
  alter vb1 dc = $&bit1 * $&vddc
  alter vb2 dc = $&bit2 * $&vddc
  alter vb3 dc = $&bit3 * $&vddc
  alter vb4 dc = $&bit4 * $&vddc

  alter vsel dc = 0
  alter vsigp acmag = 0.5
  alter vsign acmag = 0.5
  alter vsign acphase = 180
  ac dec 100 1.25meg 40meg
  let response = v(outp) - v(outn)
  wrdata response_$&code response
  let hdb = db(response)
  let href = hdb[0] - 3.0103
  let f3 = -1
  meas ac f3 when hdb=href fall=1 > /dev/null
  let fc_mhz = f3 / 1e6
  alter vsigp acmag = 0
  alter vsign acmag = 0

  alter vsel dc = $&vddc
  alter iinjp acmag = 1u
  alter iinjn acmag = 1u
  alter iinjn acphase = 180
  ac lin 1 $&ftone $&ftone
  let tone_phase = 180 / pi * cph(v(outp) - v(outn))
  let phase_deg = tone_phase
  let tone_gain = db(v(outp) - v(outn))
  let gain_db = tone_gain
  alter iinjp acmag = 0
  alter iinjn acmag = 0

  if fc_mhz gt 0
    echo "code $&code fc_mhz $&fc_mhz phase_deg $&phase_deg gain_db $&gain_db"
  else
    echo "model_filter: no -3 dB point at code $&code"
  end
  let code = code + 1
end
.endc
.end
