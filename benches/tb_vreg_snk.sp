vreg_snk testbench
* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vdut vdd vdd_dut 0
vref ref_ideal 0 pwl(0 {vdd/6} 10u {vdd/6} 10.01u {vdd/6+1m})
rref ref_ideal ref 1
iref vdd iref 10u
xbias iref ib_mid ib_src ib vdd 0 bias
rmid_load vdd ib_mid 10k
rsrc_load vdd ib_src 10k

* LOAD
* 1.5 mA sunk plus alternating 0.5 mA pulses of 100 ps, one at each symbol edge of a 2 GBd lane
iload 0 vr2 1.5m
iplus 0 vr2 pulse(0 0.5m 10n 20p 20p 80p 1n)
iminus 0 vr2 pulse(0 -0.5m 10.5n 20p 20p 80p 1n)
iprobe 0 vr2 dc 0 ac 0
cw_vr2 vr2 0 5f

xdut ref vr2 sense ib vdd_dut 0 vreg_snk

* LOOP BREAK
* Shorted everywhere but in the loop-gain sweep, where the inductor opens the loop and vinject drives the sense
* input through the capacitor.
lbreak vr2 sense 1p
cinject sense inject 1a
vinject inject 0 dc 0 ac 0

.control
* OFFSET AGAINST LOAD
op
let vr2_offset_mv = (v(vr2) - v(ref)) * 1000
let iq_ua = i(vdut) * 1e6
print vr2_offset_mv iq_ua
alter iload dc=0.25m
op
let vr2_offset_low_load_mv = (v(vr2) - v(ref)) * 1000
print vr2_offset_low_load_mv
alter iload dc=2m
op
let vr2_offset_high_load_mv = (v(vr2) - v(ref)) * 1000
print vr2_offset_high_load_mv

* LOOP GAIN
* A meas that fails after a new analysis leaves no vector, and the list then drops that load silently, so the
* loads measured are counted and a short list stops the run.
alter lbreak = 1k
alter cinject = 1m
alter vinject ac = 1
set loads = ( 0 0.25m 1.5m 2m )
set margins = ( )
foreach load $loads
  alter iload dc=$load
  ac dec 20 100 1g
  let loop_gain = -v(vr2) / v(sense)
  let loop_magnitude = mag(loop_gain)
  let loop_phase = 180 + cph(loop_gain) * 180 / pi
  meas ac crossover when loop_magnitude=1 fall=1 > /dev/null
  meas ac margin find loop_phase when loop_magnitude=1 fall=1 > /dev/null
  echo load $load crossover $&crossover margin $&margin
  set margins = ( $margins $&margin )
end
if $#margins < $#loads
  echo error: phase margin measured at $#margins of $#loads loads
  quit 1
end
let vr2_phase_margin_deg = 180
foreach margin $margins
  if $margin < vr2_phase_margin_deg
    let vr2_phase_margin_deg = $margin
  end
end
print vr2_phase_margin_deg
alter lbreak = 1p
alter cinject = 1a
alter vinject ac = 0
alter iprobe ac = 1

* OUTPUT IMPEDANCE
alter iload dc=1.5m
ac dec 20 1k 10g
let zout = mag(v(vr2))
meas ac zout_peak_ohm max zout
meas ac zout_dc_ohm find zout at=1k
print zout_peak_ohm zout_dc_ohm

* PULSE TRAIN RIPPLE
tran 2p 40n
let early = time lt 20n
let ripple_mvpp = (vecmax(v(vr2) - early) - vecmin(v(vr2) + early)) * 1000
print ripple_mvpp

* REFERENCE STEP
alter @iplus[pulse] = [ 0 0 1 1p 1p 1p 1 ]
alter @iminus[pulse] = [ 0 0 1 1p 1p 1p 1 ]
alter iload dc=0.25m
tran 1n 14u
let before = time lt 10u
let vbase = vecmax(v(vr2) - 10 * (1 - before) - 10 * (time lt 9u))
let vfinal = vecmin(v(vr2) + 10 * (time lt 13.5u))
let vpeak = vecmax(v(vr2) - 10 * before)
let step_overshoot_low_load_pct = 100 * (vpeak - vfinal) / (vfinal - vbase)
print step_overshoot_low_load_pct
alter iload dc=2m
tran 1n 14u
let before = time lt 10u
let vbase = vecmax(v(vr2) - 10 * (1 - before) - 10 * (time lt 9u))
let vfinal = vecmin(v(vr2) + 10 * (time lt 13.5u))
let vpeak = vecmax(v(vr2) - 10 * before)
let step_overshoot_high_load_pct = 100 * (vpeak - vfinal) / (vfinal - vbase)
print step_overshoot_high_load_pct
.endc
.end
