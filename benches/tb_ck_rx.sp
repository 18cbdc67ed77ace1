clock receiver duty cycle, skew and delay

vdd vdd 0 {vdd}

* BENCH CLOCK, 50 OHM SOURCES
vckp srcp 0 pulse(0 {vdd} 100p 40p 40p 460p 1n)
vckn srcn 0 pulse({vdd} 0 100p 40p 40p 460p 1n)
rsp srcp ckin_p 50
rsn srcn ckin_n 50

* RECEIVER AND ITS LOADS
xdut ckin_p ckin_n ck ckb vdd 0 ck_rx
cw_ck ck 0 10f
cw_ckb ckb 0 10f
xdiv ck ckb q qb vdd 0 div2
xbuf ck ckb y yb vdd 0 ckbuf

* next div2, ckbuf and wire on the divider, latch clock pins and wire on the buffer
cl_q q 0 11f
cl_qb qb 0 11f
cw_q q 0 10f
cw_qb qb 0 10f
cl_y y 0 56f
cl_yb yb 0 56f
cw_y y 0 30f
cw_yb yb 0 30f

.csparam vhalf={vdd/2}

.control
tran 1p 8n 0 2p
let vh = vhalf

* EDGES AFTER SETTLING
meas tran in_rise when v(ckin_p)=$&vh rise=1 td=5n > /dev/null
meas tran in_fall when v(ckin_p)=$&vh fall=1 td=5n > /dev/null
meas tran ck_rise when v(ck)=$&vh rise=1 td=5n > /dev/null
meas tran ck_fall when v(ck)=$&vh fall=1 td=$&ck_rise > /dev/null
meas tran ckb_fall when v(ckb)=$&vh fall=1 td=5n > /dev/null
meas tran ckb_rise when v(ckb)=$&vh rise=1 td=$&ckb_fall > /dev/null
meas tran ck_next when v(ck)=$&vh rise=1 td=$&ck_fall > /dev/null
meas tran ckb_next when v(ckb)=$&vh fall=1 td=$&ckb_rise > /dev/null

let ck_duty_error_ps = 1e12*max(abs(ck_fall - ck_rise - (ck_next - ck_rise)/2), abs(ckb_rise - ckb_fall - (ckb_next - ckb_fall)/2))
let ck_skew_ps = 1e12*max(abs(ck_rise - ckb_fall), abs(ck_fall - ckb_rise))
let ck_delay_ps = 1e12*max(ck_rise - in_rise, ck_fall - in_fall)
print ck_duty_error_ps ck_skew_ps ck_delay_ps
.endc
.end
