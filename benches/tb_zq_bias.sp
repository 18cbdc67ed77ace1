zq bias pin voltage, replica feeds, the reference pin check and the calibration power-down
xdut iref zq_en zq src_nrz_dn src_hsd_dn src_lsd_snk snk_nrz_up snk_hsd_up snk_lsd_src zq_sense zq_low zq_high
+ vdd 0 zq_bias
vdd vdd 0 {vdd}

* POWER-DOWN CONTROL
* High for the operating points and rising at 100 ns in the transient, from the powered-down state.
ven zq_en 0 dc {vdd} pwl(0 0 100n 0 100.1n {vdd})

* REFERENCE CURRENT
* A mirror output from vdd, so the source stops at vdd when zq_bias opens its input.
biref vdd iref i = 10u * tanh(v(vdd, iref) / 0.05)

* REFERENCE RESISTOR AND PAD
vpin zq zq_resistor 0
rzq zq_resistor 0 200
czq zq 0 200f

* REPLICA NODES AT THEIR TRIP VOLTAGES
vsrc_nrz_dn src_nrz_dn 0 {5 * vdd / 8}
vsrc_hsd_dn src_hsd_dn 0 {vdd / 8}
vsrc_lsd_snk src_lsd_snk 0 {5 * vdd / 24}
vsnk_nrz_up snk_nrz_up 0 {7 * vdd / 8}
vsnk_hsd_up snk_hsd_up 0 {3 * vdd / 8}
vsnk_lsd_src snk_lsd_src 0 {7 * vdd / 24}

* COMPARATOR INPUT LOADS
csense zq_sense 0 100f
clow zq_low 0 100f
chigh zq_high 0 100f
ccmp_p cmp_p 0 100f
ccmp_n cmp_n 0 100f

* REPLICAS
* Beside the bias on nodes of their own, so the off current covers the replicas' dividers as well. The
* replica nodes rest on their rails through the legs.
xreplica 0 0 0 0 0 0 0 zq_en rep_nrz_up rep_nrz_dn rep_hsd_up rep_hsd_dn rep_lsd_src rep_lsd_snk
+ zq_sense zq_low zq_high cmp_p cmp_n vdd vm vr1 vr2 0 zq_replica
vvm vm 0 {vdd / 2}
vvr1 vr1 0 {vdd / 3}
vvr2 vr2 0 {vdd / 6}
.csparam vsupply={vdd}

.control
let vs = vsupply
let pin_check_errors = 0
let open_low_margin_mv = 0
let short_high_margin_mv = 0
let wrong_low_margin_mv = 0

* The comparator must see each flag with more than 3 sigma of its offset to spare.
let margin = 0.005

* NOMINAL RESISTOR
op
let pin_current = i(vpin)
let zq_error_pct = 100 * (v(zq) / (vs / 8) - 1)
let share = vector(6)
let share[0] = i(vsrc_nrz_dn) / pin_current
let share[1] = i(vsrc_hsd_dn) / pin_current
let share[2] = 3 * i(vsrc_lsd_snk) / pin_current
let share[3] = -i(vsnk_nrz_up) / pin_current
let share[4] = -i(vsnk_hsd_up) / pin_current
let share[5] = -3 * i(vsnk_lsd_src) / pin_current
let errors = 100 * (share - 1)
let mirror_error_pct = maximum(abs(errors))
let pin_current_ma = 1000 * pin_current
let nominal_low_margin_mv = 1000 * (v(zq_sense) - v(zq_low))
let nominal_high_margin_mv = 1000 * (v(zq_high) - v(zq_sense))
if nominal_low_margin_mv < 1000 * margin
  let pin_check_errors = pin_check_errors + 1
end
if nominal_high_margin_mv < 1000 * margin
  let pin_check_errors = pin_check_errors + 1
end
print pin_current_ma zq_error_pct mirror_error_pct nominal_low_margin_mv nominal_high_margin_mv
let nrz_dn_mirror_pct = errors[0]
let hsd_dn_mirror_pct = errors[1]
let lsd_snk_mirror_pct = errors[2]
let nrz_up_mirror_pct = errors[3]
let hsd_up_mirror_pct = errors[4]
let lsd_src_mirror_pct = errors[5]
print nrz_dn_mirror_pct hsd_dn_mirror_pct lsd_snk_mirror_pct nrz_up_mirror_pct hsd_up_mirror_pct lsd_src_mirror_pct

* Quarter taps against their rails, in percent of the span. The middle switch of each divider moves them.
let taps = vector(6)
let taps[0] = (v(xreplica.tap_a1) - v(vm)) / (vs - v(vm)) - 0.75
let taps[1] = (v(xreplica.tap_a3) - v(vm)) / (vs - v(vm)) - 0.25
let taps[2] = v(xreplica.tap_b1) / v(vm) - 0.75
let taps[3] = v(xreplica.tap_b3) / v(vm) - 0.25
let taps[4] = (v(xreplica.tap_c1) - v(vr2)) / (v(vr1) - v(vr2)) - 0.75
let taps[5] = (v(xreplica.tap_c3) - v(vr2)) / (v(vr1) - v(vr2)) - 0.25
let tap_error_pct = 100 * maximum(abs(taps))
let iddq_on_ma = -1000 * i(vdd)
print tap_error_pct iddq_on_ma

* OPEN PIN
alter rzq = 1e9
op
let open_low_margin_mv = 1000 * (v(zq_low) - v(zq_sense))
if open_low_margin_mv < 1000 * margin
  let pin_check_errors = pin_check_errors + 1
end

* SHORTED PIN
alter rzq = 1
op
let short_high_margin_mv = 1000 * (v(zq_sense) - v(zq_high))
if short_high_margin_mv < 1000 * margin
  let pin_check_errors = pin_check_errors + 1
end

* WRONG RESISTOR
alter rzq = 260
op
let wrong_low_margin_mv = 1000 * (v(zq_low) - v(zq_sense))
if wrong_low_margin_mv < 1000 * margin
  let pin_check_errors = pin_check_errors + 1
end
print open_low_margin_mv short_high_margin_mv wrong_low_margin_mv pin_check_errors

* POWERED DOWN
* Every supply, rail and node source counts, each by the size of its current.
alter rzq = 200
alter ven dc = 0
op
let drawn = abs(i(vdd)) + abs(i(vvm)) + abs(i(vvr1)) + abs(i(vvr2))
let fed = abs(i(vsrc_nrz_dn)) + abs(i(vsrc_hsd_dn)) + abs(i(vsrc_lsd_snk))
let sunk = abs(i(vsnk_nrz_up)) + abs(i(vsnk_hsd_up)) + abs(i(vsnk_lsd_src))
let iddq_off_na = 1e9 * (drawn + fed + sunk)
let pin_off_na = 1e9 * abs(i(vpin))

* Each bias line must sit within 50 mV of the rail that turns its devices off, and the pin within 1 mV of vss.
* ngspice has no sum, so each count is a mean times the number of lines.
let high_lines = vector(3)
let high_lines[0] = v(xdut.pg)
let high_lines[1] = v(xdut.pc)
let high_lines[2] = v(xdut.pbias)
let low_lines = vector(6)
let low_lines[0] = v(xdut.nc)
let low_lines[1] = v(xdut.ng)
let low_lines[2] = v(xdut.ref)
let low_lines[3] = v(zq_sense)
let low_lines[4] = v(zq_low)
let low_lines[5] = v(zq_high)
let off_level_errors = 3 * mean(high_lines lt vs - 0.05) + 6 * mean(low_lines gt 0.05) + (abs(v(zq)) gt 0.001)
print iddq_off_na pin_off_na off_level_errors

* WAKE-UP
* From the powered-down operating point. The pin voltage and every feed current must stay within 0.2% of
* their final values before the sequencer's first decision.
tran 1n 4u
let last = length(time) - 1
let final_value = v(zq)[last]
let outside = abs(v(zq) - final_value) gt 0.002 * final_value
foreach source vsrc_nrz_dn vsrc_hsd_dn vsrc_lsd_snk vsnk_nrz_up vsnk_hsd_up vsnk_lsd_src
  let current = i($source)
  let final_value = current[last]
  let outside = outside + (abs(current - final_value) gt 0.002 * abs(final_value))
end
let zq_settle_ns = 1e9 * (maximum(time * (outside gt 0)) - 100e-9)
print zq_settle_ns
.endc
.end
