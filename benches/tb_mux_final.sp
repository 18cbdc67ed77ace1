mux_final at 1 GHz: clock to q, duty error, edge, bit order and supply current

.param period=1n

* BENCH INVERTER
.subckt tb_inv a y vdd vss wn=1 wp=2
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
.ends tb_inv

* SUPPLIES
* each device under test has its own supply so that its current is measured alone
vdd vdd 0 {vdd}
vpattern vdd_pattern 0 {vdd}
vrandom vdd_random 0 {vdd}

* CLOCK PAIR, 50 OHM SOURCES INTO INVERTERS
vckn srcn 0 pulse({vdd} 0 0.1n 50p 50p {period/2-50p} {period})
vckp srcp 0 pulse(0 {vdd} 0.1n 50p 50p {period/2-50p} {period})
rsn srcn ckin_n 50
rsp srcp ckin_p 50
xck ckin_n ck vdd 0 tb_inv wn=2 wp=4
xckb ckin_p ckb vdd 0 tb_inv wn=2 wp=4
cw_ck ck 0 10f
cw_ckb ckb 0 10f

* PATTERN DATA, 150 PS AFTER THE CLOCK SOURCE
* d0 alternates every cycle and d1 every two cycles, so all four q edges occur by the sixth cycle
vd0p s0p 0 pulse({vdd} 0 0.25n 50p 50p {period-50p} {2*period})
vd1p s1p 0 pulse({vdd} 0 0.25n 50p 50p {2*period-50p} {4*period})
xd0p s0p d0p vdd 0 tb_inv wn=1.26 wp=2.52
xd1p s1p d1p vdd 0 tb_inv wn=1.26 wp=2.52
xpattern d0p d1p ck ckb qp vdd_pattern 0 mux_final

* PRBS7 DATA
vd0r s0r 0 pwl(0 0 2.25n 0 2.3n {vdd} 3.25n {vdd} 3.3n 0 7.25n 0
+ 7.3n {vdd} 8.25n {vdd} 8.3n 0 10.25n 0 10.3n {vdd} 13.25n {vdd}
+ 13.3n 0 15.25n 0 15.3n {vdd} 16.25n {vdd} 16.3n 0)
vd1r s1r 0 pwl(0 {vdd} 2.25n {vdd} 2.3n 0 3.25n 0 3.3n {vdd} 4.25n {vdd}
+ 4.3n 0 7.25n 0 7.3n {vdd} 8.25n {vdd} 8.3n 0 11.25n 0
+ 11.3n {vdd} 13.25n {vdd} 13.3n 0 15.25n 0 15.3n {vdd})
xd0r s0r d0r vdd 0 tb_inv wn=1.26 wp=2.52
xd1r s1r d1r vdd 0 tb_inv wn=1.26 wp=2.52
xrandom d0r d1r ck ckb qr vdd_random 0 mux_final

* LOADS
* two pre-driver inputs of 6 fF each until the pre-driver is drawn, and wire
cpd_qp qp 0 12f
cpd_qr qr 0 12f
cw_qp qp 0 10f
cw_qr qr 0 10f

.csparam vhalf={vdd/2}
.csparam vlow={0.2*vdd}
.csparam vhigh={0.8*vdd}
.csparam tp={period}

.control
tran 2p 18n
let vh = vhalf
let vl = vlow
let vu = vhigh
compose prbs0 values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1
compose prbs1 values 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0

* CLOCK TO Q, EACH EDGE OF Q AFTER EACH EDGE OF CK
meas tran ck_rise2 when v(ck)=$&vh rise=1 td=1.75n > /dev/null
meas tran ck_rise3 when v(ck)=$&vh rise=1 td=2.75n > /dev/null
meas tran ck_fall4 when v(ck)=$&vh fall=1 td=4.25n > /dev/null
meas tran ck_fall5 when v(ck)=$&vh fall=1 td=5.25n > /dev/null
meas tran q_rise2 when v(qp)=$&vh rise=1 td=$&ck_rise2 > /dev/null
meas tran q_fall3 when v(qp)=$&vh fall=1 td=$&ck_rise3 > /dev/null
meas tran q_rise4 when v(qp)=$&vh rise=1 td=$&ck_fall4 > /dev/null
meas tran q_fall5 when v(qp)=$&vh fall=1 td=$&ck_fall5 > /dev/null
let delay_rise2 = q_rise2 - ck_rise2
let delay_fall3 = q_fall3 - ck_rise3
let delay_rise4 = q_rise4 - ck_fall4
let delay_fall5 = q_fall5 - ck_fall5
let slowest = max(max(delay_rise2, delay_fall3), max(delay_rise4, delay_fall5))
let fastest = min(min(delay_rise2, delay_fall3), min(delay_rise4, delay_fall5))
let mux_final_clk_to_q_ps = 1e12*slowest

* a pulse on q is stretched or shortened by the spread of the four delays
let mux_final_duty_error_ps = 1e12*(slowest - fastest)

* EDGES, 20 TO 80 PERCENT
meas tran rise_time trig v(qp) val=$&vl rise=1 td=$&ck_rise2 targ v(qp) val=$&vu rise=1 td=$&ck_rise2 > /dev/null
meas tran fall_time trig v(qp) val=$&vu fall=1 td=$&ck_rise3 targ v(qp) val=$&vl fall=1 td=$&ck_rise3 > /dev/null
let mux_final_edge_ps = 1e12*max(rise_time, fall_time)

* BIT ORDER
* q must show the captured d0 in the low half and d1 in the high half after it. Each half is sampled at its
* middle plus the slowest clock to q, because at ss the edge after the clock's fall reaches the fixed middle.
let mux_final_order_ok = 1
let cycle = 1
while cycle < 16
  let t0 = (cycle + 0.75)*tp + 0.1n + slowest
  let t1 = (cycle + 1.25)*tp + 0.1n + slowest
  meas tran sample0 find v(qr) at=$&t0 > /dev/null
  meas tran sample1 find v(qr) at=$&t1 > /dev/null
  if prbs0[cycle] = 1
    let mux_final_order_ok = mux_final_order_ok and (sample0 gt vu)
  else
    let mux_final_order_ok = mux_final_order_ok and (sample0 lt vl)
  end
  if prbs1[cycle] = 1
    let mux_final_order_ok = mux_final_order_ok and (sample1 gt vu)
  else
    let mux_final_order_ok = mux_final_order_ok and (sample1 lt vl)
  end
  if cycle < 6
    let expect0 = 1 - (cycle - 2*floor(cycle/2))
    let expect1 = (cycle - 4*floor(cycle/4)) lt 2
    meas tran sample0 find v(qp) at=$&t0 > /dev/null
    meas tran sample1 find v(qp) at=$&t1 > /dev/null
    let mux_final_order_ok = mux_final_order_ok and ((sample0 gt vh) eq expect0) and ((sample1 gt vh) eq expect1)
  end
  let cycle = cycle + 1
end

* SUPPLY CURRENT WITH PRBS7 DATA, SIXTEEN WHOLE CYCLES
meas tran random_charge integ i(vrandom) from=2n to=18n > /dev/null
let mux_final_supply_ua = -1e6*random_charge/16n

print mux_final_clk_to_q_ps mux_final_duty_error_ps mux_final_edge_ps mux_final_order_ok mux_final_supply_ua
.endc
.end
