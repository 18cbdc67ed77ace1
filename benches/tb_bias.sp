bias mirrors into regulator diode loads
xdut iref ib_mid ib_src ib_snk vdd 0 bias
vdd vdd 0 {vdd}
iref vdd iref 10u

* REGULATOR IB DIODES
vm_mid vdd sup_mid 0
vm_src vdd sup_src 0
vm_snk vdd sup_snk 0
xd_mid ib_mid ib_mid sup_mid vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 mult=10 m=10
xd_src ib_src ib_src sup_src vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 mult=10 m=10
xd_snk ib_snk ib_snk sup_snk vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 mult=10 m=10

* COMPLIANCE PROBE
xprobe iref_probe probe_mid probe_src probe_snk vdd 0 bias
iref_probe vdd iref_probe 10u
vprobe probe_mid 0 1
vhold_src probe_src 0 1
vhold_snk probe_snk 0 1
.csparam vsupply={vdd}

.control
op
let ib_mid_ua = 1e6 * i(vm_mid)
let ib_src_ua = 1e6 * i(vm_src)
let ib_snk_ua = 1e6 * i(vm_snk)
let ib_pin_v = v(ib_mid)
print ib_mid_ua ib_src_ua ib_snk_ua ib_pin_v

* OUTPUT 0.5 TO 1.2 V BELOW VDD
let vs = vsupply
let vlow = vs - 1.2
let vhigh = vs - 0.5
dc vprobe $&vlow $&vhigh 0.01
let ib_probe_ua = -1e6 * i(vprobe)
let ib_compliance_min_ua = minimum(ib_probe_ua)
let ib_compliance_max_ua = maximum(ib_probe_ua)
print ib_compliance_min_ua ib_compliance_max_ua
.endc
.end
