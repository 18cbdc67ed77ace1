reference ladder taps and midpoint code
xdut c0 c1 c2 ref_mid ref_src ref_snk vdd 0 ladder
vdd vdd 0 {vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 {vdd}
.csparam vsupply={vdd}

.control
let vs = vsupply

* CODE 4, NOMINAL TAPS
op
let ref_mid_error_pct = 100 * (v(ref_mid) - vs / 2) / (vs / 2)
let ref_src_error_pct = 100 * (v(ref_src) - vs / 3) / (vs / 3)
let ref_snk_error_pct = 100 * (v(ref_snk) - vs / 6) / (vs / 6)
let ladder_current_ua = -1e6 * i(vdd)
print ref_mid_error_pct ref_src_error_pct ref_snk_error_pct ladder_current_ua

* END CODES
alter vc2 dc = 0
op
let code0_mid = v(ref_mid)
set code0_mid = "$&code0_mid"
alter vc0 dc = $&vs
alter vc1 dc = $&vs
alter vc2 dc = $&vs
op
let ref_mid_code0_v = $code0_mid
let ref_mid_code7_v = v(ref_mid)
let ref_mid_step_pct = 100 * (ref_mid_code7_v - ref_mid_code0_v) / (7 * vs)
print ref_mid_code0_v ref_mid_code7_v ref_mid_step_pct
.endc
.end
