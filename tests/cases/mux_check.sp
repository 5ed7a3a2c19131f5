Input mux: tone current into the virtual grounds and reference levels

.param tclk=12.5n
.param tref={8*tclk}
.param tsel={4*tref}
.param rprobe=5k

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcm vcm 0 0.45
iref ibias 0 10u

* CONTROLLER OUTPUTS
* 200 ohm source impedance and 100 ps edges, as from the controller's output stage
vtone tone_s 0 pulse(0 {vdd} {tclk} 100p 100p {tref/2-100p} {tref})
vref ref_s 0 pulse(0 {vdd} {4*tclk} 100p 100p {tref/2-100p} {tref})
vsel sel_s 0 pwl(0 0 {tsel} 0 {tsel+100p} {vdd})
rtone tone_s tone 200
rref ref_s ref 200
rsel sel_s sel 200

xdut tone ref sel tonep tonen refp refn vcm vdd 0 hustune_mux

* LOADS
* the filter's input gates, held on, into ideal virtual grounds at 0.45 V
xtgpn tonep vdd vgp 0 sg13_lv_nmos w=8u l=0.5u as={8u*0.3u} ad={8u*0.3u} ps={2*(8u+0.3u)} pd={2*(8u+0.3u)}
xtgpp tonep 0 vgp vdd sg13_lv_pmos w=4u l=0.5u as={4u*0.3u} ad={4u*0.3u} ps={2*(4u+0.3u)} pd={2*(4u+0.3u)}
xtgnn tonen vdd vgn 0 sg13_lv_nmos w=8u l=0.5u as={8u*0.3u} ad={8u*0.3u} ps={2*(8u+0.3u)} pd={2*(8u+0.3u)}
xtgnp tonen 0 vgn vdd sg13_lv_pmos w=4u l=0.5u as={4u*0.3u} ad={4u*0.3u} ps={2*(4u+0.3u)} pd={2*(4u+0.3u)}
vvgp vgp 0 0.45
vvgn vgn 0 0.45
* the reference comparator
xcomp refp refn 0 compout ibias vdd 0 hustune_comp
cwtp tonep 0 15f   ; wire load (estimated)
cwtn tonen 0 15f   ; wire load (estimated)
cwrp refp 0 10f   ; wire load (estimated)
cwrn refn 0 10f   ; wire load (estimated)

.options method=gear reltol=1e-4

.control
set num_threads=1
save tone ref vvgp#branch vvgn#branch refp refn vdd
tran 20p 1000n

* Current into a virtual ground as the voltage it would take on the 5 kOhm input resistor
let veq = (vvgp#branch - vvgn#branch) * 5k
let icm = (vvgp#branch + vvgn#branch) / 2
let vref = v(refp) - v(refn)
let vrcm = (v(refp) + v(refn)) / 2

* Preset every figure, because a failed measure keeps the value it had.
let tone_hi = -1
let tone_lo = -1
let quiet = -1
let icm_avg = -1
let ref_hi = -1
let ref_lo = -1
let ref_cm = -1
let ref_rise = -1
let tone_delay = -1
let ref_delay = -1

* the fourth reference cycle after sel, tone high from 0 to 50 ns of it
let t0 = 12.5n + 4*100n + 3*100n
let t1 = t0 + 10n
let t2 = t0 + 45n
let t3 = t0 + 60n
let t4 = t0 + 95n
let t5 = t0 + 100n
meas tran tone_hi avg veq from=$&t1 to=$&t2
meas tran tone_lo avg veq from=$&t3 to=$&t4
meas tran icm_avg avg icm from=$&t0 to=$&t5
meas tran quiet avg veq from=200n to=380n
let t6 = t0 + 37.5n
let t7 = t6 + 10n
let t8 = t6 + 45n
let t9 = t6 + 60n
let t10 = t6 + 95n
let t11 = t6 + 100n
meas tran ref_hi avg vref from=$&t7 to=$&t8
meas tran ref_lo avg vref from=$&t9 to=$&t10
meas tran ref_cm avg vrcm from=$&t6 to=$&t11
let edge_lo = ref_lo + 0.1*(ref_hi - ref_lo)
let edge_hi = ref_lo + 0.9*(ref_hi - ref_lo)
let half = v(vdd)[1]/2
let td0 = t0 - 5n
let td6 = t6 - 5n
meas tran ref_rise trig vref val=$&edge_lo rise=1 td=$&td6 targ vref val=$&edge_hi rise=1 td=$&td6
meas tran tone_delay trig v(tone) val=$&half rise=1 td=$&td0 targ veq val=0 rise=1 td=$&td0
meas tran ref_delay trig v(ref) val=$&half rise=1 td=$&td6 targ vref val=0 rise=1 td=$&td6

let tone_mv = (tone_hi - tone_lo) / 2 * 1000
let tone_off_mv = (tone_hi + tone_lo) / 2 * 1000
let quiet_mv = quiet * 1000
let icm_ua = icm_avg * 1e6
let ref_mv = (ref_hi - ref_lo) / 2 * 1000
let ref_off_mv = (ref_hi + ref_lo) / 2 * 1000
let ref_cm_v = ref_cm
let ref_edge_ns = ref_rise * 1e9
let tone_delay_ns = tone_delay * 1e9
let ref_delay_ns = ref_delay * 1e9
let skew_ns = ref_delay_ns - tone_delay_ns
echo "mux_tone_mv = $&tone_mv"
echo "mux_tone_offset_mv = $&tone_off_mv"
echo "mux_tone_quiet_mv = $&quiet_mv"
echo "mux_tone_cm_ua = $&icm_ua"
echo "mux_ref_mv = $&ref_mv"
echo "mux_ref_offset_mv = $&ref_off_mv"
echo "mux_ref_cm_v = $&ref_cm_v"
echo "mux_ref_edge_ns = $&ref_edge_ns"
echo "mux_tone_delay_ns = $&tone_delay_ns"
echo "mux_ref_delay_ns = $&ref_delay_ns"
echo "mux_skew_ns = $&skew_ns"
.endc
.end
