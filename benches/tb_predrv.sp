pre-drivers into the stack
.include spice/stack_metal.sp
* SUPPLIES
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vddn vddn 0 {vdd}
vvm vm 0 {vdd/2}
vvr1 vr1 0 {vdd/3}
vvr2 vr2 0 {vdd/6}

* MUX_FINAL OUTPUT STAGE STAND-IN
* alternating bits for 4 ns, then 24 bits of PRBS7 with 12 transitions for the supply current
vin din 0 pwl(
+ 0 {vdd*0} 0.500n {vdd*0} 0.540n {vdd*1} 1.000n {vdd*1} 1.040n {vdd*0} 1.500n {vdd*0} 1.540n {vdd*1} 2.000n
+ {vdd*1} 2.040n {vdd*0} 2.500n {vdd*0} 2.540n {vdd*1} 3.000n {vdd*1} 3.040n {vdd*0} 3.500n {vdd*0} 3.540n
+ {vdd*1} 4.000n {vdd*1} 4.040n {vdd*0} 5.000n {vdd*0} 5.040n {vdd*1} 7.000n {vdd*1} 7.040n {vdd*0} 7.500n
+ {vdd*0} 7.540n {vdd*1} 8.000n {vdd*1} 8.040n {vdd*0} 8.500n {vdd*0} 8.540n {vdd*1} 10.000n {vdd*1} 10.040n
+ {vdd*0} 12.000n {vdd*0} 12.040n {vdd*1} 13.000n {vdd*1} 13.040n {vdd*0} 13.500n {vdd*0} 13.540n {vdd*1}
+ 15.000n {vdd*1} 15.040n {vdd*0} 15.500n {vdd*0} 15.540n {vdd*1})
xdrvp dq0 din vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
xdrvn dq0 din 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
vdm dq0 dq 0
cw_dq dq0 0 2f

* PRE-DRIVERS, CODE 8
xpp dq 0 0 0 vddp vddp gp0 gp1 gp2 gp3 gp4 vddp 0 predrv_p
xpn dq 0 0 0 vddn vddn gn0 gn1 gn2 gn3 gn4 vddn 0 predrv_n
cw_gp0 gp0 0 20f
cw_gp4 gp4 0 10f
cw_gn0 gn0 0 20f
cw_gn4 gn4 0 10f

* PRE-DRIVERS WITH STACK_EN LOW, CODE 15
xdrvp_off dqo din vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
xdrvn_off dqo din 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
xpo_p dqo vdd vdd vdd vdd 0 gop0 gop1 gop2 gop3 gop4 vdd 0 predrv_p
xpo_n dqo vdd vdd vdd vdd 0 gon0 gon1 gon2 gon3 gon4 vdd 0 predrv_n
cw_gop gop0 0 200f
cw_gon gon0 0 200f

* STACK, NRZ_UP_P AND NRZ_DN_N DRIVEN AS BY ONE BIT, EVERY OTHER LEG OFF
vnrz_dn_p_g0 nrz_dn_p_g0 0 0
vnrz_dn_p_g1 nrz_dn_p_g1 0 0
vnrz_dn_p_g2 nrz_dn_p_g2 0 0
vnrz_dn_p_g3 nrz_dn_p_g3 0 0
vnrz_dn_p_g4 nrz_dn_p_g4 0 0
vnrz_up_n_g0 nrz_up_n_g0 0 {vdd}
vnrz_up_n_g1 nrz_up_n_g1 0 {vdd}
vnrz_up_n_g2 nrz_up_n_g2 0 {vdd}
vnrz_up_n_g3 nrz_up_n_g3 0 {vdd}
vnrz_up_n_g4 nrz_up_n_g4 0 {vdd}
vhsd_up_p_g0 hsd_up_p_g0 0 0
vhsd_up_p_g1 hsd_up_p_g1 0 0
vhsd_up_p_g2 hsd_up_p_g2 0 0
vhsd_up_p_g3 hsd_up_p_g3 0 0
vhsd_up_p_g4 hsd_up_p_g4 0 0
vhsd_dn_p_g0 hsd_dn_p_g0 0 0
vhsd_dn_p_g1 hsd_dn_p_g1 0 0
vhsd_dn_p_g2 hsd_dn_p_g2 0 0
vhsd_dn_p_g3 hsd_dn_p_g3 0 0
vhsd_dn_p_g4 hsd_dn_p_g4 0 0
vlsd_src_p_g0 lsd_src_p_g0 0 0
vlsd_src_p_g1 lsd_src_p_g1 0 0
vlsd_src_p_g2 lsd_src_p_g2 0 0
vlsd_src_p_g3 lsd_src_p_g3 0 0
vlsd_src_p_g4 lsd_src_p_g4 0 0
vlsd_snk_p_g0 lsd_snk_p_g0 0 0
vlsd_snk_p_g1 lsd_snk_p_g1 0 0
vlsd_snk_p_g2 lsd_snk_p_g2 0 0
vlsd_snk_p_g3 lsd_snk_p_g3 0 0
vlsd_snk_p_g4 lsd_snk_p_g4 0 0
vhsd_up_n_g0 hsd_up_n_g0 0 0
vhsd_up_n_g1 hsd_up_n_g1 0 0
vhsd_up_n_g2 hsd_up_n_g2 0 0
vhsd_up_n_g3 hsd_up_n_g3 0 0
vhsd_up_n_g4 hsd_up_n_g4 0 0
vhsd_dn_n_g0 hsd_dn_n_g0 0 0
vhsd_dn_n_g1 hsd_dn_n_g1 0 0
vhsd_dn_n_g2 hsd_dn_n_g2 0 0
vhsd_dn_n_g3 hsd_dn_n_g3 0 0
vhsd_dn_n_g4 hsd_dn_n_g4 0 0
vlsd_src_n_g0 lsd_src_n_g0 0 0
vlsd_src_n_g1 lsd_src_n_g1 0 0
vlsd_src_n_g2 lsd_src_n_g2 0 0
vlsd_src_n_g3 lsd_src_n_g3 0 0
vlsd_src_n_g4 lsd_src_n_g4 0 0
vlsd_snk_n_g0 lsd_snk_n_g0 0 0
vlsd_snk_n_g1 lsd_snk_n_g1 0 0
vlsd_snk_n_g2 lsd_snk_n_g2 0 0
vlsd_snk_n_g3 lsd_snk_n_g3 0 0
vlsd_snk_n_g4 lsd_snk_n_g4 0 0
vs1_src_g0 s1_src_g0 0 0
vs1_src_g1 s1_src_g1 0 0
vs1_src_g2 s1_src_g2 0 0
vs1_src_g3 s1_src_g3 0 0
vs1_src_g4 s1_src_g4 0 0
vs1_snk_g0 s1_snk_g0 0 0
vs1_snk_g1 s1_snk_g1 0 0
vs1_snk_g2 s1_snk_g2 0 0
vs1_snk_g3 s1_snk_g3 0 0
vs1_snk_g4 s1_snk_g4 0 0
vs2_g0 s2_g0 0 0
vs2_g1 s2_g1 0 0
vs2_g2 s2_g2 0 0
vs2_g3 s2_g3 0 0
vs2_g4 s2_g4 0 0
rtn txn_p txn_n 100
rtp txp_p txp_n 100
xs vdd vm vr1 vr2 0 txn_p txn_n txp_p txp_n
+ gp0 gp1 gp2 gp3 gp4 nrz_dn_p_g0 nrz_dn_p_g1 nrz_dn_p_g2 nrz_dn_p_g3 nrz_dn_p_g4
+ nrz_up_n_g0 nrz_up_n_g1 nrz_up_n_g2 nrz_up_n_g3 nrz_up_n_g4 gn0 gn1 gn2 gn3 gn4
+ hsd_up_p_g0 hsd_up_p_g1 hsd_up_p_g2 hsd_up_p_g3 hsd_up_p_g4 hsd_dn_p_g0 hsd_dn_p_g1 hsd_dn_p_g2 hsd_dn_p_g3 hsd_dn_p_g4
+ lsd_src_p_g0 lsd_src_p_g1 lsd_src_p_g2 lsd_src_p_g3 lsd_src_p_g4 lsd_snk_p_g0 lsd_snk_p_g1 lsd_snk_p_g2 lsd_snk_p_g3 lsd_snk_p_g4
+ hsd_up_n_g0 hsd_up_n_g1 hsd_up_n_g2 hsd_up_n_g3 hsd_up_n_g4 hsd_dn_n_g0 hsd_dn_n_g1 hsd_dn_n_g2 hsd_dn_n_g3 hsd_dn_n_g4
+ lsd_src_n_g0 lsd_src_n_g1 lsd_src_n_g2 lsd_src_n_g3 lsd_src_n_g4 lsd_snk_n_g0 lsd_snk_n_g1 lsd_snk_n_g2 lsd_snk_n_g3 lsd_snk_n_g4
+ s1_src_g0 s1_src_g1 s1_src_g2 s1_src_g3 s1_src_g4 s1_snk_g0 s1_snk_g1 s1_snk_g2 s1_snk_g3 s1_snk_g4
+ s2_g0 s2_g1 s2_g2 s2_g3 s2_g4
+ stack_metal

.csparam vh={vdd/2}
.csparam v20={vdd*0.2}
.csparam v80={vdd*0.8}
.csparam vsup={vdd}
.control
tran 1p 16n

* DELAY FROM D
meas tran dp0r trig v(dq) val=$&vh rise=2 targ v(gp0) val=$&vh fall=2 > /dev/null
meas tran dp0f trig v(dq) val=$&vh fall=2 targ v(gp0) val=$&vh rise=2 > /dev/null
meas tran dp4r trig v(dq) val=$&vh rise=2 targ v(gp4) val=$&vh fall=2 > /dev/null
meas tran dp4f trig v(dq) val=$&vh fall=2 targ v(gp4) val=$&vh rise=2 > /dev/null
meas tran dn0r trig v(dq) val=$&vh rise=2 targ v(gn0) val=$&vh rise=2 > /dev/null
meas tran dn0f trig v(dq) val=$&vh fall=2 targ v(gn0) val=$&vh fall=2 > /dev/null
meas tran dn4r trig v(dq) val=$&vh rise=2 targ v(gn4) val=$&vh rise=2 > /dev/null
meas tran dn4f trig v(dq) val=$&vh fall=2 targ v(gn4) val=$&vh fall=2 > /dev/null

* EDGES AT THE LEG GATES
meas tran ep0r trig v(gp0) val=$&v20 rise=2 targ v(gp0) val=$&v80 rise=2 > /dev/null
meas tran ep0f trig v(gp0) val=$&v80 fall=2 targ v(gp0) val=$&v20 fall=2 > /dev/null
meas tran ep4r trig v(gp4) val=$&v20 rise=2 targ v(gp4) val=$&v80 rise=2 > /dev/null
meas tran ep4f trig v(gp4) val=$&v80 fall=2 targ v(gp4) val=$&v20 fall=2 > /dev/null
meas tran en0r trig v(gn0) val=$&v20 rise=2 targ v(gn0) val=$&v80 rise=2 > /dev/null
meas tran en0f trig v(gn0) val=$&v80 fall=2 targ v(gn0) val=$&v20 fall=2 > /dev/null
meas tran en4r trig v(gn4) val=$&v20 rise=2 targ v(gn4) val=$&v80 rise=2 > /dev/null
meas tran en4f trig v(gn4) val=$&v80 fall=2 targ v(gn4) val=$&v20 fall=2 > /dev/null

* D INPUT CHARGE OVER ONE RISING EDGE, SHARED BY TWO PRE-DRIVERS
meas tran qd integ i(vdm) from=1.95n to=2.45n > /dev/null

* SUPPLY CURRENT OVER THE PRBS BITS
meas tran ipp avg i(vddp) from=4n to=16n > /dev/null
meas tran ipn avg i(vddn) from=4n to=16n > /dev/null

* FIGURES
let predrv_delay_p_ps = 1e12*(dp0r+dp0f)/2
let predrv_delay_n_ps = 1e12*(dn0r+dn0f)/2
let predrv_skew_ps = abs(predrv_delay_p_ps-predrv_delay_n_ps)
let predrv_seg_skew_p_ps = 1e12*max(abs(dp4r-dp0r), abs(dp4f-dp0f))
let predrv_seg_skew_n_ps = 1e12*max(abs(dn4r-dn0r), abs(dn4f-dn0f))
let edges = vector(8)
let edges[0] = ep0r
let edges[1] = ep0f
let edges[2] = ep4r
let edges[3] = ep4f
let edges[4] = en0r
let edges[5] = en0f
let edges[6] = en4r
let edges[7] = en4f
let predrv_edge_ps = 1e12*vecmax(edges)
let predrv_d_cap_ff = 1e15*qd/vsup/2
let predrv_p_idd_ua = -1e6*ipp
let predrv_n_idd_ua = -1e6*ipn
print predrv_edge_ps predrv_delay_p_ps predrv_delay_n_ps predrv_skew_ps predrv_seg_skew_p_ps predrv_seg_skew_n_ps
let off = vector(10)
let off[0] = vecmax(v(gon0))
let off[1] = vecmax(v(gon1))
let off[2] = vecmax(v(gon2))
let off[3] = vecmax(v(gon3))
let off[4] = vecmax(v(gon4))
let off[5] = vsup-vecmin(v(gop0))
let off[6] = vsup-vecmin(v(gop1))
let off[7] = vsup-vecmin(v(gop2))
let off[8] = vsup-vecmin(v(gop3))
let off[9] = vsup-vecmin(v(gop4))
let predrv_off_gate_mv = 1000*vecmax(off)
print predrv_d_cap_ff predrv_p_idd_ua predrv_n_idd_ua predrv_off_gate_mv
.endc
.end
