onehot decoder: every ordered pair of Gray states, settling and decode

* BENCH INVERTER
.subckt tb_inv a y vdd vss wn=1 wp=2
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
.ends tb_inv

vdd vdd 0 {vdd}

* INPUTS
* Gray states 0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 0 (2 msb + lsb), one every 2 ns, so every
* ordered pair of states occurs once. The inverters stand in for latch_mux outputs.
vmsb smsb 0 pwl(0 {vdd} 8.1n {vdd} 8.15n 0 10.1n 0 10.15n {vdd} 12.1n {vdd}
+ 12.15n 0 14.1n 0 14.15n {vdd} 18.1n {vdd} 18.15n 0 20.1n 0
+ 20.15n {vdd} 22.1n {vdd} 22.15n 0 32.1n 0 32.15n {vdd})
vlsb slsb 0 pwl(0 {vdd} 4.1n {vdd} 4.15n 0 6.1n 0 6.15n {vdd} 12.1n {vdd}
+ 12.15n 0 18.1n 0 18.15n {vdd} 20.1n {vdd} 20.15n 0 24.1n 0
+ 24.15n {vdd} 28.1n {vdd} 28.15n 0 32.1n 0 32.15n {vdd})
xmsb smsb msb vdd 0 tb_inv wn=1.26 wp=2.52
xlsb slsb lsb vdd 0 tb_inv wn=1.26 wp=2.52
cw_msb msb 0 5f
cw_lsb lsb 0 5f

xdut msb lsb h3 h2 h1 h0 s1 s2 vdd 0 onehot

* LOADS
* each output into a latch_mux data input held transparent, and wire
xl32 h3 h2 vdd 0 l32_q l32_qb vdd 0 latch_mux
xl10 h1 h0 vdd 0 l10_q l10_qb vdd 0 latch_mux
xls s1 s2 vdd 0 ls_q ls_qb vdd 0 latch_mux
cw_h3 h3 0 5f
cw_h2 h2 0 5f
cw_h1 h1 0 5f
cw_h0 h0 0 5f
cw_s1 s1 0 5f
cw_s2 s2 0 5f

.csparam vhalf={vdd/2}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}

.control
tran 2p 34n
let vh = vhalf
let vl = vlow
let vu = vhigh
compose msbs values 0 0 0 0 1 0 1 0 0 1 0 1 1 1 1 1 0
compose lsbs values 0 0 1 0 0 0 1 1 1 0 1 1 0 0 1 1 0

let onehot_ok = 1
let onehot_delay_ps = 0
let step = 1
while step < 17
  let start = 2n*step + 0.1n
  let stop = start + 1.9n
  let m = msbs[step]
  let l = lsbs[step]
  let mold = msbs[step - 1]
  let lold = lsbs[step - 1]

  * latest input crossing
  let input_edge = start
  if m ne mold
    meas tran msb_edge when v(msb)=$&vh cross=1 td=$&start > /dev/null
    let input_edge = max(input_edge, msb_edge)
  end
  if l ne lold
    meas tran lsb_edge when v(lsb)=$&vh cross=1 td=$&start > /dev/null
    let input_edge = max(input_edge, lsb_edge)
  end

  * expected outputs, new and old state
  let new_h0 = (1 - m)*(1 - l)
  let new_h1 = (1 - m)*l
  let new_h2 = m*l
  let new_h3 = m*(1 - l)
  let new_s1 = 1 - l
  let new_s2 = l
  let old_h0 = (1 - mold)*(1 - lold)
  let old_h1 = (1 - mold)*lold
  let old_h2 = mold*lold
  let old_h3 = mold*(1 - lold)
  let old_s1 = 1 - lold
  let old_s2 = lold

  * last crossing of every output that changes, and the level at the end of the step
  let high_count = 0
  foreach out h0 h1 h2 h3 s1 s2
    if new_$out ne old_$out
      meas tran settle when v($out)=$&vh cross=last from=$&start to=$&stop > /dev/null
      let onehot_delay_ps = max(onehot_delay_ps, 1e12*(settle - input_edge))
    end
    meas tran level find v($out) at=$&stop > /dev/null
    if new_$out = 1
      let onehot_ok = onehot_ok and (level gt vu)
    else
      let onehot_ok = onehot_ok and (level lt vl)
    end
  end
  foreach out h0 h1 h2 h3
    meas tran level find v($out) at=$&stop > /dev/null
    let high_count = high_count + (level gt vh)
  end
  let onehot_ok = onehot_ok and (high_count eq 1)
  let step = step + 1
end

print onehot_delay_ps onehot_ok
.endc
.end
