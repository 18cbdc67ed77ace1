stack leg resistance and static levels
.include spice/stack_metal.sp
* RAILS
vdd vdd 0 {vdd}
vvm vm 0 {vdd/2}
vvr1 vr1 0 {vdd/3}
vvr2 vr2 0 {vdd/6}
vvss vss 0 0
vdds vdds 0 {vdd}
vvms vms 0 {vdd/2}
vvr1s vr1s 0 {vdd/3}
vvr2s vr2s 0 {vdd/6}

* STATE
* cfg 1 and 2 measure the legs, cfg 3 to 6 hold the symbols +3, +1, -1 and -3 with NRZ bit 1
* dir steps every pin by dv, up (1) or down (-1)
.param cfg = 1
.param dir = 0
.param dv = 1m  $ pin step for dV/dI
.param c_nrz_up = 8 c_nrz_dn = 8 c_hsd_up = 8 c_hsd_dn = 8 c_lsd_src = 8 c_lsd_snk = 8
.param on_nrz_up_p = {(cfg==1)+(cfg==3)+(cfg==4)+(cfg==5)+(cfg==6)}
.param on_nrz_dn_n = {(cfg==1)+(cfg==3)+(cfg==4)+(cfg==5)+(cfg==6)}
.param on_nrz_up_n = {0}
.param on_nrz_dn_p = {0}
.param on_hsd_up_p = {(cfg==1)+(cfg==3)}
.param on_hsd_dn_n = {(cfg==1)+(cfg==3)}
.param on_lsd_src_p = {(cfg==2)+(cfg==4)}
.param on_lsd_snk_n = {(cfg==2)+(cfg==4)}
.param on_lsd_src_n = {(cfg==5)}
.param on_lsd_snk_p = {(cfg==5)}
.param on_hsd_up_n = {(cfg==6)}
.param on_hsd_dn_p = {(cfg==6)}
.param on_s1 = {(cfg==3)+(cfg==6)}
.param on_s2 = {(cfg==4)+(cfg==5)}

* GATES
vg_nrz_up_p_g0 nrz_up_p_g0 0 {vdd*(1-on_nrz_up_p)}
vg_nrz_up_p_g1 nrz_up_p_g1 0 {vdd*(1-on_nrz_up_p*(floor(c_nrz_up/1)-2*floor(c_nrz_up/2)))}
vg_nrz_up_p_g2 nrz_up_p_g2 0 {vdd*(1-on_nrz_up_p*(floor(c_nrz_up/2)-2*floor(c_nrz_up/4)))}
vg_nrz_up_p_g3 nrz_up_p_g3 0 {vdd*(1-on_nrz_up_p*(floor(c_nrz_up/4)-2*floor(c_nrz_up/8)))}
vg_nrz_up_p_g4 nrz_up_p_g4 0 {vdd*(1-on_nrz_up_p*(floor(c_nrz_up/8)-2*floor(c_nrz_up/16)))}
vg_nrz_dn_p_g0 nrz_dn_p_g0 0 {vdd*on_nrz_dn_p}
vg_nrz_dn_p_g1 nrz_dn_p_g1 0 {vdd*on_nrz_dn_p*(floor(c_nrz_dn/1)-2*floor(c_nrz_dn/2))}
vg_nrz_dn_p_g2 nrz_dn_p_g2 0 {vdd*on_nrz_dn_p*(floor(c_nrz_dn/2)-2*floor(c_nrz_dn/4))}
vg_nrz_dn_p_g3 nrz_dn_p_g3 0 {vdd*on_nrz_dn_p*(floor(c_nrz_dn/4)-2*floor(c_nrz_dn/8))}
vg_nrz_dn_p_g4 nrz_dn_p_g4 0 {vdd*on_nrz_dn_p*(floor(c_nrz_dn/8)-2*floor(c_nrz_dn/16))}
vg_nrz_up_n_g0 nrz_up_n_g0 0 {vdd*(1-on_nrz_up_n)}
vg_nrz_up_n_g1 nrz_up_n_g1 0 {vdd*(1-on_nrz_up_n*(floor(c_nrz_up/1)-2*floor(c_nrz_up/2)))}
vg_nrz_up_n_g2 nrz_up_n_g2 0 {vdd*(1-on_nrz_up_n*(floor(c_nrz_up/2)-2*floor(c_nrz_up/4)))}
vg_nrz_up_n_g3 nrz_up_n_g3 0 {vdd*(1-on_nrz_up_n*(floor(c_nrz_up/4)-2*floor(c_nrz_up/8)))}
vg_nrz_up_n_g4 nrz_up_n_g4 0 {vdd*(1-on_nrz_up_n*(floor(c_nrz_up/8)-2*floor(c_nrz_up/16)))}
vg_nrz_dn_n_g0 nrz_dn_n_g0 0 {vdd*on_nrz_dn_n}
vg_nrz_dn_n_g1 nrz_dn_n_g1 0 {vdd*on_nrz_dn_n*(floor(c_nrz_dn/1)-2*floor(c_nrz_dn/2))}
vg_nrz_dn_n_g2 nrz_dn_n_g2 0 {vdd*on_nrz_dn_n*(floor(c_nrz_dn/2)-2*floor(c_nrz_dn/4))}
vg_nrz_dn_n_g3 nrz_dn_n_g3 0 {vdd*on_nrz_dn_n*(floor(c_nrz_dn/4)-2*floor(c_nrz_dn/8))}
vg_nrz_dn_n_g4 nrz_dn_n_g4 0 {vdd*on_nrz_dn_n*(floor(c_nrz_dn/8)-2*floor(c_nrz_dn/16))}
vg_hsd_up_p_g0 hsd_up_p_g0 0 {vdd*on_hsd_up_p}
vg_hsd_up_p_g1 hsd_up_p_g1 0 {vdd*on_hsd_up_p*(floor(c_hsd_up/1)-2*floor(c_hsd_up/2))}
vg_hsd_up_p_g2 hsd_up_p_g2 0 {vdd*on_hsd_up_p*(floor(c_hsd_up/2)-2*floor(c_hsd_up/4))}
vg_hsd_up_p_g3 hsd_up_p_g3 0 {vdd*on_hsd_up_p*(floor(c_hsd_up/4)-2*floor(c_hsd_up/8))}
vg_hsd_up_p_g4 hsd_up_p_g4 0 {vdd*on_hsd_up_p*(floor(c_hsd_up/8)-2*floor(c_hsd_up/16))}
vg_hsd_dn_p_g0 hsd_dn_p_g0 0 {vdd*on_hsd_dn_p}
vg_hsd_dn_p_g1 hsd_dn_p_g1 0 {vdd*on_hsd_dn_p*(floor(c_hsd_dn/1)-2*floor(c_hsd_dn/2))}
vg_hsd_dn_p_g2 hsd_dn_p_g2 0 {vdd*on_hsd_dn_p*(floor(c_hsd_dn/2)-2*floor(c_hsd_dn/4))}
vg_hsd_dn_p_g3 hsd_dn_p_g3 0 {vdd*on_hsd_dn_p*(floor(c_hsd_dn/4)-2*floor(c_hsd_dn/8))}
vg_hsd_dn_p_g4 hsd_dn_p_g4 0 {vdd*on_hsd_dn_p*(floor(c_hsd_dn/8)-2*floor(c_hsd_dn/16))}
vg_lsd_src_p_g0 lsd_src_p_g0 0 {vdd*on_lsd_src_p}
vg_lsd_src_p_g1 lsd_src_p_g1 0 {vdd*on_lsd_src_p*(floor(c_lsd_src/1)-2*floor(c_lsd_src/2))}
vg_lsd_src_p_g2 lsd_src_p_g2 0 {vdd*on_lsd_src_p*(floor(c_lsd_src/2)-2*floor(c_lsd_src/4))}
vg_lsd_src_p_g3 lsd_src_p_g3 0 {vdd*on_lsd_src_p*(floor(c_lsd_src/4)-2*floor(c_lsd_src/8))}
vg_lsd_src_p_g4 lsd_src_p_g4 0 {vdd*on_lsd_src_p*(floor(c_lsd_src/8)-2*floor(c_lsd_src/16))}
vg_lsd_snk_p_g0 lsd_snk_p_g0 0 {vdd*on_lsd_snk_p}
vg_lsd_snk_p_g1 lsd_snk_p_g1 0 {vdd*on_lsd_snk_p*(floor(c_lsd_snk/1)-2*floor(c_lsd_snk/2))}
vg_lsd_snk_p_g2 lsd_snk_p_g2 0 {vdd*on_lsd_snk_p*(floor(c_lsd_snk/2)-2*floor(c_lsd_snk/4))}
vg_lsd_snk_p_g3 lsd_snk_p_g3 0 {vdd*on_lsd_snk_p*(floor(c_lsd_snk/4)-2*floor(c_lsd_snk/8))}
vg_lsd_snk_p_g4 lsd_snk_p_g4 0 {vdd*on_lsd_snk_p*(floor(c_lsd_snk/8)-2*floor(c_lsd_snk/16))}
vg_hsd_up_n_g0 hsd_up_n_g0 0 {vdd*on_hsd_up_n}
vg_hsd_up_n_g1 hsd_up_n_g1 0 {vdd*on_hsd_up_n*(floor(c_hsd_up/1)-2*floor(c_hsd_up/2))}
vg_hsd_up_n_g2 hsd_up_n_g2 0 {vdd*on_hsd_up_n*(floor(c_hsd_up/2)-2*floor(c_hsd_up/4))}
vg_hsd_up_n_g3 hsd_up_n_g3 0 {vdd*on_hsd_up_n*(floor(c_hsd_up/4)-2*floor(c_hsd_up/8))}
vg_hsd_up_n_g4 hsd_up_n_g4 0 {vdd*on_hsd_up_n*(floor(c_hsd_up/8)-2*floor(c_hsd_up/16))}
vg_hsd_dn_n_g0 hsd_dn_n_g0 0 {vdd*on_hsd_dn_n}
vg_hsd_dn_n_g1 hsd_dn_n_g1 0 {vdd*on_hsd_dn_n*(floor(c_hsd_dn/1)-2*floor(c_hsd_dn/2))}
vg_hsd_dn_n_g2 hsd_dn_n_g2 0 {vdd*on_hsd_dn_n*(floor(c_hsd_dn/2)-2*floor(c_hsd_dn/4))}
vg_hsd_dn_n_g3 hsd_dn_n_g3 0 {vdd*on_hsd_dn_n*(floor(c_hsd_dn/4)-2*floor(c_hsd_dn/8))}
vg_hsd_dn_n_g4 hsd_dn_n_g4 0 {vdd*on_hsd_dn_n*(floor(c_hsd_dn/8)-2*floor(c_hsd_dn/16))}
vg_lsd_src_n_g0 lsd_src_n_g0 0 {vdd*on_lsd_src_n}
vg_lsd_src_n_g1 lsd_src_n_g1 0 {vdd*on_lsd_src_n*(floor(c_lsd_src/1)-2*floor(c_lsd_src/2))}
vg_lsd_src_n_g2 lsd_src_n_g2 0 {vdd*on_lsd_src_n*(floor(c_lsd_src/2)-2*floor(c_lsd_src/4))}
vg_lsd_src_n_g3 lsd_src_n_g3 0 {vdd*on_lsd_src_n*(floor(c_lsd_src/4)-2*floor(c_lsd_src/8))}
vg_lsd_src_n_g4 lsd_src_n_g4 0 {vdd*on_lsd_src_n*(floor(c_lsd_src/8)-2*floor(c_lsd_src/16))}
vg_lsd_snk_n_g0 lsd_snk_n_g0 0 {vdd*on_lsd_snk_n}
vg_lsd_snk_n_g1 lsd_snk_n_g1 0 {vdd*on_lsd_snk_n*(floor(c_lsd_snk/1)-2*floor(c_lsd_snk/2))}
vg_lsd_snk_n_g2 lsd_snk_n_g2 0 {vdd*on_lsd_snk_n*(floor(c_lsd_snk/2)-2*floor(c_lsd_snk/4))}
vg_lsd_snk_n_g3 lsd_snk_n_g3 0 {vdd*on_lsd_snk_n*(floor(c_lsd_snk/4)-2*floor(c_lsd_snk/8))}
vg_lsd_snk_n_g4 lsd_snk_n_g4 0 {vdd*on_lsd_snk_n*(floor(c_lsd_snk/8)-2*floor(c_lsd_snk/16))}
vg_s1_src_g0 s1_src_g0 0 {vdd*on_s1}
vg_s1_src_g1 s1_src_g1 0 {vdd*on_s1*(floor(c_lsd_src/1)-2*floor(c_lsd_src/2))}
vg_s1_src_g2 s1_src_g2 0 {vdd*on_s1*(floor(c_lsd_src/2)-2*floor(c_lsd_src/4))}
vg_s1_src_g3 s1_src_g3 0 {vdd*on_s1*(floor(c_lsd_src/4)-2*floor(c_lsd_src/8))}
vg_s1_src_g4 s1_src_g4 0 {vdd*on_s1*(floor(c_lsd_src/8)-2*floor(c_lsd_src/16))}
vg_s1_snk_g0 s1_snk_g0 0 {vdd*on_s1}
vg_s1_snk_g1 s1_snk_g1 0 {vdd*on_s1*(floor(c_lsd_snk/1)-2*floor(c_lsd_snk/2))}
vg_s1_snk_g2 s1_snk_g2 0 {vdd*on_s1*(floor(c_lsd_snk/2)-2*floor(c_lsd_snk/4))}
vg_s1_snk_g3 s1_snk_g3 0 {vdd*on_s1*(floor(c_lsd_snk/4)-2*floor(c_lsd_snk/8))}
vg_s1_snk_g4 s1_snk_g4 0 {vdd*on_s1*(floor(c_lsd_snk/8)-2*floor(c_lsd_snk/16))}
vg_s2_g0 s2_g0 0 {vdd*on_s2}
vg_s2_g1 s2_g1 0 {vdd*on_s2*(floor(c_hsd_dn/1)-2*floor(c_hsd_dn/2))}
vg_s2_g2 s2_g2 0 {vdd*on_s2*(floor(c_hsd_dn/2)-2*floor(c_hsd_dn/4))}
vg_s2_g3 s2_g3 0 {vdd*on_s2*(floor(c_hsd_dn/4)-2*floor(c_hsd_dn/8))}
vg_s2_g4 s2_g4 0 {vdd*on_s2*(floor(c_hsd_dn/8)-2*floor(c_hsd_dn/16))}

* LEGS WITH PINS FORCED TO THEIR SERVICE POINTS
vf_txn_p txn_p 0 {vdd*0.875+dir*dv}
vf_txn_n txn_n 0 {vdd*0.625+dir*dv}
vf_txp_p txp_p 0 {(cfg==2 ? vdd*7/24 : vdd*0.375)+dir*dv}
vf_txp_n txp_n 0 {(cfg==2 ? vdd*5/24 : vdd*0.125)+dir*dv}
xm vdd vm vr1 vr2 vss txn_p txn_n txp_p txp_n
+ nrz_up_p_g0 nrz_up_p_g1 nrz_up_p_g2 nrz_up_p_g3 nrz_up_p_g4 nrz_dn_p_g0 nrz_dn_p_g1 nrz_dn_p_g2 nrz_dn_p_g3
+ nrz_dn_p_g4 nrz_up_n_g0 nrz_up_n_g1 nrz_up_n_g2 nrz_up_n_g3 nrz_up_n_g4 nrz_dn_n_g0 nrz_dn_n_g1 nrz_dn_n_g2
+ nrz_dn_n_g3 nrz_dn_n_g4 hsd_up_p_g0 hsd_up_p_g1 hsd_up_p_g2 hsd_up_p_g3 hsd_up_p_g4 hsd_dn_p_g0 hsd_dn_p_g1
+ hsd_dn_p_g2 hsd_dn_p_g3 hsd_dn_p_g4 lsd_src_p_g0 lsd_src_p_g1 lsd_src_p_g2 lsd_src_p_g3 lsd_src_p_g4
+ lsd_snk_p_g0 lsd_snk_p_g1 lsd_snk_p_g2 lsd_snk_p_g3 lsd_snk_p_g4 hsd_up_n_g0 hsd_up_n_g1 hsd_up_n_g2
+ hsd_up_n_g3 hsd_up_n_g4 hsd_dn_n_g0 hsd_dn_n_g1 hsd_dn_n_g2 hsd_dn_n_g3 hsd_dn_n_g4 lsd_src_n_g0 lsd_src_n_g1
+ lsd_src_n_g2 lsd_src_n_g3 lsd_src_n_g4 lsd_snk_n_g0 lsd_snk_n_g1 lsd_snk_n_g2 lsd_snk_n_g3 lsd_snk_n_g4
+ s1_src_g0 s1_src_g1 s1_src_g2 s1_src_g3 s1_src_g4 s1_snk_g0 s1_snk_g1 s1_snk_g2 s1_snk_g3 s1_snk_g4
+ s2_g0 s2_g1 s2_g2 s2_g3 s2_g4
+ stack_metal

* BOTH LANES INTO THE FAR END'S 100 OHM AND THE CHANNEL'S 4.82 OHM OF COPPER
rtn txnps txnns 104.82
rtp txps txns 104.82
xs vdds vms vr1s vr2s vss txnps txnns txps txns
+ nrz_up_p_g0 nrz_up_p_g1 nrz_up_p_g2 nrz_up_p_g3 nrz_up_p_g4 nrz_dn_p_g0 nrz_dn_p_g1 nrz_dn_p_g2 nrz_dn_p_g3
+ nrz_dn_p_g4 nrz_up_n_g0 nrz_up_n_g1 nrz_up_n_g2 nrz_up_n_g3 nrz_up_n_g4 nrz_dn_n_g0 nrz_dn_n_g1 nrz_dn_n_g2
+ nrz_dn_n_g3 nrz_dn_n_g4 hsd_up_p_g0 hsd_up_p_g1 hsd_up_p_g2 hsd_up_p_g3 hsd_up_p_g4 hsd_dn_p_g0 hsd_dn_p_g1
+ hsd_dn_p_g2 hsd_dn_p_g3 hsd_dn_p_g4 lsd_src_p_g0 lsd_src_p_g1 lsd_src_p_g2 lsd_src_p_g3 lsd_src_p_g4
+ lsd_snk_p_g0 lsd_snk_p_g1 lsd_snk_p_g2 lsd_snk_p_g3 lsd_snk_p_g4 hsd_up_n_g0 hsd_up_n_g1 hsd_up_n_g2
+ hsd_up_n_g3 hsd_up_n_g4 hsd_dn_n_g0 hsd_dn_n_g1 hsd_dn_n_g2 hsd_dn_n_g3 hsd_dn_n_g4 lsd_src_n_g0 lsd_src_n_g1
+ lsd_src_n_g2 lsd_src_n_g3 lsd_src_n_g4 lsd_snk_n_g0 lsd_snk_n_g1 lsd_snk_n_g2 lsd_snk_n_g3 lsd_snk_n_g4
+ s1_src_g0 s1_src_g1 s1_src_g2 s1_src_g3 s1_src_g4 s1_snk_g0 s1_snk_g1 s1_snk_g2 s1_snk_g3 s1_snk_g4
+ s2_g0 s2_g1 s2_g2 s2_g3 s2_g4
+ stack_metal

.control
* Every result vector is declared before the first op and written by index, because
* a vector made after an op is lost at the next reset.
* LEG RESISTANCE AGAINST CODE
let r_nrz_up = vector(16)
let s_nrz_up = vector(16)
let i0_nrz_up = vector(16)
let r_nrz_dn = vector(16)
let s_nrz_dn = vector(16)
let i0_nrz_dn = vector(16)
let r_hsd_up = vector(16)
let s_hsd_up = vector(16)
let i0_hsd_up = vector(16)
let r_hsd_dn = vector(16)
let s_hsd_dn = vector(16)
let i0_hsd_dn = vector(16)
let r_lsd_src = vector(16)
let s_lsd_src = vector(16)
let i0_lsd_src = vector(16)
let r_lsd_snk = vector(16)
let s_lsd_snk = vector(16)
let i0_lsd_snk = vector(16)
let n_nrz_up = vector(1)
let n_nrz_dn = vector(1)
let n_hsd_up = vector(1)
let n_hsd_dn = vector(1)
let n_lsd_src = vector(1)
let n_lsd_snk = vector(1)

* SMALL SIGNAL AGAINST V/I
* Deviations start at 1e6 %, so a step that is never taken fails the row instead of reading 0.
let hi_nrz_up = 1e6*unitvec(16)
let lo_nrz_up = 1e6*unitvec(16)
let w_nrz_up = vector(1)
let wc_nrz_up = vector(1)
let hi_nrz_dn = 1e6*unitvec(16)
let lo_nrz_dn = 1e6*unitvec(16)
let w_nrz_dn = vector(1)
let wc_nrz_dn = vector(1)
let hi_hsd_up = 1e6*unitvec(16)
let lo_hsd_up = 1e6*unitvec(16)
let w_hsd_up = vector(1)
let wc_hsd_up = vector(1)
let hi_hsd_dn = 1e6*unitvec(16)
let lo_hsd_dn = 1e6*unitvec(16)
let w_hsd_dn = vector(1)
let wc_hsd_dn = vector(1)
let hi_lsd_src = 1e6*unitvec(16)
let lo_lsd_src = 1e6*unitvec(16)
let w_lsd_src = vector(1)
let wc_lsd_src = vector(1)
let hi_lsd_snk = 1e6*unitvec(16)
let lo_lsd_snk = 1e6*unitvec(16)
let w_lsd_snk = vector(1)
let wc_lsd_snk = vector(1)
let worst = vector(1)
let worst_leg = vector(1)
let worst_code = vector(1)
let checked = 0*vector(16)
let checked[0] = 1
let checked[8] = 1
let checked[15] = 1

* STATIC SYMBOLS
let nrz = vector(1)
let lev = vector(4)
let ivm = vector(4)
let ivr1 = vector(4)
let ivr2 = vector(4)

* LEG SWEEP, CODES 0, 8 AND 15 ALSO WITH THE PINS STEPPED UP AND DOWN
let k = 0
while k < 16
  alterparam c_nrz_up = $&k
  alterparam c_nrz_dn = $&k
  alterparam c_hsd_up = $&k
  alterparam c_hsd_dn = $&k
  alterparam c_lsd_src = $&k
  alterparam c_lsd_snk = $&k
  alterparam cfg = 1
  alterparam dir = 0
  reset
  op
  let vleg = v(txn_p)-v(vdd)
  let r_nrz_up[$&k] = -vleg/i(vf_txn_p)
  let i0_nrz_up[$&k] = i(vf_txn_p)
  let s_nrz_up[$&k] = 1-abs(v(vdd)-v(xm.xstack.nrz_up_p_m0))/abs(vleg)
  let vleg = v(txn_n)-v(vm)
  let r_nrz_dn[$&k] = -vleg/i(vf_txn_n)
  let i0_nrz_dn[$&k] = i(vf_txn_n)
  let s_nrz_dn[$&k] = 1-abs(v(vm)-v(xm.xstack.nrz_dn_n_m0))/abs(vleg)
  let vleg = v(txp_p)-v(vm)
  let r_hsd_up[$&k] = -vleg/i(vf_txp_p)
  let i0_hsd_up[$&k] = i(vf_txp_p)
  let s_hsd_up[$&k] = 1-abs(v(vm)-v(xm.xstack.hsd_up_p_m0))/abs(vleg)
  let vleg = v(txp_n)-v(vss)
  let r_hsd_dn[$&k] = -vleg/i(vf_txp_n)
  let i0_hsd_dn[$&k] = i(vf_txp_n)
  let s_hsd_dn[$&k] = 1-abs(v(vss)-v(xm.xstack.hsd_dn_n_m0))/abs(vleg)
  if checked[$&k] > 0
    alterparam dir = 1
    reset
    op
    let hi_nrz_up[$&k] = 100*((v(txn_p)-v(vdd)+r_nrz_up[$&k]*i0_nrz_up[$&k])/(i0_nrz_up[$&k]-i(vf_txn_p))/r_nrz_up[$&k]-1)
    let hi_nrz_dn[$&k] = 100*((v(txn_n)-v(vm)+r_nrz_dn[$&k]*i0_nrz_dn[$&k])/(i0_nrz_dn[$&k]-i(vf_txn_n))/r_nrz_dn[$&k]-1)
    let hi_hsd_up[$&k] = 100*((v(txp_p)-v(vm)+r_hsd_up[$&k]*i0_hsd_up[$&k])/(i0_hsd_up[$&k]-i(vf_txp_p))/r_hsd_up[$&k]-1)
    let hi_hsd_dn[$&k] = 100*((v(txp_n)-v(vss)+r_hsd_dn[$&k]*i0_hsd_dn[$&k])/(i0_hsd_dn[$&k]-i(vf_txp_n))/r_hsd_dn[$&k]-1)
    alterparam dir = -1
    reset
    op
    let lo_nrz_up[$&k] = 100*((v(txn_p)-v(vdd)+r_nrz_up[$&k]*i0_nrz_up[$&k])/(i0_nrz_up[$&k]-i(vf_txn_p))/r_nrz_up[$&k]-1)
    let lo_nrz_dn[$&k] = 100*((v(txn_n)-v(vm)+r_nrz_dn[$&k]*i0_nrz_dn[$&k])/(i0_nrz_dn[$&k]-i(vf_txn_n))/r_nrz_dn[$&k]-1)
    let lo_hsd_up[$&k] = 100*((v(txp_p)-v(vm)+r_hsd_up[$&k]*i0_hsd_up[$&k])/(i0_hsd_up[$&k]-i(vf_txp_p))/r_hsd_up[$&k]-1)
    let lo_hsd_dn[$&k] = 100*((v(txp_n)-v(vss)+r_hsd_dn[$&k]*i0_hsd_dn[$&k])/(i0_hsd_dn[$&k]-i(vf_txp_n))/r_hsd_dn[$&k]-1)
  end
  alterparam cfg = 2
  alterparam dir = 0
  reset
  op
  let vleg = v(txp_p)-v(vr1)
  let r_lsd_src[$&k] = -vleg/i(vf_txp_p)
  let i0_lsd_src[$&k] = i(vf_txp_p)
  let s_lsd_src[$&k] = 1-abs(v(vr1)-v(xm.xstack.lsd_src_p_m0))/abs(vleg)
  let vleg = v(txp_n)-v(vr2)
  let r_lsd_snk[$&k] = -vleg/i(vf_txp_n)
  let i0_lsd_snk[$&k] = i(vf_txp_n)
  let s_lsd_snk[$&k] = 1-abs(v(vr2)-v(xm.xstack.lsd_snk_n_m0))/abs(vleg)
  if checked[$&k] > 0
    alterparam dir = 1
    reset
    op
    let hi_lsd_src[$&k] = 100*((v(txp_p)-v(vr1)+r_lsd_src[$&k]*i0_lsd_src[$&k])/(i0_lsd_src[$&k]-i(vf_txp_p))/r_lsd_src[$&k]-1)
    let hi_lsd_snk[$&k] = 100*((v(txp_n)-v(vr2)+r_lsd_snk[$&k]*i0_lsd_snk[$&k])/(i0_lsd_snk[$&k]-i(vf_txp_n))/r_lsd_snk[$&k]-1)
    alterparam dir = -1
    reset
    op
    let lo_lsd_src[$&k] = 100*((v(txp_p)-v(vr1)+r_lsd_src[$&k]*i0_lsd_src[$&k])/(i0_lsd_src[$&k]-i(vf_txp_p))/r_lsd_src[$&k]-1)
    let lo_lsd_snk[$&k] = 100*((v(txp_n)-v(vr2)+r_lsd_snk[$&k]*i0_lsd_snk[$&k])/(i0_lsd_snk[$&k]-i(vf_txp_n))/r_lsd_snk[$&k]-1)
  end
  let k = k + 1
end
alterparam dir = 0

* NOMINAL CODE, CLOSEST TO 50 OHM
let n_nrz_up[0] = 0
let k = 1
while k < 16
  if abs(r_nrz_up[$&k]-50) < abs(r_nrz_up[$&n_nrz_up]-50)
    let n_nrz_up[0] = k
  end
  let k = k + 1
end
let n_nrz_dn[0] = 0
let k = 1
while k < 16
  if abs(r_nrz_dn[$&k]-50) < abs(r_nrz_dn[$&n_nrz_dn]-50)
    let n_nrz_dn[0] = k
  end
  let k = k + 1
end
let n_hsd_up[0] = 0
let k = 1
while k < 16
  if abs(r_hsd_up[$&k]-50) < abs(r_hsd_up[$&n_hsd_up]-50)
    let n_hsd_up[0] = k
  end
  let k = k + 1
end
let n_hsd_dn[0] = 0
let k = 1
while k < 16
  if abs(r_hsd_dn[$&k]-50) < abs(r_hsd_dn[$&n_hsd_dn]-50)
    let n_hsd_dn[0] = k
  end
  let k = k + 1
end
let n_lsd_src[0] = 0
let k = 1
while k < 16
  if abs(r_lsd_src[$&k]-50) < abs(r_lsd_src[$&n_lsd_src]-50)
    let n_lsd_src[0] = k
  end
  let k = k + 1
end
let n_lsd_snk[0] = 0
let k = 1
while k < 16
  if abs(r_lsd_snk[$&k]-50) < abs(r_lsd_snk[$&n_lsd_snk]-50)
    let n_lsd_snk[0] = k
  end
  let k = k + 1
end

* WORST DEVIATION OF EACH LEG, SIGN KEPT
let k = 0
while k < 16
  if checked[$&k] > 0
    if abs(hi_nrz_up[$&k]) > abs(w_nrz_up)
      let w_nrz_up[0] = hi_nrz_up[$&k]
      let wc_nrz_up[0] = k
    end
    if abs(lo_nrz_up[$&k]) > abs(w_nrz_up)
      let w_nrz_up[0] = lo_nrz_up[$&k]
      let wc_nrz_up[0] = k
    end
  end
  let k = k + 1
end
let k = 0
while k < 16
  if checked[$&k] > 0
    if abs(hi_nrz_dn[$&k]) > abs(w_nrz_dn)
      let w_nrz_dn[0] = hi_nrz_dn[$&k]
      let wc_nrz_dn[0] = k
    end
    if abs(lo_nrz_dn[$&k]) > abs(w_nrz_dn)
      let w_nrz_dn[0] = lo_nrz_dn[$&k]
      let wc_nrz_dn[0] = k
    end
  end
  let k = k + 1
end
let k = 0
while k < 16
  if checked[$&k] > 0
    if abs(hi_hsd_up[$&k]) > abs(w_hsd_up)
      let w_hsd_up[0] = hi_hsd_up[$&k]
      let wc_hsd_up[0] = k
    end
    if abs(lo_hsd_up[$&k]) > abs(w_hsd_up)
      let w_hsd_up[0] = lo_hsd_up[$&k]
      let wc_hsd_up[0] = k
    end
  end
  let k = k + 1
end
let k = 0
while k < 16
  if checked[$&k] > 0
    if abs(hi_hsd_dn[$&k]) > abs(w_hsd_dn)
      let w_hsd_dn[0] = hi_hsd_dn[$&k]
      let wc_hsd_dn[0] = k
    end
    if abs(lo_hsd_dn[$&k]) > abs(w_hsd_dn)
      let w_hsd_dn[0] = lo_hsd_dn[$&k]
      let wc_hsd_dn[0] = k
    end
  end
  let k = k + 1
end
let k = 0
while k < 16
  if checked[$&k] > 0
    if abs(hi_lsd_src[$&k]) > abs(w_lsd_src)
      let w_lsd_src[0] = hi_lsd_src[$&k]
      let wc_lsd_src[0] = k
    end
    if abs(lo_lsd_src[$&k]) > abs(w_lsd_src)
      let w_lsd_src[0] = lo_lsd_src[$&k]
      let wc_lsd_src[0] = k
    end
  end
  let k = k + 1
end
let k = 0
while k < 16
  if checked[$&k] > 0
    if abs(hi_lsd_snk[$&k]) > abs(w_lsd_snk)
      let w_lsd_snk[0] = hi_lsd_snk[$&k]
      let wc_lsd_snk[0] = k
    end
    if abs(lo_lsd_snk[$&k]) > abs(w_lsd_snk)
      let w_lsd_snk[0] = lo_lsd_snk[$&k]
      let wc_lsd_snk[0] = k
    end
  end
  let k = k + 1
end

* WORST OF ALL LEGS
* r_small_vs_vi_leg numbers the legs 1 to 6 as nrz_up, nrz_dn, hsd_up, hsd_dn, lsd_src and lsd_snk.
if abs(w_nrz_up) > abs(worst)
  let worst[0] = w_nrz_up
  let worst_leg[0] = 1
  let worst_code[0] = wc_nrz_up
end
if abs(w_nrz_dn) > abs(worst)
  let worst[0] = w_nrz_dn
  let worst_leg[0] = 2
  let worst_code[0] = wc_nrz_dn
end
if abs(w_hsd_up) > abs(worst)
  let worst[0] = w_hsd_up
  let worst_leg[0] = 3
  let worst_code[0] = wc_hsd_up
end
if abs(w_hsd_dn) > abs(worst)
  let worst[0] = w_hsd_dn
  let worst_leg[0] = 4
  let worst_code[0] = wc_hsd_dn
end
if abs(w_lsd_src) > abs(worst)
  let worst[0] = w_lsd_src
  let worst_leg[0] = 5
  let worst_code[0] = wc_lsd_src
end
if abs(w_lsd_snk) > abs(worst)
  let worst[0] = w_lsd_snk
  let worst_leg[0] = 6
  let worst_code[0] = wc_lsd_snk
end

* STATIC SYMBOLS WITH THE 100 OHM LOADS
let k = 0
while k < 4
  alterparam cfg = $&k+3
  reset
  op
  let lev[$&k] = 1000*(v(txps)-v(txns))
  let ivm[$&k] = -1000*i(vvms)
  let ivr1[$&k] = -1000*i(vvr1s)
  let ivr2[$&k] = -1000*i(vvr2s)
  let nrz[0] = 1000*(v(txnps)-v(txnns))
  let k = k + 1
end

* FIGURES
let r_nrz_up_code0_ohm = r_nrz_up[0]
let r_nrz_up_code8_ohm = r_nrz_up[8]
let r_nrz_up_code15_ohm = r_nrz_up[15]
let nominal_code_nrz_up = n_nrz_up
let r_nrz_up_nominal_ohm = r_nrz_up[$&n_nrz_up]
let res_share_nrz_up_pct = 100*s_nrz_up[$&n_nrz_up]
let r_small_vs_vi_nrz_up_pct = w_nrz_up
let r_small_vs_vi_nrz_up_code = wc_nrz_up
let r_nrz_dn_code0_ohm = r_nrz_dn[0]
let r_nrz_dn_code8_ohm = r_nrz_dn[8]
let r_nrz_dn_code15_ohm = r_nrz_dn[15]
let nominal_code_nrz_dn = n_nrz_dn
let r_nrz_dn_nominal_ohm = r_nrz_dn[$&n_nrz_dn]
let res_share_nrz_dn_pct = 100*s_nrz_dn[$&n_nrz_dn]
let r_small_vs_vi_nrz_dn_pct = w_nrz_dn
let r_small_vs_vi_nrz_dn_code = wc_nrz_dn
let r_hsd_up_code0_ohm = r_hsd_up[0]
let r_hsd_up_code8_ohm = r_hsd_up[8]
let r_hsd_up_code15_ohm = r_hsd_up[15]
let nominal_code_hsd_up = n_hsd_up
let r_hsd_up_nominal_ohm = r_hsd_up[$&n_hsd_up]
let res_share_hsd_up_pct = 100*s_hsd_up[$&n_hsd_up]
let r_small_vs_vi_hsd_up_pct = w_hsd_up
let r_small_vs_vi_hsd_up_code = wc_hsd_up
let r_hsd_dn_code0_ohm = r_hsd_dn[0]
let r_hsd_dn_code8_ohm = r_hsd_dn[8]
let r_hsd_dn_code15_ohm = r_hsd_dn[15]
let nominal_code_hsd_dn = n_hsd_dn
let r_hsd_dn_nominal_ohm = r_hsd_dn[$&n_hsd_dn]
let res_share_hsd_dn_pct = 100*s_hsd_dn[$&n_hsd_dn]
let r_small_vs_vi_hsd_dn_pct = w_hsd_dn
let r_small_vs_vi_hsd_dn_code = wc_hsd_dn
let r_lsd_src_code0_ohm = r_lsd_src[0]
let r_lsd_src_code8_ohm = r_lsd_src[8]
let r_lsd_src_code15_ohm = r_lsd_src[15]
let nominal_code_lsd_src = n_lsd_src
let r_lsd_src_nominal_ohm = r_lsd_src[$&n_lsd_src]
let res_share_lsd_src_pct = 100*s_lsd_src[$&n_lsd_src]
let r_small_vs_vi_lsd_src_pct = w_lsd_src
let r_small_vs_vi_lsd_src_code = wc_lsd_src
let r_lsd_snk_code0_ohm = r_lsd_snk[0]
let r_lsd_snk_code8_ohm = r_lsd_snk[8]
let r_lsd_snk_code15_ohm = r_lsd_snk[15]
let nominal_code_lsd_snk = n_lsd_snk
let r_lsd_snk_nominal_ohm = r_lsd_snk[$&n_lsd_snk]
let res_share_lsd_snk_pct = 100*s_lsd_snk[$&n_lsd_snk]
let r_small_vs_vi_lsd_snk_pct = w_lsd_snk
let r_small_vs_vi_lsd_snk_code = wc_lsd_snk
let r_small_vs_vi_pct = abs(worst)
let r_small_vs_vi_signed_pct = worst
let r_small_vs_vi_leg = worst_leg
let r_small_vs_vi_code = worst_code
let pam4_level_p3_mv = lev[0]
let i_vm_p3_ma = ivm[0]
let i_vr1_p3_ma = ivr1[0]
let i_vr2_p3_ma = ivr2[0]
let pam4_level_p1_mv = lev[1]
let i_vm_p1_ma = ivm[1]
let i_vr1_p1_ma = ivr1[1]
let i_vr2_p1_ma = ivr2[1]
let pam4_level_m1_mv = lev[2]
let i_vm_m1_ma = ivm[2]
let i_vr1_m1_ma = ivr1[2]
let i_vr2_m1_ma = ivr2[2]
let pam4_level_m3_mv = lev[3]
let i_vm_m3_ma = ivm[3]
let i_vr1_m3_ma = ivr1[3]
let i_vr2_m3_ma = ivr2[3]
let i_vm_spread_ua = 1000*(vecmax(ivm)-vecmin(ivm))
let nrz_level_mv = nrz
print r_nrz_up_code0_ohm
print r_nrz_up_code8_ohm
print r_nrz_up_code15_ohm
print nominal_code_nrz_up
print r_nrz_up_nominal_ohm
print res_share_nrz_up_pct
print r_small_vs_vi_nrz_up_pct
print r_small_vs_vi_nrz_up_code
print r_nrz_dn_code0_ohm
print r_nrz_dn_code8_ohm
print r_nrz_dn_code15_ohm
print nominal_code_nrz_dn
print r_nrz_dn_nominal_ohm
print res_share_nrz_dn_pct
print r_small_vs_vi_nrz_dn_pct
print r_small_vs_vi_nrz_dn_code
print r_hsd_up_code0_ohm
print r_hsd_up_code8_ohm
print r_hsd_up_code15_ohm
print nominal_code_hsd_up
print r_hsd_up_nominal_ohm
print res_share_hsd_up_pct
print r_small_vs_vi_hsd_up_pct
print r_small_vs_vi_hsd_up_code
print r_hsd_dn_code0_ohm
print r_hsd_dn_code8_ohm
print r_hsd_dn_code15_ohm
print nominal_code_hsd_dn
print r_hsd_dn_nominal_ohm
print res_share_hsd_dn_pct
print r_small_vs_vi_hsd_dn_pct
print r_small_vs_vi_hsd_dn_code
print r_lsd_src_code0_ohm
print r_lsd_src_code8_ohm
print r_lsd_src_code15_ohm
print nominal_code_lsd_src
print r_lsd_src_nominal_ohm
print res_share_lsd_src_pct
print r_small_vs_vi_lsd_src_pct
print r_small_vs_vi_lsd_src_code
print r_lsd_snk_code0_ohm
print r_lsd_snk_code8_ohm
print r_lsd_snk_code15_ohm
print nominal_code_lsd_snk
print r_lsd_snk_nominal_ohm
print res_share_lsd_snk_pct
print r_small_vs_vi_lsd_snk_pct
print r_small_vs_vi_lsd_snk_code
print r_small_vs_vi_pct
print r_small_vs_vi_signed_pct
print r_small_vs_vi_leg
print r_small_vs_vi_code
print pam4_level_p3_mv
print i_vm_p3_ma
print i_vr1_p3_ma
print i_vr2_p3_ma
print pam4_level_p1_mv
print i_vm_p1_ma
print i_vr1_p1_ma
print i_vr2_p1_ma
print pam4_level_m1_mv
print i_vm_m1_ma
print i_vr1_m1_ma
print i_vr2_m1_ma
print pam4_level_m3_mv
print i_vm_m3_ma
print i_vr1_m3_ma
print i_vr2_m3_ma
print i_vm_spread_ua
print nrz_level_mv
.endc
.end
