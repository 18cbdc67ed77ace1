driver at power-up with the stack off and both legs of every pin selected
.include spice/regulators.sp
.include spice/stack_metal.sp
.include spice/driver.sp
.include benches/channel.sp

* SUPPLY THROUGH THE PACKAGE
vsupply vdd_board 0 {vdd}
rpkg_vdd vdd_board vdd_pkg 0.1
lpkg_vdd vdd_pkg vdd 1n
rpkg_vss vss vss_pkg 0.1
lpkg_vss vss_pkg 0 1n
iref vdd_board iref 10u

* REFERENCES, REGULATORS AND DECOUPLING
* Midpoint code 4 gives VDD/2.
xregulators iref vss vss vdd vm vr1 vr2 vdd vss regulators
xdecap vdd vss decap

* FINAL-STAGE LINES
* With no clock the final latches may hold any state. Every line high selects both legs of each pin and both
* load switches, so only stack_en keeps the rails apart.
vd d vss {vdd}
vdb db vss {vdd}
vh3 h3 vss {vdd}
vh2 h2 vss {vdd}
vh1 h1 vss {vdd}
vh0 h0 vss {vdd}
vs1 s1 vss {vdd}
vs2 s2 vss {vdd}
vstack_en stack_en vss 0

* AMMETERS
* VM, VR1 and VR2 reach the stack alone. VDD and VSS also feed the pre-drivers, so their leakage counts too.
vam_vdd vdd vdd_driver 0
vam_vm vm vm_driver 0
vam_vr1 vr1 vr1_driver 0
vam_vr2 vr2 vr2_driver 0
vam_vss vss_driver vss 0

* DRIVER, EVERY CODE AT 15
xdriver d db h3 h2 h1 h0 s1 s2
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd stack_en
+ vdd_driver vm_driver vr1_driver vr2_driver vss_driver txn_p txn_n txp_p txp_n driver
cw_txn_p txn_p vss 30f
cw_txn_n txn_n vss 30f
cw_txp_p txp_p vss 30f
cw_txp_n txp_n vss 30f

* CHANNELS
xpad_nrz_near txn_p txn_n pads
xchannel_nrz txn_p txn_n rxn_p rxn_n channel
xpad_nrz_far rxn_p rxn_n pads
xterm_nrz rxn_p rxn_n rx_term
xpad_pam_near txp_p txp_n pads
xchannel_pam txp_p txp_n rxp_p rxp_n channel
xpad_pam_far rxp_p rxp_n pads
xterm_pam rxp_p rxp_n rx_term

.nodeset v(vdd)={vdd} v(vss)=0
.nodeset v(vm)={vdd/2} v(vr1)={vdd/3} v(vr2)={vdd/6}
* KLU's operating point of the driver on these rails can end on a state with every pre-driver half on.
.control
op

* DRIVER CURRENTS BY RAIL
* Every conducting path through the stack ends on at least one rail other than VM, so a leg group or load switch
* left on shows on VDD, VR1, VR2 or VSS.
let stack_vdd_na = 1e9 * i(vam_vdd)
let stack_vm_na = 1e9 * i(vam_vm)
let stack_vr1_na = 1e9 * i(vam_vr1)
let stack_vr2_na = 1e9 * i(vam_vr2)
let stack_vss_na = 1e9 * i(vam_vss)
let rails = vector(5)
let rails[0] = abs(stack_vdd_na)
let rails[1] = abs(stack_vm_na)
let rails[2] = abs(stack_vr1_na)
let rails[3] = abs(stack_vr2_na)
let rails[4] = abs(stack_vss_na)
let powerup_leg_current_na = vecmax(rails)
print stack_vdd_na stack_vm_na stack_vr1_na stack_vr2_na stack_vss_na powerup_leg_current_na

* RAILS
let vs = v(vdd) - v(vss)
let powerup_vm_offset_mv = 1000 * (v(vm) - v(vss) - vs / 2)
let powerup_vr1_offset_mv = 1000 * (v(vr1) - v(vss) - vs / 3)
let powerup_vr2_offset_mv = 1000 * (v(vr2) - v(vss) - vs / 6)
let powerup_supply_ma = -1000 * i(vsupply)
print powerup_vm_offset_mv powerup_vr1_offset_mv powerup_vr2_offset_mv powerup_supply_ma
.endc
.end
