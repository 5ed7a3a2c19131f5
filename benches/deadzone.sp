Dead zone of the phase detector driven by the two comparators

* COMPARATORS AND DETECTOR
* The filter's amplitude follows the tone driver's swing, so it scales with vdd: 380 mV peak
* differential at 1.2 V (tune bench, tt).
.param amp={0.38*vdd/1.2}
.include $ROOT/benches/pair_drive.spice

* Both flip-flops start cleared, as the reset of the previous cycle leaves them.
.ic v(xdetector.qa)=0 v(xdetector.qb)=0 v(xdetector.saa)={vdd} v(xdetector.sab)={vdd}

* The direct Newton attempt at the operating point fails on this circuit, so noopiter goes
* straight to gmin stepping, which reaches the same point in two thirds of the iterations.
.options method=gear reltol=1e-4 noopiter
.csparam vddc={vdd}
.csparam ampc={amp}

.control
set num_threads=1
save v(sinep) v(sinen) v(refp) v(refn) v(a) v(b) v(capture_up) v(capture_dn) v(xdetector.qa) v(xdetector.qb)
let half = @vsupply[dc] / 2

* The sine's rising crossing is moved from 15 ns to 8 ns, which takes about a third off each
* test; nominal D at tt moved by 5 ps against the crossing at 15 ns.
let sine_amp = ampc / 2
let sine_amp_n = -ampc / 2
alter @vsinep[sin] = [ 0.45 $&sine_amp 10meg 0 0 331.2 ]
alter @vsinen[sin] = [ 0.45 $&sine_amp_n 10meg 0 0 331.2 ]
let failed = 0

* D is the detector's own dead zone, so it is taken between the comparator outputs a and b
* at the threshold, where the controller's capture flop first takes the pulse. The thresholds referred to the comparator inputs add the pair's delay
* difference and offset, which the cut-off budget carries as lines of their own; they are
* printed too.
* Each test is one transient from the operating point, with one rising edge on a and one on b.
* A second test in the next sine cycle costs more than a test of its own, because the 100 ps
* step limit holds through the 100 ns between crossings. A test is placed by x, the lead that
* it should give: b after a on side 0 (expect up), a after b on side 1 (expect dn). A side is
* done when a test without a capture and a test with one lie at most 20 ps apart in x.

* SPAN
* D lies near 0.85 ns at every corner, and within about 0.2 ns of that over the 80 mismatch
* samples at slow. A capture at the short end or none at the long end fails the search, and
* so does a side that needs more than 12 tests.
let span_lo = 0
let span_hi = 2.5e-9
let bracket = 20e-12
let guess_x = 0.8e-9
let run_limit = 12

* GUIDE CURVE
* Peak of the leading side's flip-flop output (qa or qb) as a fraction of vdd, against x less
* the threshold at the capture, averaged over both sides at tt and at slow at both temperature
* ends, from scratch runs of the detector alone (schematic, nominal) made to draw it. It rises
* smoothly through the threshold, so one test tells roughly how far away the threshold lies.
* Beyond 40 ps the output has reached vdd, and its overshoot differs by corner, so the curve
* stops there.
* The curve only places the next test, and the bracket rests on the tests alone.
compose guide_x values (-300p) (-250p) (-200p) (-150p) (-120p) (-100p) (-80p) (-60p) (-40p) (-20p) 0 20p 40p
compose guide_q values 0.014 0.025 0.044 0.103 0.185 0.270 0.382 0.504 0.619 0.719 0.812 0.904 0.975

* SEARCH STATE
* Vectors made after a transient die with its plot, so every one is made here.
let start = 7.45e-9
let stop = 25e-9
let t_a_first = 0
let ref_to_b = 0
let x = 0
let target = 0
let lo = 0
let hi = 0
let lo_tested = 0
let hi_tested = 0
let lead_lo = 0
let lead_hi = 0
let input_lo = 0
let input_hi = 0
let level_lo = 0
let level_hi = 0
let level_shift = 0
let level = 0
let offset = 0
let best_offset = 0
let best_x = 0
let estimate = 0
let lower = 0
let upper = 0
let runs = 0
let done = 0
let k = 0
let t_sine = -1
let t_ref = -1
let t_a = -1
let t_b = -1
let peak = -1
let peak_q = -1
let q = 0
let lead = 0
let input_lead = 0
let pulse = 0
let jump = 0
let d_result = vector(2)
let d_input = vector(2)

let side = 0
while side lt 2
  let lo_tested = 0
  let hi_tested = 0
  let best_offset = 1
  let jump = 250e-12
  let runs = 0
  let done = 0

  * The lag side starts 50 ps below the lead side's D, on the steep part of the curve. It
  * takes the level at which the lead side's capture appeared as its threshold level, in place
  * of the curve's 0.812, since the two sides of a sample lie closer together than samples do.
  if side = 1
    let x = d_result[0] - 50e-12
    let level_shift = (level_lo + level_hi) / 2 - 0.812
  end
  while done = 0

    * PLACE THE REFERENCE EDGE
    * The first test is placed by a fixed start, about 0.05 ns short of D at tt. It gives the time
    * of a and the delay from the ref pin to b, which place every later test. A transient
    * ends 2.5 ns after the later edge, when the pulse and the reset are over.
    if side = 1 or runs gt 0
      if side = 0
        let target = t_a_first + x
      else
        let target = t_a_first - x
      end
      let start = target - ref_to_b
      let stop = target + 2.5e-9
      if target lt t_a_first
        let stop = t_a_first + 2.5e-9
      end
    end
    alter @vref[pulse] = [ 0 $&vddc $&start 100p 100p 50n 200n ]
    * A 100 ps step limit keeps the comparator's output buffer off 'timestep too small', which
    * stopped one of the 80 mismatch samples at the slow corner without it.
    tran 0.5n $&stop 0 100p

    * MEASURE
    let t_sine = -1
    let t_ref = -1
    let t_a = -1
    let t_b = -1
    let peak = -1
    let peak_q = -1
    meas tran t_sine when v(sinep)=v(sinen) rise=1 from=5n > /dev/null
    meas tran t_ref when v(refp)=v(refn) rise=1 from=5n > /dev/null
    meas tran t_a when v(a)=half rise=1 from=5n > /dev/null
    meas tran t_b when v(b)=half rise=1 from=5n > /dev/null
    if side = 0
      meas tran peak max v(capture_up) from=3n > /dev/null
      meas tran peak_q max v(xdetector.qa) from=3n > /dev/null
    else
      meas tran peak max v(capture_dn) from=3n > /dev/null
      meas tran peak_q max v(xdetector.qb) from=3n > /dev/null
    end
    destroy all
    if t_sine lt 0 or t_ref lt 0 or t_a lt 0 or t_b lt 0 or peak lt 0 or peak_q lt 0
      let failed = 1
      break
    end
    if side = 0 and runs = 0
      let t_a_first = t_a
      let ref_to_b = t_b - start
      let x = t_b - t_a
    end
    if side = 0
      let lead = t_b - t_a
      let input_lead = t_ref - t_sine
    else
      let lead = t_a - t_b
      let input_lead = t_sine - t_ref
    end
    let pulse = peak gt half
    let q = peak_q / @vsupply[dc]
    let runs = runs + 1

    * BRACKET
    if pulse
      let hi = x
      let hi_tested = 1
      let lead_hi = lead
      let input_hi = input_lead
      let level_hi = q
      if x le span_lo
        let failed = 1
      end
    else
      let lo = x
      let lo_tested = 1
      let lead_lo = lead
      let input_lo = input_lead
      let level_lo = q
      if x ge span_hi
        let failed = 1
      end
    end
    if failed or runs ge run_limit
      let failed = 1
      break
    end
    if lo_tested and hi_tested
      if hi - lo le bracket * 1.001
        let done = 1
        break
      end
    end

    * NEXT TEST
    * The guide curve turns the peak into an offset from the threshold. The test nearest the
    * threshold gives the estimate, and the next test lands half a bracket past it, on the far
    * side from the test just made, and at least a bracket from that test, so that the tests
    * close in from both sides. When the lead side's first test lies beyond either end of the
    * curve, the next is placed at guess_x, near D at every corner; later, a peak beyond the
    * curve says only that the
    * threshold lies farther than the curve reaches, so the search steps away from the tested
    * end by 250 ps, doubling each time. Once both ends are tested and lie within four brackets
    * of each other, or after six tests, plain halving.
    let level = q - level_shift
    if level gt guide_q[0] and level lt guide_q[length(guide_q) - 1]
      let k = 1
      while k lt length(guide_q)
        if level le guide_q[k]
          let offset = guide_x[k - 1] + (level - guide_q[k - 1]) * (guide_x[k] - guide_x[k - 1]) / (guide_q[k] - guide_q[k - 1])
          break
        end
        let k = k + 1
      end
      if abs(offset) lt abs(best_offset)
        let best_offset = offset
        let best_x = x
      end
    end
    let estimate = best_x - best_offset
    if lo_tested and hi_tested and (runs ge 6 or best_offset = 1 or hi - lo le 4 * bracket)
      let x = (lo + hi) / 2
    else
      if best_offset = 1
        if side = 0 and runs = 1
          let x = guess_x
        else
          if pulse
            let x = hi - jump
          else
            let x = lo + jump
          end
          let jump = 2 * jump
        end
      else
        if pulse
          let x = estimate - bracket / 2
          if x gt hi - bracket
            let x = hi - bracket
          end
        else
          let x = estimate + bracket / 2
          if x lt lo + bracket
            let x = lo + bracket
          end
        end
      end
    end
    let lower = span_lo
    if lo_tested and lo + bracket / 4 gt span_lo
      let lower = lo + bracket / 4
    end
    let upper = span_hi
    if hi_tested and hi - bracket / 4 lt span_hi
      let upper = hi - bracket / 4
    end
    if x lt lower
      let x = lower
    end
    if x gt upper
      let x = upper
    end
  end
  if failed
    break
  end
  let d_result[side] = (lead_lo + lead_hi) / 2
  let d_input[side] = (input_lo + input_hi) / 2
  echo "deadzone side $&side took $&runs tests"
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
