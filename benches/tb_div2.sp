divide-by-two chain and clock buffers from the 1 GHz bench clock

* SUPPLIES
* the load-only cells (fourth divider, word-clock buffer) sit on their own supply so that
* i(vcore) holds exactly ck_rx, three div2 and three ckbuf
vcore vdd 0 {vdd}
vload vddl 0 {vdd}

* BENCH CLOCK, 50 OHM SOURCES
vckp srcp 0 pulse(0 {vdd} 100p 40p 40p 460p 1n)
vckn srcn 0 pulse({vdd} 0 100p 40p 40p 460p 1n)
rsp srcp ckin_p 50
rsn srcn ckin_n 50

* 1 GHZ
xrx ckin_p ckin_n ck ckb vdd 0 ck_rx
cw_ck ck 0 10f
cw_ckb ckb 0 10f
xb0 ck ckb y0 yb0 vdd 0 ckbuf

* 500 MHZ
xd1 ck ckb q1 qb1 vdd 0 div2
cw_q1 q1 0 10f
cw_qb1 qb1 0 10f
xb1 q1 qb1 y1 yb1 vdd 0 ckbuf

* 250 MHZ
xd2 q1 qb1 q2 qb2 vdd 0 div2
cw_q2 q2 0 10f
cw_qb2 qb2 0 10f
xb2 q2 qb2 y2 yb2 vdd 0 ckbuf

* 125 MHZ
xd3 q2 qb2 q3 qb3 vdd 0 div2
cw_q3 q3 0 10f
cw_qb3 qb3 0 10f
xb3 q3 qb3 y3 yb3 vddl 0 ckbuf
xd4 q3 qb3 q4 qb4 vddl 0 div2

* SERIALISER CLOCK PINS, 14 LATCH_MUX AT 4 FF
cl_y0 y0 0 56f
cl_yb0 yb0 0 56f
cl_y1 y1 0 56f
cl_yb1 yb1 0 56f
cl_y2 y2 0 56f
cl_yb2 yb2 0 56f
cl_y3 y3 0 56f
cl_yb3 yb3 0 56f
cw_y0 y0 0 30f
cw_yb0 yb0 0 30f
cw_y1 y1 0 30f
cw_yb1 yb1 0 30f
cw_y2 y2 0 30f
cw_yb2 yb2 0 30f
cw_y3 y3 0 30f
cw_yb3 yb3 0 30f

* START-UP
* every divider starts balanced at mid-rail, so the period check also proves start-up
.ic v(xd1.s)={vdd/2} v(xd1.sn)={vdd/2} v(xd1.m)={vdd/2} v(q1)={vdd/2} v(qb1)={vdd/2}
.ic v(xd2.s)={vdd/2} v(xd2.sn)={vdd/2} v(xd2.m)={vdd/2} v(q2)={vdd/2} v(qb2)={vdd/2}
.ic v(xd3.s)={vdd/2} v(xd3.sn)={vdd/2} v(xd3.m)={vdd/2} v(q3)={vdd/2} v(qb3)={vdd/2}

.csparam vhalf={vdd/2}
.csparam vlow={0.2*vdd}
.csparam vhigh={0.8*vdd}

.control
tran 1p 32n 0 2p
let vh = vhalf
let vl = vlow
let vu = vhigh

* WORD CLOCK PERIOD
meas tran word_rise1 when v(q3)=$&vh rise=1 td=15n > /dev/null
meas tran word_rise2 when v(q3)=$&vh rise=2 td=15n > /dev/null
let div_period_error_ps = abs(word_rise2 - word_rise1 - 8n)*1e12

* DIVIDERS, TWO CLOCK EDGES EACH
set clocks = ( ck q1 q2 )
set outs = ( q1 q2 q3 )
set outbs = ( qb1 qb2 qb3 )
set halves = ( 0.5n 1n 2n )
let div2_clk_to_q_ps = 0
let div2_skew_ps = 0
let stage = 0
foreach clock $clocks
  let stage = stage + 1
  set out = $outs[$&stage]
  set outb = $outbs[$&stage]
  set half = $halves[$&stage]
  meas tran edge1_$out when v($clock)=$&vh rise=1 td=24n > /dev/null
  let next = edge1_$out + $half
  meas tran edge2_$out when v($clock)=$&vh rise=1 td=$&next > /dev/null
  let edge1 = edge1_$out
  let edge2 = edge2_$out
  meas tran q1_$out when v($out)=$&vh cross=1 td=$&edge1 > /dev/null
  meas tran qb1_$out when v($outb)=$&vh cross=1 td=$&edge1 > /dev/null
  meas tran q2_$out when v($out)=$&vh cross=1 td=$&edge2 > /dev/null
  meas tran qb2_$out when v($outb)=$&vh cross=1 td=$&edge2 > /dev/null
  let div2_clk_to_q_ps = max(div2_clk_to_q_ps, 1e12*max(q1_$out - edge1_$out, q2_$out - edge2_$out))
  let div2_skew_ps = max(div2_skew_ps, 1e12*max(abs(q1_$out - qb1_$out), abs(q2_$out - qb2_$out)))
end

* CLOCK BUFFERS, BOTH EDGES
set buffers = ( 0 1 2 )
set inputs = ( ck q1 q2 )
let ckbuf_delay_ps = 0
let ckbuf_skew_ps = 0
let ckbuf_edge_ps = 0
let stage = 0
foreach buffer $buffers
  let stage = stage + 1
  set input = $inputs[$&stage]
  set y = y$buffer
  set yb = yb$buffer
  meas tran in_rise_$y when v($input)=$&vh rise=1 td=24n > /dev/null
  meas tran in_fall_$y when v($input)=$&vh fall=1 td=24n > /dev/null
  let rise = in_rise_$y
  let fall = in_fall_$y
  meas tran y_rise_$y when v($y)=$&vh rise=1 td=$&rise > /dev/null
  meas tran yb_fall_$y when v($yb)=$&vh fall=1 td=$&rise > /dev/null
  meas tran y_fall_$y when v($y)=$&vh fall=1 td=$&fall > /dev/null
  meas tran yb_rise_$y when v($yb)=$&vh rise=1 td=$&fall > /dev/null
  let ckbuf_delay_ps = max(ckbuf_delay_ps, 1e12*max(y_rise_$y - in_rise_$y, y_fall_$y - in_fall_$y))
  let ckbuf_skew_ps = max(ckbuf_skew_ps, 1e12*max(abs(y_rise_$y - yb_fall_$y), abs(y_fall_$y - yb_rise_$y)))
  meas tran tr_$y trig v($y) val=$&vl rise=1 td=24n targ v($y) val=$&vu rise=1 td=24n > /dev/null
  meas tran tf_$y trig v($y) val=$&vu fall=1 td=24n targ v($y) val=$&vl fall=1 td=24n > /dev/null
  meas tran tr_$yb trig v($yb) val=$&vl rise=1 td=24n targ v($yb) val=$&vu rise=1 td=24n > /dev/null
  meas tran tf_$yb trig v($yb) val=$&vu fall=1 td=24n targ v($yb) val=$&vl fall=1 td=24n > /dev/null
  let ckbuf_edge_ps = max(ckbuf_edge_ps, 1e12*max(max(tr_$y, tf_$y), max(tr_$yb, tf_$yb)))
end

* SUPPLY CURRENT OVER ONE WORD CLOCK PERIOD
meas tran clock_charge integ i(vcore) from=$&word_rise1 to=$&word_rise2 > /dev/null
let clock_supply_ua = -1e6*clock_charge/8n

print div2_clk_to_q_ps div2_skew_ps ckbuf_delay_ps ckbuf_skew_ps ckbuf_edge_ps div_period_error_ps clock_supply_ua
.endc
.end
