Comparator delay on the filter's sine against a sharp edge

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vground vss 0 0
ibias ibias vss 10u
vpol pol_source vss 0
rpol pol_source pol 1k

* INPUT
* The sine is the filter's 10 MHz tone output, 380 mV peak differential at 1.2 V and scaled with
* the supply as in the dead-zone bench. The edge source is held at zero during the sine run and
* the sine at zero amplitude during the edge run.
.param amplitude = {0.38 * vdd / 1.2}
vsinep sine_p vss sin(0.45 {amplitude / 2} 10meg 0 0 0)
vsinen sine_n vss sin(0.45 {-amplitude / 2} 10meg 0 0 0)
vedgep inp_source sine_p pulse(0 0 100n 100p 100p 50n 200n)
vedgen inn_source sine_n pulse(0 0 100n 100p 100p 50n 200n)
rinp inp_source inp 100
rinn inn_source inn 100
cinp inp vss 0.5p
cinn inn vss 0.5p

* COMPARATOR AND ITS LOAD
xcomp inp inn pol out ibias vdd vss hustune_comp
xloadn outb out vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xloadp outb out vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
cout out vss 5f

.options method=gear reltol=1e-4
.csparam vddc={vdd}

.control
set num_threads=1
save v(inp) v(inn) v(out) i(vsupply)
let half = vddc / 2
let failed = 0
let delay = vector(4)
let supply = vector(3)

* Run 0 is the sine, whose third period is measured after two periods of settling.
* Run 1 is the edge, rising at 100 ns and falling at 150.1 ns.
let run = 0
while run lt 2
  if run = 0
    tran 10p 300n
    let start_rise = 195n
    let start_fall = 245n
  else
    alter @vsinep[sin] = [ 0.45 0 10meg 0 0 0 ]
    alter @vsinen[sin] = [ 0.45 0 10meg 0 0 0 ]
    alter @vedgep[pulse] = [ -0.1 0.1 100n 100p 100p 50n 200n ]
    alter @vedgen[pulse] = [ 0.1 -0.1 100n 100p 100p 50n 200n ]
    tran 10p 200n
    let start_rise = 90n
    let start_fall = 140n
  end
  let t_in_rise = -1
  let t_in_fall = -1
  let t_out_rise = -1
  let t_out_fall = -1
  meas tran t_in_rise when v(inp)=v(inn) rise=1 from=$&start_rise > /dev/null
  meas tran t_in_fall when v(inp)=v(inn) fall=1 from=$&start_fall > /dev/null
  if t_in_rise gt 0 and t_in_fall gt 0
    meas tran t_out_rise when v(out)=half cross=1 from=$&t_in_rise > /dev/null
    meas tran t_out_fall when v(out)=half cross=1 from=$&t_in_fall > /dev/null
  end
  if t_out_rise lt 0 or t_out_fall lt 0
    let failed = 1
  end
  let delay[2 * run] = (t_out_rise - t_in_rise) * 1e9
  let delay[2 * run + 1] = (t_out_fall - t_in_fall) * 1e9
  destroy all
  let run = run + 1
end

* SUPPLY CURRENT
* Inputs equal at 0.45 V, then 100 mV apart each way, each held for 20 ns from the operating point.
alter @vedgep[pulse] = [ 0 0 100n 100p 100p 50n 200n ]
alter @vedgen[pulse] = [ 0 0 100n 100p 100p 50n 200n ]
let state = 0
while state lt 3
  if state = 1
    alter @vsinep[sin] = [ 0.5 0 10meg 0 0 0 ]
    alter @vsinen[sin] = [ 0.4 0 10meg 0 0 0 ]
  end
  if state = 2
    alter @vsinep[sin] = [ 0.4 0 10meg 0 0 0 ]
    alter @vsinen[sin] = [ 0.5 0 10meg 0 0 0 ]
  end
  tran 10p 20n
  let current = 1
  meas tran current avg i(vsupply) from=10n to=20n > /dev/null
  if current ge 0
    let failed = 1
  end
  let supply[state] = -current * 1e6
  destroy all
  let state = state + 1
end

if failed = 0
  let sine_rise_ns = delay[0]
  let sine_fall_ns = delay[1]
  let edge_rise_ns = delay[2]
  let edge_fall_ns = delay[3]
  let skew_rise_ns = sine_rise_ns - edge_rise_ns
  let skew_fall_ns = sine_fall_ns - edge_fall_ns
  let skew_abs_ns = max(abs(skew_rise_ns), abs(skew_fall_ns))
  echo "sine_rise_ns = $&sine_rise_ns"
  echo "sine_fall_ns = $&sine_fall_ns"
  echo "edge_rise_ns = $&edge_rise_ns"
  echo "edge_fall_ns = $&edge_fall_ns"
  echo "skew_rise_ns = $&skew_rise_ns"
  echo "skew_fall_ns = $&skew_fall_ns"
  echo "skew_abs_ns = $&skew_abs_ns"
  let supply_equal_ua = supply[0]
  let supply_apart_pos_ua = supply[1]
  let supply_apart_neg_ua = supply[2]
  let supply_apart_ua = max(supply_apart_pos_ua, supply_apart_neg_ua)
  echo "supply_equal_ua = $&supply_equal_ua"
  echo "supply_apart_pos_ua = $&supply_apart_pos_ua"
  echo "supply_apart_neg_ua = $&supply_apart_neg_ua"
  echo "supply_apart_ua = $&supply_apart_ua"
else
  echo "comparator delay measure failed: an input or output crossing or the supply current was not found"
end
.endc
.end
