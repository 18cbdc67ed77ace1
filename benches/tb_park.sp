parked lane against a switched-off lane
.include spice/regulators.sp
.include spice/stack_metal.sp

* SUPPLIES AND STATIC GATES
vdd vdd 0 {vdd}
vss vss 0 0
vpmos_on pmos_on 0 0
vpmos_off pmos_off 0 {vdd}
vnmos_on nmos_on 0 {vdd}
vnmos_off nmos_off 0 0

* PAM4 SYMBOLS +3 +1 -1 -3, 1 NS EACH
vh3 h3 0 pulse(0 {vdd} 0 50p 50p 950p 4n)
vh2 h2 0 pulse(0 {vdd} 1n 50p 50p 950p 4n)
vh1 h1 0 pulse(0 {vdd} 2n 50p 50p 950p 4n)
vh0 h0 0 pulse(0 {vdd} 3n 50p 50p 950p 4n)
vouter outer 0 pulse({vdd} 0 1n 50p 50p 1950p 4n)
vinner inner 0 pulse(0 {vdd} 1n 50p 50p 1950p 4n)

* NRZ LANE PARKED ON 1
xstack_parked vdd vm_parked vr1_parked vr2_parked vss txn_p_parked txn_n_parked txp_p_parked txp_n_parked
+ pmos_on pmos_on pmos_on pmos_on pmos_off nmos_off nmos_off nmos_off nmos_off nmos_off
+ pmos_off pmos_off pmos_off pmos_off pmos_off nmos_on nmos_off nmos_on nmos_on nmos_off
+ h3 h3 h3 h3 nmos_off h0 h0 h0 h0 nmos_off
+ h2 h2 h2 h2 nmos_off h1 h1 h1 h1 nmos_off
+ h0 h0 h0 h0 nmos_off h3 h3 h3 h3 nmos_off
+ h1 h1 h1 h1 nmos_off h2 h2 h2 h2 nmos_off
+ outer outer outer outer nmos_off outer outer outer outer nmos_off
+ inner inner inner inner nmos_off
+ stack_metal
xregulators_parked iref_parked vss vss vdd vm_parked vr1_parked vr2_parked vdd vss regulators
iref_parked vdd iref_parked 10u
rload_nrz_parked txn_p_parked txn_n_parked 100
rload_pam_parked txp_p_parked txp_n_parked 100

* NRZ LANE SWITCHED OFF
xstack_off vdd vm_off vr1_off vr2_off vss txn_p_off txn_n_off txp_p_off txp_n_off
+ pmos_off pmos_off pmos_off pmos_off pmos_off nmos_off nmos_off nmos_off nmos_off nmos_off
+ pmos_off pmos_off pmos_off pmos_off pmos_off nmos_off nmos_off nmos_off nmos_off nmos_off
+ h3 h3 h3 h3 nmos_off h0 h0 h0 h0 nmos_off
+ h2 h2 h2 h2 nmos_off h1 h1 h1 h1 nmos_off
+ h0 h0 h0 h0 nmos_off h3 h3 h3 h3 nmos_off
+ h1 h1 h1 h1 nmos_off h2 h2 h2 h2 nmos_off
+ outer outer outer outer nmos_off outer outer outer outer nmos_off
+ inner inner inner inner nmos_off
+ stack_metal
xregulators_off iref_off vss vss vdd vm_off vr1_off vr2_off vdd vss regulators
iref_off vdd iref_off 10u
rload_nrz_off txn_p_off txn_n_off 100
rload_pam_off txp_p_off txp_n_off 100

* REGULATOR START
.ic v(vm_parked)={vdd/2} v(vr1_parked)={vdd/3} v(vr2_parked)={vdd/6}
.ic v(vm_off)={vdd/2} v(vr1_off)={vdd/3} v(vr2_off)={vdd/6}
.csparam vmid={vdd/2}
.control
tran 10p 60n
meas tran vm_parked_mean avg v(vm_parked) from=40n to=60n
meas tran vm_off_mean avg v(vm_off) from=40n to=60n
meas tran vm_parked_max max v(vm_parked) from=40n to=60n
meas tran vm_parked_min min v(vm_parked) from=40n to=60n
meas tran pam_parked avg v(txp_p_parked) from=56.5n to=56.9n
meas tran pam_parked_n avg v(txp_n_parked) from=56.5n to=56.9n
meas tran pam_off avg v(txp_p_off) from=56.5n to=56.9n
meas tran pam_off_n avg v(txp_n_off) from=56.5n to=56.9n
let vm_offset_parked_mv = 1000 * (vm_parked_mean - vmid)
let vm_offset_off_mv = 1000 * (vm_off_mean - vmid)
let vm_ripple_parked_mvpp = 1000 * (vm_parked_max - vm_parked_min)
let pam4_outer_parked_mv = 1000 * (pam_parked - pam_parked_n)
let pam4_outer_off_mv = 1000 * (pam_off - pam_off_n)
print vm_offset_parked_mv vm_offset_off_mv vm_ripple_parked_mvpp pam4_outer_parked_mv pam4_outer_off_mv
.endc
.end
