Model figures of the comparator pair: delays of the squaring and the reference path, both polarities

* COMPARATORS AND DETECTOR
* amp is the filter's peak differential tone, which the model bench sets from its filter run
.param amp=0.38
.include $ROOT/benches/pair_drive.spice

.ic v(xdetector.qa)=0 v(xdetector.qb)=0 v(xdetector.saa)={vdd} v(xdetector.sab)={vdd}
.options method=gear reltol=1e-4
.csparam vddc={vdd}

.control
set num_threads=1
save v(sinep) v(sinen) v(ref) v(a) v(b)
let half = vddc / 2
let failed = 0
let delay = vector(4)

* DELAYS
* The sine rises through zero at 15 ns and falls at 65 ns, and the ref pin rises at 10 ns and
* falls at 60 ns. With pol low a and b rise on the rising crossings, with pol high on the
* falling ones. Each delay runs from the crossing at the comparator's input, or from the ref
* pin's edge, to the rising edge of a or b.
let polarity = 0
while polarity lt 2
  alter vpol dc = $&polarity * $&vddc
  tran 0.5n 90n 0 100p
  let from = 5e-9 + polarity * 45e-9
  let t_sine = -1
  let t_ref = -1
  let t_a = -1
  let t_b = -1
  if polarity = 0
    meas tran t_sine when v(sinep)=v(sinen) rise=1 from=$&from > /dev/null
    meas tran t_ref when v(ref)=half rise=1 from=$&from > /dev/null
  else
    meas tran t_sine when v(sinep)=v(sinen) fall=1 from=$&from > /dev/null
    meas tran t_ref when v(ref)=half fall=1 from=$&from > /dev/null
  end
  meas tran t_a when v(a)=half rise=1 from=$&from > /dev/null
  meas tran t_b when v(b)=half rise=1 from=$&from > /dev/null
  if t_sine lt 0 or t_ref lt 0 or t_a lt 0 or t_b lt 0
    let failed = 1
  end
  let delay[2 * polarity] = t_a - t_sine
  let delay[2 * polarity + 1] = t_b - t_ref
  destroy all
  let polarity = polarity + 1
end

if failed = 0
  let a_rise_ns = delay[0] * 1e9
  let b_rise_ns = delay[1] * 1e9
  let a_fall_ns = delay[2] * 1e9
  let b_fall_ns = delay[3] * 1e9
  echo "pair a_rise_ns $&a_rise_ns a_fall_ns $&a_fall_ns b_rise_ns $&b_rise_ns b_fall_ns $&b_fall_ns"
else
  echo "model_comp: a crossing or an edge was not found"
end
.endc
.end
