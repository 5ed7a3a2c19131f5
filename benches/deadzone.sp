Dead zone of the phase detector driven by the two comparators

* COMPARATORS AND DETECTOR
* The filter's amplitude follows the tone driver's swing, so it scales with vdd: 380 mV peak
* differential at 1.2 V (tune bench, tt).
.param amp={0.38*vdd/1.2}
.include $ROOT/benches/pair_drive.spice

* Both flip-flops start cleared, as the reset of the previous cycle leaves them.
.ic v(xdetector.qa)=0 v(xdetector.qb)=0 v(xdetector.saa)={vdd} v(xdetector.sab)={vdd}

.options method=gear reltol=1e-4
* A 100 ps step limit keeps the comparator's output buffer off 'timestep too small', which
* stopped one of the 80 mismatch samples at the slow corner without it.
.csparam vddc={vdd}

.control
set num_threads=1
save v(sinep) v(sinen) v(refp) v(refn) v(a) v(b) v(up) v(dn)
let half = @vsupply[dc] / 2
let failed = 0

* MUX DELAY
* One run finds when the divider crosses after the ref pin rises, so that the searches
* below place the reference crossing itself.
let ref_delay = -1
tran 0.5n 30n 0 100p
meas tran ref_delay when v(refp)=v(refn) rise=1 from=5n > /dev/null
let ref_delay = ref_delay - 10.05e-9
if ref_delay lt 0
  let failed = 1
end
destroy all

* D is the detector's own dead zone, so it is taken between the comparator outputs a and b
* at the threshold. The thresholds referred to the comparator inputs add the pair's delay
* difference and offset, which the cut-off budget carries as lines of their own; they are
* printed too.
* The reference rising edge is centred at 15 ns + shift, where the sine rises.
* A positive shift means the sine leads (expect up), a negative one that it lags (expect dn).
let d_result = vector(2)
let d_input = vector(2)
let side = 0
while side lt 2
  * The shift at which a pulse first appears lay from 1.40 to 2.49 ns on the leading side and
  * from -0.69 to 0.37 ns on the lagging side over the 80 mismatch samples at slow, since the
  * squaring comparator is the slower one and offset moves it. Each 4 ns span keeps 1 ns or
  * more beyond those, and its ends are checked below.
  if side = 0
    let lo = -0.5e-9
    let hi = 3.5e-9
  else
    let lo = 1.5e-9
    let hi = -2.5e-9
  end
  let lead_lo = 0
  let lead_hi = 0
  let input_lo = 0
  let input_hi = 0
  let step = 0
  while step lt 9

    * ENDPOINTS FIRST, THEN BISECTION
    * Seven halvings of the 4 ns span leave 31 ps, against a band of 550 ps.
    if step = 0
      let shift = lo
    else
      if step = 1
        let shift = hi
      else
        let shift = (lo + hi) / 2
      end
    end
    let start = 15e-9 + shift - ref_delay - 0.05e-9
    alter @vref[pulse] = [ 0 $&vddc $&start 100p 100p 50n 200n ]
    tran 0.5n 30n 0 100p

    let t_sine = -1
    let t_ref = -1
    let t_a = -1
    let t_b = -1
    let peak = -1
    meas tran t_sine when v(sinep)=v(sinen) rise=1 from=5n > /dev/null
    meas tran t_ref when v(refp)=v(refn) rise=1 from=5n > /dev/null
    meas tran t_a when v(a)=half rise=1 from=5n > /dev/null
    meas tran t_b when v(b)=half rise=1 from=5n > /dev/null
    if side = 0
      meas tran peak max v(up) from=10n to=30n > /dev/null
    else
      meas tran peak max v(dn) from=10n to=30n > /dev/null
    end
    if t_sine lt 0 or t_ref lt 0 or t_a lt 0 or t_b lt 0 or peak lt 0
      let failed = 1
    end
    if side = 0
      let lead = t_b - t_a
      let input_lead = t_ref - t_sine
    else
      let lead = t_a - t_b
      let input_lead = t_sine - t_ref
    end
    let pulse = peak gt half

    * the short end must give no pulse and the long end one
    if step = 0 and pulse
      let failed = 1
    end
    if step = 1 and not pulse
      let failed = 1
    end
    if step = 0 or (step gt 1 and not pulse)
      let lo = shift
      let lead_lo = lead
      let input_lo = input_lead
    end
    if step = 1 or (step gt 1 and pulse)
      let hi = shift
      let lead_hi = lead
      let input_hi = input_lead
    end
    destroy all
    let step = step + 1
  end
  let d_result[side] = (lead_lo + lead_hi) / 2
  let d_input[side] = (input_lo + input_hi) / 2
  let side = side + 1
end

if failed = 0
  let d_lead_ns = d_result[0] * 1e9
  let d_lag_ns = d_result[1] * 1e9
  echo "d_lead_ns = $&d_lead_ns"
  echo "d_lag_ns = $&d_lag_ns"
  let d_lead_input_ns = d_input[0] * 1e9
  let d_lag_input_ns = d_input[1] * 1e9
  echo "d_lead_input_ns = $&d_lead_input_ns"
  echo "d_lag_input_ns = $&d_lag_input_ns"
else
  echo "deadzone search failed: an endpoint or a measure did not behave"
end
.endc
.end
