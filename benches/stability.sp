hustune filter stability: loop gain of every OTA inside the filter, and the 135-degree and -3 dB points

* LEVELS ABOVE THE LISTED CELLS
.include $ROOT/cells/hustune_filter.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vcm vcm 0 0.45
rcm vcm vcmf 10
ibp ibp 0 10u
xfbias ibp ib1 ib2 ib3 vdd 0 hustune_filter_bias
ibf ibf 0 10u
vsel sel 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0

* PROBED COPY OF THE FILTER
* The loops are broken by Middlebrook's double injection, so the filter is repeated here from its
* cells with probes in every OTA: at its outputs for the differential loop, and for the common-mode
* loop between its feedback amplifier and the loads' gates (g) and at the sense gate (s). It must
* follow hustune_filter and hustune_ota.
vsp sp 0 dc 0.45
vsn sn 0 dc 0.45
rsp sp inp 100
rsn sn inn 100
xrip inp sip 0 rsil w=1u l=712.6u
xrin inn sin 0 rsil w=1u l=712.6u
xsspn sip vdd a1p 0 sg13_lv_nmos w=48u l=0.5u ng=4 as={48u*0.3u} ad={48u*0.3u} ps={2*(48u+0.3u)} pd={2*(48u+0.3u)}
xsspp sip 0 a1p vdd sg13_lv_pmos w=24u l=0.5u ng=2 as={24u*0.3u} ad={24u*0.3u} ps={2*(24u+0.3u)} pd={2*(24u+0.3u)}
xssnn sin vdd a1n 0 sg13_lv_nmos w=48u l=0.5u ng=4 as={48u*0.3u} ad={48u*0.3u} ps={2*(48u+0.3u)} pd={2*(48u+0.3u)}
xssnp sin 0 a1n vdd sg13_lv_pmos w=24u l=0.5u ng=2 as={24u*0.3u} ad={24u*0.3u} ps={2*(24u+0.3u)} pd={2*(24u+0.3u)}
xstpn tp 0 a1p 0 sg13_lv_nmos w=8u l=0.5u as={8u*0.3u} ad={8u*0.3u} ps={2*(8u+0.3u)} pd={2*(8u+0.3u)}
xstpp tp vdd a1p vdd sg13_lv_pmos w=4u l=0.5u as={4u*0.3u} ad={4u*0.3u} ps={2*(4u+0.3u)} pd={2*(4u+0.3u)}
xstnn tn 0 a1n 0 sg13_lv_nmos w=8u l=0.5u as={8u*0.3u} ad={8u*0.3u} ps={2*(8u+0.3u)} pd={2*(8u+0.3u)}
xstnp tn vdd a1n vdd sg13_lv_pmos w=4u l=0.5u as={4u*0.3u} ad={4u*0.3u} ps={2*(4u+0.3u)} pd={2*(4u+0.3u)}
xrtp vcmf tp 0 rsil w=0.5u l=1967u
xrtn vcmf tn 0 rsil w=0.5u l=1967u

xcore1 a1p a1n q1p q1n og1 qs1 nb1 ib1 vdd 0 hustune_ota_core drive=4
vg1 og1 qg1 dc 0 ac 0
ig1 0 og1 dc 0 ac 0
vs1 os1 qs1 dc 0 ac 0
is1 0 os1 dc 0 ac 0
xcmfb1 os1 qg1 vcm nb1 ib1 vdd 0 hustune_ota_cmfb
vi1p o1p q1p dc 0 ac 0
vi1n o1n q1n dc 0 ac 0
ii1p 0 o1p dc 0 ac 0
ii1n 0 o1n dc 0 ac 0
xrf1p o1n a1p 0 rsil w=1u l=712.6u
xrf1n o1p a1n 0 rsil w=1u l=712.6u
xbk1p o1n a1p b0 b1 b2 b3 b4 vdd 0 hustune_bank
xbk1n o1p a1n b0 b1 b2 b3 b4 vdd 0 hustune_bank

xri2p o1p a2p 0 rsil w=1u l=712.6u
xri2n o1n a2n 0 rsil w=1u l=712.6u
xrb2p o3n a2p 0 rsil w=1u l=712.6u
xrb2n o3p a2n 0 rsil w=1u l=712.6u
xcore2 a2p a2n q2p q2n og2 qs2 nb2 ib2 vdd 0 hustune_ota_core drive=3
vg2 og2 qg2 dc 0 ac 0
ig2 0 og2 dc 0 ac 0
vs2 os2 qs2 dc 0 ac 0
is2 0 os2 dc 0 ac 0
xcmfb2 os2 qg2 vcm nb2 ib2 vdd 0 hustune_ota_cmfb
vi2p o2p q2p dc 0 ac 0
vi2n o2n q2n dc 0 ac 0
ii2p 0 o2p dc 0 ac 0
ii2n 0 o2n dc 0 ac 0
xrq2p o2n a2p 0 rsil w=1u l=712.6u
xrq2n o2p a2n 0 rsil w=1u l=712.6u
xbk2p o2n a2p b0 b1 b2 b3 b4 vdd 0 hustune_bank
xbk2n o2p a2n b0 b1 b2 b3 b4 vdd 0 hustune_bank

xri3p o2p a3p 0 rsil w=1u l=712.6u
xri3n o2n a3n 0 rsil w=1u l=712.6u
xcore3 a3p a3n q3p q3n og3 qs3 nb3 ib3 vdd 0 hustune_ota_core drive=5
vg3 og3 qg3 dc 0 ac 0
ig3 0 og3 dc 0 ac 0
vs3 os3 qs3 dc 0 ac 0
is3 0 os3 dc 0 ac 0
xcmfb3 os3 qg3 vcm nb3 ib3 vdd 0 hustune_ota_cmfb
vi3p o3p q3p dc 0 ac 0
vi3n o3n q3n dc 0 ac 0
ii3p 0 o3p dc 0 ac 0
ii3n 0 o3n dc 0 ac 0
xbk3p o3n a3p b0 b1 b2 b3 b4 vdd 0 hustune_bank
xbk3n o3p a3n b0 b1 b2 b3 b4 vdd 0 hustune_bank

cw1 a1p 0 5f
cw2 a1n 0 5f
cw3 a2p 0 5f
cw4 a2n 0 5f
cw5 a3p 0 5f
cw6 a3n 0 5f
cw7 o1p 0 5f
cw8 o1n 0 5f
cw9 o2p 0 5f
cw10 o2n 0 5f

* next stages of the probed copy
cadcp o3p 0 0.5p   ; ADC
cadcn o3n 0 0.5p
icmp ibc 0 10u
rpol pol 0 10k
xcsq o3p o3n pol sqout ibc vdd 0 hustune_comp
cwsq sqout 0 5f

* FILTER CELL FOR THE RESPONSE
vfp fsp 0 dc 0.45 ac 0.5
vfn fsn 0 dc 0.45 ac 0.5 180
rfsp fsp finp 100
rfsn fsn finn 100
xrftp vcmf ftp 0 rsil w=0.5u l=1967u
xrftn vcmf ftn 0 rsil w=0.5u l=1967u
xfilt finp finn ftp ftn sel foutp foutn b0 b1 b2 b3 b4 vcm ibf vdd 0 hustune_filter
cfadcp foutp 0 0.5p
cfadcn foutn 0 0.5p
icmpf ibcf 0 10u
xcsqf foutp foutn pol fsqout ibcf vdd 0 hustune_comp
cwsqf fsqout 0 5f

.options method=gear reltol=1e-3 noopiter gminsteps=0
* reltol stays at the default 1e-3. At 1e-4 Newton could not settle the kit's rsil model in its
* zero-current resistors at the slow corner, and ngspice fell back to a transient operating point.
* Each ac analysis solves the operating point again, 30 times in a run. Newton's direct attempt
* failed every time on the comparator copies (without them it converged at once, at slow); gmin
* stepping then finished it, except for 10 of the 30 at slow, where it failed too and source
* stepping finished it. Going straight to source stepping gives the same figures (within 0.006
* degrees and 10 Hz) in two fifths of the time at tt and a ninth at slow (scratch runs of this deck).
* Nodesets at vcm, the filter's own DC level
.nodeset v(o1p)=0.45 v(o1n)=0.45 v(o2p)=0.45 v(o2n)=0.45 v(o3p)=0.45 v(o3n)=0.45 v(a1p)=0.45 v(a1n)=0.45 v(a2p)=0.45 v(a2n)=0.45 v(a3p)=0.45 v(a3n)=0.45
.nodeset v(xfilt.o1p)=0.45 v(xfilt.o1n)=0.45 v(xfilt.o2p)=0.45 v(xfilt.o2n)=0.45 v(foutp)=0.45 v(foutn)=0.45 v(xfilt.a1p)=0.45 v(xfilt.a1n)=0.45 v(xfilt.a2p)=0.45 v(xfilt.a2n)=0.45 v(xfilt.a3p)=0.45 v(xfilt.a3n)=0.45
.csparam vddc = {vdd}
.save v(o1p) v(o1n) v(q1p) v(q1n) v(o2p) v(o2n) v(q2p) v(q2n) v(o3p) v(o3n) v(q3p) v(q3n) i(vi1p) i(vi1n) i(vi2p) i(vi2n) i(vi3p) i(vi3n) v(foutp) v(foutn)
.save v(og1) v(qg1) v(os1) v(qs1) v(og2) v(qg2) v(os2) v(qs2) v(og3) v(qg3) v(os3) v(qs3) i(vg1) i(vg2) i(vg3) i(vs1) i(vs2) i(vs3)

.control
set num_threads=1
let worst = vector(9)*0 + 1000
let failures = 0
let slot = 0
let pm = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
let vb = vddc
foreach code 0 16 31

  * code bits
  let bit0 = {$code} % 2
  let bit1 = floor({$code}/2) % 2
  let bit2 = floor({$code}/4) % 2
  let bit3 = floor({$code}/8) % 2
  let bit4 = floor({$code}/16) % 2
  alter vb0 dc = $&bit0 * $&vb
  alter vb1 dc = $&bit1 * $&vb
  alter vb2 dc = $&bit2 * $&vb
  alter vb3 dc = $&bit3 * $&vb
  alter vb4 dc = $&bit4 * $&vb

  * filter response
  alter vfp acmag = 0.5
  alter vfn acmag = 0.5
  alter vfn acphase = 180
  ac dec 100 100k 100meg
  let h = v(foutp) - v(foutn)
  let hdb = db(h)
  let hph = 180/pi*cph(h)
  let href = hdb[0] - 3.0103
  let f3 = -1
  let f135 = -1
  meas ac f3 when hdb=href
  meas ac f135 when hph=-135
  if f3 < 0 | f135 < 0
    let failures = failures + 1
  end
  let f3mhz = f3/1e6
  let f135mhz = f135/1e6
  echo "f3db_mhz_c$code = $&f3mhz"
  echo "f135_mhz_c$code = $&f135mhz"
  alter vfp acmag = 0
  alter vfn acmag = 0

  * loop gains
  let slot = 0
  foreach ota 1 2 3

    * differential loop by double injection at the OTA output
    alter vi{$ota}p acmag = 1
    alter vi{$ota}n acmag = 1
    alter vi{$ota}n acphase = 180
    ac dec 40 1meg 20g
    let tv = -(v(q{$ota}p) - v(q{$ota}n)) / (v(o{$ota}p) - v(o{$ota}n))
    set vplot = $curplot
    alter vi{$ota}p acmag = 0
    alter vi{$ota}n acmag = 0
    alter ii{$ota}p acmag = 1
    alter ii{$ota}n acmag = 1
    alter ii{$ota}n acphase = 180
    ac dec 40 1meg 20g
    let iforward = -(i(vi{$ota}p) - i(vi{$ota}n)) / 2
    let ti = -iforward / (iforward + 1)
    let tvv = {$vplot}.tv
    let t = (tvv*ti - 1) / (tvv + ti + 2)
    alter ii{$ota}p acmag = 0
    alter ii{$ota}n acmag = 0
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    let fu = -1
    meas ac fu when tdb=0
    if fu < 0
      let failures = failures + 1
    else
      meas ac phu find tph at=fu
      let pm = 180 + phu
      if pm gt 180
        let pm = pm - 360
      end
      if pm < worst[slot]
        let worst[slot] = pm
      end
    end
    let slot = slot + 1

    * Common-mode loop at each break. The phase is unwrapped from 1 MHz, where it can start on
    * either side of 180 degrees, so the margin is taken back into -180 to 180.
    foreach at g s
      alter v{$at}{$ota} acmag = 1
      ac dec 40 1meg 20g
      let tv = -v(q{$at}{$ota}) / v(o{$at}{$ota})
      set vplot = $curplot
      alter v{$at}{$ota} acmag = 0
      alter i{$at}{$ota} acmag = 1
      ac dec 40 1meg 20g
      let iforward = -i(v{$at}{$ota})
      let ti = -iforward / (iforward + 1)
      let tvv = {$vplot}.tv
      let t = (tvv*ti - 1) / (tvv + ti + 2)
      alter i{$at}{$ota} acmag = 0
      let tdb = db(t)
      let tph = 180/pi*cph(t)
      let fu = -1
      meas ac fu when tdb=0
      if fu < 0
        let failures = failures + 1
      else
        meas ac phu find tph at=fu
        let pm = 180 + phu
        if pm gt 180
          let pm = pm - 360
        end
        if pm < worst[slot]
          let worst[slot] = pm
        end
      end
      let slot = slot + 1
    end
  end
end

if failures > 0
  let worst = worst*0 - 999
end
let pm1d = worst[0]
let pm1c = worst[1]
let pm1s = worst[2]
let pm2d = worst[3]
let pm2c = worst[4]
let pm2s = worst[5]
let pm3d = worst[6]
let pm3c = worst[7]
let pm3s = worst[8]
echo "pm_dm_ota1_deg = $&pm1d"
echo "pm_cm_ota1_deg = $&pm1c"
echo "pm_cm_sense_ota1_deg = $&pm1s"
echo "pm_dm_ota2_deg = $&pm2d"
echo "pm_cm_ota2_deg = $&pm2c"
echo "pm_cm_sense_ota2_deg = $&pm2s"
echo "pm_dm_ota3_deg = $&pm3d"
echo "pm_cm_ota3_deg = $&pm3c"
echo "pm_cm_sense_ota3_deg = $&pm3s"
.endc
.end
