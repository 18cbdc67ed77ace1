comparator offset, swap and decisions at both ends of the common-mode range
xdut inp inn swap clk out ready vdd 0 comparator
vdd vdd 0 {vdd}

* INPUTS
* The replica node and the divider tap both sit behind about 200 ohm, which the kickback must see.
vinp inp_source 0 0.45
vinn inn_source 0 0.45
rinp inp_source inp 200
rinn inn_source inn 200
vswap swap 0 0

* STROBE THROUGH THE LOGIC OUTPUT BUFFER
vclk clk_source 0 pulse(0 {vdd} 1n 50p 50p 30n 60n)
rclk clk_source clk 100

* LOADS
cout out 0 10f
cready ready 0 10f
.csparam vsupply={vdd}

.control
let vs = vsupply
let decision_limit = 24e-9
let wrong_decisions = 0
let decision_ns = 0
let cases = 0
let cm = 0
let vsw = 0
let vp = 0
let vn = 0
let low = 0
let high = 0
let trial = 0
let last = 0
let above = 0
let index = 0
let sign = 0
let swap_state = 0
let end_index = 0
let expected = 0
let got = 0
let delay = 0
let ends = vector(2)
let ends[0] = 0.2
let ends[1] = vs - 0.14

* OFFSET SEARCH
* Each trial is a fresh transient, so nothing carries over from the last decision. The output is read after the
* strobe falls, which also checks that the output latch holds through the precharge.
let common = vector(5)
let common[0] = 0.45
let common[1] = 0.2
let common[2] = vs - 0.14
let common[3] = 0.45
let common[4] = vs / 2
let swapped = vector(5)
let swapped[0] = 0
let swapped[1] = 0
let swapped[2] = 0
let swapped[3] = 1
let swapped[4] = 0
let offsets = vector(5)
repeat 5
  let cm = common[index]
  let vsw = vs * swapped[index]
  alter vswap dc = $&vsw
  let low = -0.016
  let high = 0.016
  repeat 12
    let trial = (low + high) / 2
    let vp = cm + trial / 2
    let vn = cm - trial / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 50p 33n
    let last = length(v(out)) - 1
    let above = v(out)[last] gt vs / 2
    if above <> swapped[index]
      let high = trial
    else
      let low = trial
    end
    destroy
  end
  let offsets[index] = 1000 * (low + high) / 2
  let index = index + 1
end
let offset_mv = offsets[0]
let offset_low_mv = offsets[1]
let offset_high_mv = offsets[2]
let offset_swapped_mv = offsets[3]
let offset_middle_mv = offsets[4]
let swap_residual_mv = (offsets[0] + offsets[3]) / 2
print offset_mv offset_low_mv offset_high_mv offset_middle_mv offset_swapped_mv swap_residual_mv

* DECISIONS AT THE ENDS OF THE RANGE
* 5 mV either way, both swap states. With swap 1 a positive input must give out 0.
let end_index = 0
repeat 2
  let cm = ends[end_index]
  let swap_state = 0
  repeat 2
    let vsw = vs * swap_state
    alter vswap dc = $&vsw
    let sign = -1
    repeat 2
      let vp = cm + sign * 0.0025
      let vn = cm - sign * 0.0025
      alter vinp dc = $&vp
      alter vinn dc = $&vn
      tran 50p 33n
      let last = length(v(out)) - 1
      let expected = (sign gt 0) * (1 - swap_state) + (sign lt 0) * swap_state
      let got = v(out)[last] gt vs / 2
      let decided = (v(ready) gt vs / 2) * (time gt 1e-9)
      let delay = minimum(time * decided + (1 - decided)) - 1.075e-9
      if got <> expected
        let wrong_decisions = wrong_decisions + 1
      end
      if delay > decision_limit
        let wrong_decisions = wrong_decisions + 1
      end
      if delay * 1e9 > decision_ns
        let decision_ns = delay * 1e9
      end
      let cases = cases + 1
      destroy
      let sign = sign + 2
    end
    let swap_state = swap_state + 1
  end
  let end_index = end_index + 1
end
print cases wrong_decisions decision_ns

* STANDBY
* One decision, then the strobe stays low, as it does with the calibration powered down. Both tails are off
* and the latches hold, so only leakage is left once the floating tail nodes have settled. Gear integration
* is used because the trapezoidal rule leaves the supply current ringing by tens of microamps.
alter @vclk[pulse] = [ 0 $&vs 1n 50p 50p 30n 1m ]
option method=gear
tran 1n 5u
let standby_na = -1e9 * i(vdd)[length(time) - 1]
print standby_na
.endc
.end
