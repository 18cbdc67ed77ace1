lane logic through d_cosim into kit buffers
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/lib/sc_hd.spice
.include logic_bridge.sp
.param vdd=1.8
.temp 25

* SUPPLY
vdd vdd 0 {vdd}

* CLOCKS, 50 OHM SOURCES
* clk_ser rises at 2 ns and every 4 ns after, clk_word 2 ns after it every 8 ns.
vclk_ser clk_ser_source 0 pulse(0 {vdd} 2n 40p 40p 1.96n 4n)
rclk_ser clk_ser_source clk_ser 50
vclk_word clk_word_source 0 pulse(0 {vdd} 4n 40p 40p 3.96n 8n)
rclk_word clk_word_source clk_word 50

* RESET AND PARK
vrst rst_n 0 pwl(0 0 10n 0 10.1n {vdd})
vpark_nrz park_nrz 0 pwl(0 0 243n 0 243.1n {vdd})
vpark_pam park_pam 0 pwl(0 0 243n 0 243.1n {vdd})

* LOGIC AND BUFFERS
xlogic clk_ser clk_word rst_n park_nrz park_pam
+ nrz0 nrz1 nrz2 nrz3 nrz4 nrz5 nrz6 nrz7
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7
+ lsb0 lsb1 lsb2 lsb3 lsb4 lsb5 lsb6 lsb7
+ vdd 0 logic_bridge logic_delay=1n

* NEXT STAGE INPUTS
cl_nrz0 nrz0 0 5f
cl_nrz1 nrz1 0 5f
cl_nrz2 nrz2 0 5f
cl_nrz3 nrz3 0 5f
cl_nrz4 nrz4 0 5f
cl_nrz5 nrz5 0 5f
cl_nrz6 nrz6 0 5f
cl_nrz7 nrz7 0 5f
cl_msb0 msb0 0 5f
cl_msb1 msb1 0 5f
cl_msb2 msb2 0 5f
cl_msb3 msb3 0 5f
cl_msb4 msb4 0 5f
cl_msb5 msb5 0 5f
cl_msb6 msb6 0 5f
cl_msb7 msb7 0 5f
cl_lsb0 lsb0 0 5f
cl_lsb1 lsb1 0 5f
cl_lsb2 lsb2 0 5f
cl_lsb3 lsb3 0 5f
cl_lsb4 lsb4 0 5f
cl_lsb5 lsb5 0 5f
cl_lsb6 lsb6 0 5f
cl_lsb7 lsb7 0 5f

.csparam vhalf={vdd/2}
.control
* keeps the truncation tolerance that ngspice cuts to 1 for XSPICE devices
set xtrtol=7
set num_threads=1
tran 10p 280n
meas tran nrz6_first_rise_s when v(nrz6)=vhalf rise=1
linearize v(clk_ser) v(nrz0) v(nrz1) v(nrz2) v(nrz3) v(nrz4) v(nrz5) v(nrz6) v(nrz7) v(msb0) v(msb1) v(msb2) v(msb3) v(msb4) v(msb5) v(msb6) v(msb7) v(lsb0) v(lsb1) v(lsb2) v(lsb3) v(lsb4) v(lsb5) v(lsb6) v(lsb7)

* SAMPLE TIMES
* Cycle k is launched by the clk_ser edge at 2.02 ns + 4 ns k and read 3.5 ns later.
let step = 10e-12
let cycles = 70
let park_cycle = 60

* START
* Reset leaves every line low, and the first PRBS7 word has a one in symbol 6 of both lanes.
let start = -1
let k = 0
while k lt park_cycle
  let index = floor((2.02e-9 + 4e-9 * k + 3.5e-9) / step + 0.5)
  let high = 0
  foreach line nrz0 nrz1 nrz2 nrz3 nrz4 nrz5 nrz6 nrz7 msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 lsb0 lsb1 lsb2 lsb3 lsb4 lsb5 lsb6 lsb7
    if v($line)[$&index] gt vhalf
      let high = high + 1
    end
  end
  if start lt 0
    if high gt 0
      let start = k
    end
  end
  let k = k + 1
end

* PRBS7 REFERENCES
let n0 = 1
let n1 = 1
let n2 = 1
let n3 = 1
let n4 = 1
let n5 = 1
let n6 = 1
let p0 = 1
let p1 = 1
let p2 = 1
let p3 = 1
let p4 = 1
let p5 = 1
let p6 = 1
let nrz_bits_checked = 0
let nrz_bit_errors = 0
let pam_symbols_checked = 0
let pam_bit_errors = 0
let k = start
while k lt park_cycle
  let index = floor((2.02e-9 + 4e-9 * k + 3.5e-9) / step + 0.5)
  foreach symbol 0 1 2 3 4 5 6 7
    let bit = n6 + n5 - 2 * n6 * n5
    let n6 = n5
    let n5 = n4
    let n4 = n3
    let n3 = n2
    let n2 = n1
    let n1 = n0
    let n0 = bit
    let seen = v(nrz$symbol)[$&index] gt vhalf
    let nrz_bit_errors = nrz_bit_errors + (seen ne bit)
    let nrz_bits_checked = nrz_bits_checked + 1
    foreach line msb lsb
      let bit = p6 + p5 - 2 * p6 * p5
      let p6 = p5
      let p5 = p4
      let p4 = p3
      let p3 = p2
      let p2 = p1
      let p1 = p0
      let p0 = bit
      let seen = v($line$symbol)[$&index] gt vhalf
      let pam_bit_errors = pam_bit_errors + (seen ne bit)
    end
    let pam_symbols_checked = pam_symbols_checked + 1
  end
  let k = k + 1
end

* PARK
* Park holds NRZ on 1 and PAM4 on +3 (msb 1, lsb 0) from the fourth clk_ser edge after it is asserted.
let park_errors = 0
let k = park_cycle + 4
while k lt cycles - 1
  let index = floor((2.02e-9 + 4e-9 * k + 3.5e-9) / step + 0.5)
  foreach symbol 0 1 2 3 4 5 6 7
    let park_errors = park_errors + (v(nrz$symbol)[$&index] lt vhalf)
    let park_errors = park_errors + (v(msb$symbol)[$&index] lt vhalf)
    let park_errors = park_errors + (v(lsb$symbol)[$&index] gt vhalf)
  end
  let k = k + 1
end

* FIGURES
let logic_out_delay_ps = (tran1.nrz6_first_rise_s - 2.02e-9 - 4e-9 * start) * 1e12
let start_cycle = start
print start_cycle
print nrz_bits_checked nrz_bit_errors
print pam_symbols_checked pam_bit_errors
print park_errors
print logic_out_delay_ps
.endc
.end
