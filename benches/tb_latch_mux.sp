latch_mux at 500 MHz: clock to q, setup, bit order and supply current

.param period=2n
.param tdat=0.2n

* BENCH INVERTER
.subckt tb_inv a y vdd vss wn=1 wp=2
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
.ends tb_inv

* SUPPLIES
* each device under test has its own supply so that its current is measured alone
vdd vdd 0 {vdd}
vsweep vdd_sweep 0 {vdd}
vrandom vdd_random 0 {vdd}

* CLOCK PAIR, 50 OHM SOURCES INTO INVERTERS
vckn srcn 0 pulse({vdd} 0 0.1n 50p 50p {period/2-50p} {period})
vckp srcp 0 pulse(0 {vdd} 0.1n 50p 50p {period/2-50p} {period})
rsn srcn ckin_n 50
rsp srcp ckin_p 50
xck ckin_n ck vdd 0 tb_inv wn=1 wp=2
xckb ckin_p ckb vdd 0 tb_inv wn=1 wp=2
cw_ck ck 0 10f
cw_ckb ckb 0 10f

* SWEPT DATA, EDGES tdat AFTER THE CLOCK SOURCE
* d0 alternates every cycle and d1 every two cycles, so all four q edges occur by the sixth cycle
vd0s s0s 0 pulse({vdd} 0 {0.1n+tdat} 50p 50p {period-50p} {2*period})
vd1s s1s 0 pulse({vdd} 0 {0.1n+tdat} 50p 50p {2*period-50p} {4*period})
xd0s s0s d0s vdd 0 tb_inv wn=0.84 wp=1.68
xd1s s1s d1s vdd 0 tb_inv wn=0.84 wp=1.68
xsweep d0s d1s ck ckb qs qbs vdd_sweep 0 latch_mux

* PRBS7 DATA
vd0r s0r 0 pwl(0 0 4.3n 0 4.35n {vdd} 6.3n {vdd} 6.35n 0 14.3n 0
+ 14.35n {vdd} 16.3n {vdd} 16.35n 0 20.3n 0 20.35n {vdd} 26.3n {vdd}
+ 26.35n 0 30.3n 0 30.35n {vdd} 32.3n {vdd} 32.35n 0)
vd1r s1r 0 pwl(0 {vdd} 4.3n {vdd} 4.35n 0 6.3n 0 6.35n {vdd} 8.3n {vdd}
+ 8.35n 0 14.3n 0 14.35n {vdd} 16.3n {vdd} 16.35n 0 22.3n 0
+ 22.35n {vdd} 26.3n {vdd} 26.35n 0 30.3n 0 30.35n {vdd})
xd0r s0r d0r vdd 0 tb_inv wn=0.84 wp=1.68
xd1r s1r d1r vdd 0 tb_inv wn=0.84 wp=1.68
xrandom d0r d1r ck ckb qr qbr vdd_random 0 latch_mux

* LOADS
* q into the next latch_mux and qb into a mux_final, both held transparent
xlqs qs 0 vdd 0 lqs_q lqs_qb vdd 0 latch_mux
xlqbs qbs 0 vdd 0 lqbs_q vdd 0 mux_final
xlqr qr 0 vdd 0 lqr_q lqr_qb vdd 0 latch_mux
xlqbr qbr 0 vdd 0 lqbr_q vdd 0 mux_final
cw_qs qs 0 5f
cw_qbs qbs 0 5f
cw_qr qr 0 5f
cw_qbr qbr 0 5f

.csparam vhalf={vdd/2}
.csparam vlow={0.2*vdd}
.csparam vhigh={0.8*vdd}
.csparam tp={period}
.csparam tnominal={tdat}

.control
let vh = vhalf
let vl = vlow
let vu = vhigh
compose prbs0 values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1
compose prbs1 values 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0

* SETUP SEARCH
* The first run is at the nominal data edge and also yields the other figures. The later runs
* bisect the data edge between the last passing and the first failing position.
let pass = tnominal
let fail = 0.7*tp + 13.7p
let trial = tnominal
let run = 0
let latch_mux_setup_margin_ps = 0
let latch_mux_order_ok = 1
let latch_mux_clk_to_q_ps = 0
let latch_mux_clk_to_qb_ps = 0
let latch_mux_supply_ua = 0
while run < 10
  alterparam tdat = $&trial
  reset
  if run = 0
    tran 5p 34n
  else
    tran 5p 14n
  end

  * output of the swept instance against the captured pattern
  let right = 1
  let cycle = 1
  while cycle < 6
    let expect0 = 1 - (cycle - 2*floor(cycle/2))
    let expect1 = (cycle - 4*floor(cycle/4)) lt 2
    let t0 = (cycle + 0.75)*tp + 0.1n
    let t1 = (cycle + 1.25)*tp + 0.1n
    meas tran sample0 find v(qs) at=$&t0 > /dev/null
    meas tran sample1 find v(qs) at=$&t1 > /dev/null
    if expect0 = 1
      let right = right and (sample0 gt vu)
    else
      let right = right and (sample0 lt vl)
    end
    if expect1 = 1
      let right = right and (sample1 gt vu)
    else
      let right = right and (sample1 lt vl)
    end
    let cycle = cycle + 1
  end

  if run = 0
    let latch_mux_order_ok = right

    * clock to q, each edge of q after each edge of ck
    meas tran ck_rise2 when v(ck)=$&vh rise=1 td=3.5n > /dev/null
    meas tran ck_rise3 when v(ck)=$&vh rise=1 td=5.5n > /dev/null
    meas tran ck_fall4 when v(ck)=$&vh fall=1 td=8.5n > /dev/null
    meas tran ck_fall5 when v(ck)=$&vh fall=1 td=10.5n > /dev/null
    meas tran q_rise2 when v(qs)=$&vh rise=1 td=$&ck_rise2 > /dev/null
    meas tran q_fall3 when v(qs)=$&vh fall=1 td=$&ck_rise3 > /dev/null
    meas tran q_rise4 when v(qs)=$&vh rise=1 td=$&ck_fall4 > /dev/null
    meas tran q_fall5 when v(qs)=$&vh fall=1 td=$&ck_fall5 > /dev/null
    meas tran qb_fall2 when v(qbs)=$&vh fall=1 td=$&ck_rise2 > /dev/null
    meas tran qb_rise3 when v(qbs)=$&vh rise=1 td=$&ck_rise3 > /dev/null
    meas tran qb_fall4 when v(qbs)=$&vh fall=1 td=$&ck_fall4 > /dev/null
    meas tran qb_rise5 when v(qbs)=$&vh rise=1 td=$&ck_fall5 > /dev/null
    let latch_mux_clk_to_q_ps = 1e12*max(max(q_rise2 - ck_rise2, q_fall3 - ck_rise3), max(q_rise4 - ck_fall4, q_fall5 - ck_fall5))
    let latch_mux_clk_to_qb_ps = 1e12*max(max(qb_fall2 - ck_rise2, qb_rise3 - ck_rise3), max(qb_fall4 - ck_fall4, qb_rise5 - ck_fall5))

    * PRBS7 instance, q against both inputs in order
    let cycle = 1
    while cycle < 16
      let t0 = (cycle + 0.75)*tp + 0.1n
      let t1 = (cycle + 1.25)*tp + 0.1n
      meas tran sample0 find v(qr) at=$&t0 > /dev/null
      meas tran sample1 find v(qr) at=$&t1 > /dev/null
      if prbs0[cycle] = 1
        let latch_mux_order_ok = latch_mux_order_ok and (sample0 gt vu)
      else
        let latch_mux_order_ok = latch_mux_order_ok and (sample0 lt vl)
      end
      if prbs1[cycle] = 1
        let latch_mux_order_ok = latch_mux_order_ok and (sample1 gt vu)
      else
        let latch_mux_order_ok = latch_mux_order_ok and (sample1 lt vl)
      end
      let cycle = cycle + 1
    end

    * supply current with PRBS7 data, sixteen whole cycles
    meas tran random_charge integ i(vrandom) from=2n to=34n > /dev/null
    let latch_mux_supply_ua = -1e6*random_charge/32n
  end

  if right
    let pass = trial

    * setup of the latest data edge in cycles 2 to 4
    meas tran cap2 when v(ck)=$&vh fall=1 td=4n > /dev/null
    meas tran cap3 when v(ck)=$&vh fall=1 td=6n > /dev/null
    meas tran cap4 when v(ck)=$&vh fall=1 td=8n > /dev/null
    meas tran d0_2 when v(d0s)=$&vh cross=1 td=4n > /dev/null
    meas tran d1_2 when v(d1s)=$&vh cross=1 td=4n > /dev/null
    meas tran d0_3 when v(d0s)=$&vh cross=1 td=6n > /dev/null
    meas tran d0_4 when v(d0s)=$&vh cross=1 td=8n > /dev/null
    meas tran d1_4 when v(d1s)=$&vh cross=1 td=8n > /dev/null
    let setup2 = cap2 - max(d0_2, d1_2)
    let setup3 = cap3 - d0_3
    let setup4 = cap4 - max(d0_4, d1_4)
    let latch_mux_setup_margin_ps = 1e12*min(min(setup2, setup3), setup4)
  else
    let fail = trial
  end
  let trial = (pass + fail)/2
  if (run = 0) and (right = 0)
    let run = 10
  end
  let run = run + 1
end

print latch_mux_clk_to_q_ps latch_mux_clk_to_qb_ps latch_mux_setup_margin_ps latch_mux_order_ok latch_mux_supply_ua
.endc
.end
