die supply through the package with its decoupling
* PACKAGE
vsupply vdd_board 0 {vdd}
rpkg_vdd vdd_board vdd_pkg 0.1
lpkg_vdd vdd_pkg vdd 1n
rpkg_vss vss vss_pkg 0.1
lpkg_vss vss_pkg 0 1n

* DIE
xdecap vdd vss decap

* LOAD CURRENT
* The step stands for the swing of the lane's supply current between runs with and without transitions.
iprobe vdd vss dc 0 ac 1
iswing vdd vss pulse(0 {step_current} 5n 50p 50p 20n 100n)
.param step_current=5m

.control
* IMPEDANCE
ac dec 200 1meg 10g
let zmag = mag(v(vdd) - v(vss))
meas ac supply_peak_ohm max zmag
let near_peak = 0.999 * supply_peak_ohm
meas ac peak_frequency when zmag=near_peak rise=1 > /dev/null
let half_power = supply_peak_ohm / sqrt(2)
meas ac lower_edge when zmag=half_power rise=last to=peak_frequency > /dev/null
meas ac upper_edge when zmag=half_power fall=1 from=peak_frequency > /dev/null
let supply_resonance_mhz = 1e-6 * sqrt(lower_edge * upper_edge)
let supply_q = sqrt(lower_edge * upper_edge) / (upper_edge - lower_edge)
print supply_peak_ohm supply_resonance_mhz supply_q

* CURRENT STEP
tran 5p 50n
let die = v(vdd) - v(vss)
meas tran die_high max die from=4n to=50n > /dev/null
meas tran die_low min die from=4n to=50n > /dev/null
let die_supply_step_mvpp = 1000 * (die_high - die_low)
print die_supply_step_mvpp
.endc
.end
