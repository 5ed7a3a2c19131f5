Dead zone of the phase detector alone, driven through comparator output inverters

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* EDGES
* ramps into copies of the comparators' output inverters
vrampa ramp_a vss pulse({vdd} 0 2n 0.2n 0.2n 5n 20n)
vrampb ramp_b vss pulse({vdd} 0 2n 0.2n 0.2n 5n 20n)
xdriveran a ramp_a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdriverap a ramp_a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdriverbn b ramp_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdriverbp b ramp_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
ca a vss 3f ; wire estimate
cb b vss 3f ; wire estimate

* DETECTOR
ibias ibias vss 10u
xdetector a b up dn ibias vdd vss hustune_pd

* CAPTURE
.include $ROOT/benches/capture_load.spice
varm arm_source vss pwl(0 0 1n 0 1.1n {vdd})
rarm arm_source arm 200 ; controller output driver

* Both flip-flops start cleared, as the reset of the previous cycle leaves them. One edge pair
* a run keeps the starving bias line at rest, as the 100 ns between the loop's edges do.
.ic v(xdetector.qa)=0 v(xdetector.qb)=0 v(xdetector.saa)={vdd} v(xdetector.sab)={vdd}
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(a) v(b) v(up) v(dn) v(capture_up) v(capture_dn)
let supply = @vsupply[dc]
let half = supply / 2
let failed = 0
let d_result = vector(2)

* A lead lies outside the dead zone only when the controller's capture flop takes its pulse.
* Side 0 has a leading (expect up), side 1 has b leading (expect dn).
let side = 0
while side lt 2
  let lo = 0
  let hi = 2.5e-9
  let lead_lo = 0
  let lead_hi = 0
  let step = 0
  while step lt 10

    * ENDPOINTS FIRST, THEN BISECTION
    if step = 0
      let shift = lo
    else
      if step = 1
        let shift = hi
      else
        let shift = (lo + hi) / 2
      end
    end
    let late = 2e-9 + shift
    if side = 0
      alter @vrampb[pulse] = [ $&supply 0 $&late 0.2n 0.2n 5n 20n ]
      alter @vrampa[pulse] = [ $&supply 0 2n 0.2n 0.2n 5n 20n ]
    else
      alter @vrampa[pulse] = [ $&supply 0 $&late 0.2n 0.2n 5n 20n ]
      alter @vrampb[pulse] = [ $&supply 0 2n 0.2n 0.2n 5n 20n ]
    end
    tran 20p 7.5n

    let t_a = -1
    let t_b = -1
    let peak = -1
    meas tran t_a when v(a)=half rise=1 from=1.5n > /dev/null
    meas tran t_b when v(b)=half rise=1 from=1.5n > /dev/null
    if side = 0
      meas tran peak max v(capture_up) from=1.5n > /dev/null
    else
      meas tran peak max v(capture_dn) from=1.5n > /dev/null
    end
    if t_a lt 0 or t_b lt 0 or peak lt 0
      let failed = 1
    end
    if side = 0
      let lead = t_b - t_a
    else
      let lead = t_a - t_b
    end
    let pulse = peak gt half

    * no pulse at zero lead, one at 2.5 ns
    if step = 0 and pulse
      let failed = 1
    end
    if step = 1 and not pulse
      let failed = 1
    end
    if step = 0 or (step gt 1 and not pulse)
      let lo = shift
      let lead_lo = lead
    end
    if step = 1 or (step gt 1 and pulse)
      let hi = shift
      let lead_hi = lead
    end
    destroy all
    let step = step + 1
  end
  let d_result[side] = (lead_lo + lead_hi) / 2
  let side = side + 1
end

if failed = 0
  let d_lead_ns = d_result[0] * 1e9
  let d_lag_ns = d_result[1] * 1e9
  echo "d_ns = $&d_lead_ns"
  echo "d_ns = $&d_lag_ns"
  echo "d_lead_ns = $&d_lead_ns"
  echo "d_lag_ns = $&d_lag_ns"
else
  echo "pd deadzone search failed: an endpoint or a measure did not behave"
end
.endc
.end
