midpoint regulator load regulation, symbol ripple and step response
* REFERENCES
xbias iref ib_mid vdd vdd vdd 0 bias
iref vdd iref 10u
xladder c0 c1 c2 ref_mid ref_src ref_snk vdd 0 ladder
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 {vdd}

* REGULATOR
vdd vdd 0 {vdd}
vsense vdd vdd_reg 0
xdut ref_mid vm ib_mid vdd_reg 0 vreg_mid

* LOADS
* Positive values are currents that vm sources. The pulse and step sources start at zero, so they
* leave every operating point alone.
iload vm 0 dc 0
ipulse_up vm 0 pulse(0 1m 20n 20p 20p 80p 1n)
ipulse_down vm 0 pulse(0 -1m 20.5n 20p 20p 80p 1n)
istep vm 0 pwl(0 0 100n 0 101n 1m 1.6u 1m 1.601u 0)
iswap vm 0 pwl(0 0 1 0)
.csparam vsupply={vdd}

.control
let vs = vsupply

* DC LOAD REGULATION
* Each operating point replaces the last, so every figure is printed from its own plot.
alter iload dc = -2.5m
op
let vm_offset_mv_load_m2p5 = 1000 * (v(vm) - vs / 2)
print vm_offset_mv_load_m2p5
alter iload dc = 0
op
let vm_offset_mv_load_0 = 1000 * (v(vm) - vs / 2)
let vreg_mid_current_ua = 1e6 * i(vsense)
print vm_offset_mv_load_0 vreg_mid_current_ua
alter iload dc = 1.5m
op
let vm_offset_mv_load_1p5 = 1000 * (v(vm) - vs / 2)
print vm_offset_mv_load_1p5
alter iload dc = 2.5m
op
let vm_offset_mv_load_2p5 = 1000 * (v(vm) - vs / 2)
print vm_offset_mv_load_2p5

* SYMBOL-RATE RIPPLE AT THE LANE LOAD
alter iload dc = 1.5m
tran 5p 100n 0 10p
let window = (time ge 50n) * (time le 100n)
let vm_high = maximum(v(vm) * window - (1 - window))
let vm_low = minimum(v(vm) * window + (1 - window) * 2)
let vm_step_ripple_mvpp = 1000 * (vm_high - vm_low)
print vm_step_ripple_mvpp

* 1 MA LOAD STEP, 1 NS EDGES
* The overshoot is taken against the settled value at the end of each half. On the rising step the
* level before the step is included, which adds the small load regulation step to the figure.
alter @ipulse_up[pulse] = [ 0 0 1 1p 1p 1p 1 ]
alter @ipulse_down[pulse] = [ 0 0 1 1p 1p 1p 1 ]
alter iload dc = 1m
tran 200p 3.1u 0 500p
let before_rise = (time ge 90n) * (time le 100n)
let after_rise = (time ge 100n) * (time le 1.6u)
let end_rise = (time ge 1.55u) * (time le 1.6u)
let before_fall = (time ge 1.59u) * (time le 1.6u)
let after_fall = (time ge 1.6u) * (time le 3.1u)
let end_fall = (time ge 3.05u) * (time le 3.1u)
let start_rise = mean(v(vm) * before_rise) / mean(before_rise)
let final_rise = mean(v(vm) * end_rise) / mean(end_rise)
let start_fall = mean(v(vm) * before_fall) / mean(before_fall)
let final_fall = mean(v(vm) * end_fall) / mean(end_fall)
let low_rise = minimum(v(vm) * after_rise + (1 - after_rise) * 2)
let high_rise = maximum(v(vm) * after_rise - (1 - after_rise))
let high_fall = maximum(v(vm) * after_fall - (1 - after_fall))
let low_fall = minimum(v(vm) * after_fall + (1 - after_fall) * 2)
let overshoot_rise = high_rise - final_rise
let overshoot_fall = final_fall - low_fall
let droop_rise = start_rise - low_rise
let droop_fall = high_fall - start_fall
if overshoot_rise > overshoot_fall
  let vm_settle_overshoot_mv = 1000 * overshoot_rise
else
  let vm_settle_overshoot_mv = 1000 * overshoot_fall
end
if droop_rise > droop_fall
  let vm_step_droop_mv = 1000 * droop_rise
else
  let vm_step_droop_mv = 1000 * droop_fall
end
print vm_settle_overshoot_mv vm_step_droop_mv

* LOAD SWAP, 1 MA SOURCED TO 1 MA SUNK AND BACK, 2 NS EDGES
alter @istep[pwl] = [ 0 0 1 0 ]
alter @iswap[pwl] = [ 0 0 100n 0 102n -2m 600n -2m 602n 0 ]
alter iload dc = 1m
tran 100p 1.1u 0 200p
let swap_window = (time ge 50n) * (time le 1.1u)
let vm_error = abs(v(vm) - vs / 2) * swap_window
let vm_handoff_mv = 1000 * maximum(vm_error)
print vm_handoff_mv
.endc
.end
