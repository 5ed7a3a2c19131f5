hustune filter headroom: switch overdrive and the margin of every OTA tail, sel high and low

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
* Tail margin is |Vds| - Vdsat of every OTA tail (input pair xmt and common-mode feedback xmct).
let od = 1e3
let tm = 1e3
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
    foreach tail xmt xmct
      let x = abs(@n.xfilt.xota{$ota}.{$tail}.nsg13_lv_pmos[vds]) - @n.xfilt.xota{$ota}.{$tail}.nsg13_lv_pmos[vdss]
      if x < tm
        let tm = x
      end
    end
  end
end
let odmv = od*1e3
let tmmv = tm*1e3
echo "sw_overdrive_mv = $&odmv"
echo "tail_margin_mv = $&tmmv"
.endc
.end
