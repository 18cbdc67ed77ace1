zq bias pin voltage, replica feeds and the reference pin check
xdut iref zq src_nrz_dn src_hsd_dn src_lsd_snk snk_nrz_up snk_hsd_up snk_lsd_src zq_sense zq_low zq_high
+ vdd 0 zq_bias
vdd vdd 0 {vdd}
iref vdd iref 10u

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

* PIN LOOP SETTLING
* The loop must settle before the first calibration step, 1 us after reset release in bench zq.
alter rzq = 200
tran 1n 2u 0 1n uic
let final_value = v(zq)[length(v(zq)) - 1]
let outside = abs(v(zq) - final_value) gt 0.002 * final_value
let zq_settle_ns = 1e9 * maximum(time * outside)
print zq_settle_ns
.endc
.end
