hustune filter headroom: switch overdrive and the margin of every OTA and comparator tail, sel high and low

* LEVELS ABOVE THE LISTED CELLS
.include $ROOT/cells/hustune_filter.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vcm vcm 0 0.45
ibf ibf 0 10u
vsel sel 0 0
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}
vb4 b4 0 {vdd}

* SOURCE
vfp fsp 0 0.45
vfn fsn 0 0.45
rfsp fsp finp 100
rfsn fsn finn 100
xrftp vcm ftp 0 rsil w=0.5u l=1967u
xrftn vcm ftn 0 rsil w=0.5u l=1967u
xfilt finp finn ftp ftn sel foutp foutn b0 b1 b2 b3 b4 vcm ibf vdd 0 hustune_filter

* NEXT STAGES
cadcp foutp 0 0.5p   ; ADC
cadcn foutn 0 0.5p
icmp ibc 0 10u
rpol pol 0 10k
xcsq foutp foutn pol sqout ibc vdd 0 hustune_comp
cwsq sqout 0 5f

* COMPARATOR TAIL REPLICAS
* The comparator is simulated extracted, where its devices are renumbered, so each tail's
* saturation voltage is read from a copy at the tail's own gate and drain voltages.
vrs1 rs1 0 0
xrt1 rs1 ibc vdd vdd sg13_lv_pmos w=384u l=0.5u ng=48 as=115.2p ad=115.2p ps=768.6u pd=768.6u
vrnb rnb 0 0
vrs2 rs2 0 0
xrt2 rs2 rnb 0 0 sg13_lv_nmos w=32u l=0.5u ng=8 as=9.6p ad=9.6p ps=64.6u pd=64.6u

.options method=gear reltol=1e-3
* reltol stays at the default 1e-3. At 1e-4 Newton could not settle the kit's rsil model in its
* zero-current resistors at the slow corner, and ngspice fell back to a transient operating point.
* Nodesets at vcm, the filter's own DC level
.nodeset v(xfilt.o1p)=0.45 v(xfilt.o1n)=0.45 v(xfilt.o2p)=0.45 v(xfilt.o2n)=0.45 v(foutp)=0.45 v(foutn)=0.45 v(xfilt.a1p)=0.45 v(xfilt.a1n)=0.45 v(xfilt.a2p)=0.45 v(xfilt.a2n)=0.45 v(xfilt.a3p)=0.45 v(xfilt.a3n)=0.45
.csparam vddc = {vdd}

.control
set num_threads=1
* Switch overdrive is Vgs - Vth of the NMOS half of every closed transmission gate, with Vth from
* the device at its own source and body voltages. Code 31 closes every bank switch.
* Tail margin is |Vds| - Vdsat of every OTA tail (input pair xmt and common-mode feedback xmct)
* and of the squaring comparator's two tails.
let od = 1e3
let tm = 1e3
let cm = 1e3
let vb = vddc
foreach state 0 1
  alter vsel dc = $state * $&vb
  op
  if $state = 0
    set closed = ( xsspn xssnn )
  else
    set closed = ( xstpn xstnn )
  end
  foreach dev $closed
    let x = @n.xfilt.{$dev}.nsg13_lv_nmos[vgs] - @n.xfilt.{$dev}.nsg13_lv_nmos[vth]
    if x < od
      let od = x
    end
  end
  foreach bank 1p 1n 2p 2n 3p 3n
    foreach bit 0 1 2 3 4
      let x = @n.xfilt.xbk{$bank}.xs{$bit}n.nsg13_lv_nmos[vgs] - @n.xfilt.xbk{$bank}.xs{$bit}n.nsg13_lv_nmos[vth]
      if x < od
        let od = x
      end
    end
  end
  foreach ota 1 2 3
    foreach tail xcore.xmt xcmfb.xmct
      let x = abs(@n.xfilt.xota{$ota}.{$tail}.nsg13_lv_pmos[vds]) - @n.xfilt.xota{$ota}.{$tail}.nsg13_lv_pmos[vdss]
      if x < tm
        let tm = x
      end
    end
  end

  let tail1 = v(xcsq.s1)
  let tail2 = v(xcsq.s2)
  let gate2 = v(xcsq.nb)
  alter vrs1 dc = $&tail1
  alter vrs2 dc = $&tail2
  alter vrnb dc = $&gate2
  op
  let x = abs(@n.xrt1.nsg13_lv_pmos[vds]) - @n.xrt1.nsg13_lv_pmos[vdss]
  if x < cm
    let cm = x
  end
  let x = abs(@n.xrt2.nsg13_lv_nmos[vds]) - @n.xrt2.nsg13_lv_nmos[vdss]
  if x < cm
    let cm = x
  end
end
if cm < tm
  let tm = cm
end
let odmv = od*1e3
let tmmv = tm*1e3
let cmmv = cm*1e3
echo "sw_overdrive_mv = $&odmv"
echo "tail_margin_mv = $&tmmv"
echo "comp_tail_margin_mv = $&cmmv"
.endc
.end
