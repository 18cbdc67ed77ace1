Mobstak datasheet
=================

Mobstak sends a 2 Gb/s NRZ lane and a 4 Gb/s PAM4 lane at 2 GBd each from one 1.8 V supply. The NRZ driver works
between VDD and the midpoint VM, and the PAM4 driver works between VM and VSS, so the PAM4 lane runs on the NRZ lane's
current. Every figure comes from transistor simulation, with the output stack extracted from its layout and the other
blocks as schematics, or from the real-number model, and each table names its run.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.8 V, plus or minus 5%
   * - ck_p, ck_n
     - in
     - 1 GHz differential clock, full swing
   * - iref
     - in
     - 10 uA bias reference current
   * - txn_p, txn_n
     - out
     - NRZ lane, 50 ohm per pin, levels near 1.575 V and 1.125 V
   * - txp_p, txp_n
     - out
     - PAM4 lane, 50 ohm per pin, levels near 0.675, 0.525, 0.375 and 0.225 V
   * - zq
     - analog
     - 200 ohm reference resistor to vss, held at VDD/8 during calibration and undriven otherwise
   * - rst_n
     - in
     - asynchronous reset of the logic, active low
   * - clk_word
     - out
     - 125 MHz word clock
   * - nrz_word[15:0], pam_word[31:0]
     - in
     - user words on clk_word, bit 0 (NRZ) or bits 1:0 (PAM4, msb in bit 0) sent first
   * - reg_addr[3:0], reg_wdata[7:0], reg_we, reg_rdata[7:0]
     - in, out
     - register port on clk_word

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Contents
     - Reset
   * - 0
     - mode
     - [0] NRZ enable, [1] PAM4 enable, [2] NRZ user data, [3] PAM4 user data, [4] NRZ PRBS31, [5] PAM4 PRBS31
     - 0x03
   * - 1
     - load_current
     - [2:0] read and write only, no effect since S1 and S2 copy the paths that they stand in for
     - 5
   * - 2
     - midpoint
     - [2:0] VM code, VDD/2 at 4
     - 4
   * - 3 to 8
     - zq_code_nrz_up, _nrz_dn, _hsd_up, _hsd_dn, _lsd_src, _lsd_snk
     - [3:0] impedance code, written by calibration or by software while not busy
     - 8
   * - 9
     - zq_ctrl
     - [0] start (self-clearing), [1] calibrate once after reset
     - 0x02
   * - 10
     - zq_status
     - [0] done, [1] busy and calibration powered, [2] reference low (open or too large), [3] reference high
       (short), [4] time-out
     - 0
   * - 11
     - zq_end
     - [5:0] the search of that leg type ended at code 0 or 15 without crossing
     - 0

A disabled lane parks on a constant symbol (NRZ 1, PAM4 +3) with its legs conducting. The stack is off only when
both lanes are disabled. Both lanes are parked while calibration runs.

zq_bias, the replicas and the comparator are powered only while a calibration runs (zq_status busy). A calibration
begins with a wake-up of 256 word clocks (2.05 us) and takes 4.7 to 8.1 us in all (bench ``zq``). While idle they
draw 0.8 to 34 nA at the locked corners, against 4.8 to 5.3 mA while calibrating (bench ``tb_zq_bias``), and the
comparator 1.4 to 9.6 nA (bench ``tb_comparator``). The source of iref must saturate at VDD when zq_bias opens its
input, as a mirror output does.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.80 V
     - 25 C
     - typical
   * - ss_hot
     - slow
     - 1.71 V
     - 85 C
     - high
   * - ss_cold
     - slow
     - 1.71 V
     - -20 C
     - high
   * - ff_cold
     - fast
     - 1.89 V
     - -20 C
     - low

Measured figures
----------------

The table gives the whole sign-off run inside the clean-clone ``.ci/run`` of 2026-12-21 on commit 86833e1 (the
README's results table). Every bench that holds the output stack simulates its extracted netlist, and the other blocks
are schematics with estimated wire loads. The lane runs at the codes that the logic found on the model at each corner.
Rows whose figure starts with "model" come from the real-number model with parameters from block simulations in the
same run. Energy at tt is 8.14 pJ per aggregate bit, with zero bit errors at every corner over 381 bits. Output
impedance after calibration on transistors is within 6.9% of 50 ohm on every level at every corner and mismatch
sample (bench ``zq``). Every row below is met. The model's eyes agree with the transistors' within 6.0 to 13.0% on
the drawn stack, because the model takes each lane's pulse and the charge of every transition from a block deck of
the final stage, the pre-drivers and the extracted stack (the channel's ideal-source pulse gave 24.0 to 41.3%, see
the design failure notes).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - PRBS7 bit errors, both lanes at once, every corner, transistors
     - <= 0 bits
     - 0
     - 0
     - 0
     - 0
   * - NRZ eye height at the far-end termination, differential
     - >= 280 mV
     - 628
     - 587
     - 583
     - 654
   * - NRZ eye width at the far-end termination
     - >= 0.6 UI
     - 0.938
     - 0.906
     - 0.883
     - 0.945
   * - Smallest PAM4 eye height at the far-end termination, differential
     - >= 40 mV
     - 131
     - 101
     - 107
     - 127
   * - Smallest PAM4 eye width at the far-end termination
     - >= 0.3 UI
     - 0.539
     - 0.508
     - 0.508
     - 0.555
   * - PAM4 level-separation mismatch ratio after impedance calibration, no level trim
     - >= 0.9
     - 0.930
     - 0.918
     - 0.933
     - 0.940
   * - Midpoint regulator ripple under PRBS7, peak to peak
     - <= 25 mV
     - 15.2
     - 15.4
     - 12.9
     - 14.8
   * - Source regulator ripple under PRBS7, peak to peak
     - <= 25 mV
     - 22.2
     - 22.5
     - 21.2
     - 21.8
   * - Sink regulator ripple under PRBS7, peak to peak
     - <= 25 mV
     - 23.0
     - 24.7
     - 21.7
     - 22.1
   * - Mean of VM less VDD/2 under PRBS7
     - -30 to 30 mV
     - -0.153
     - -0.248
     - -0.888
     - 0.291
   * - Peak-to-peak ripple of the die's VDD less its VSS under PRBS7, both lanes running
     - <= 50 mV
     - 41.5
     - 46.5
     - 42.2
     - 37.6
   * - Largest difference of model and transistor eye heights, as a share of the transistor figure
     - <= 20 %
     - 9.31
     - 13.0
     - 8.40
     - 6.04
   * - Settling margin of the 8:4 stage's inputs before its capturing edge, share of its 4 ns period
     - >= 25 %
     - 76.5
     - 62.1
     - 61.5
     - 83.8
   * - Settling margin of the 4:2 stage's inputs before its capturing edge, share of its 2 ns period
     - >= 25 %
     - 40.4
     - 37.4
     - 36.8
     - 42.5
   * - Settling margin of the final stage's inputs before its capturing edge, share of its 1 ns period
     - >= 25 %
     - 47.9
     - 46.7
     - 45.0
     - 49.0
   * - NRZ eye height estimated by the model
     - >= 280 mV
     - 628
     - 592
     - 589
     - 648
   * - Smallest PAM4 eye height estimated by the model
     - >= 40 mV
     - 124
     - 114
     - 116
     - 135
   * - PAM4 level-separation mismatch ratio estimated by the model
     - >= 0.9
     - 0.922
     - 0.915
     - 0.929
     - 0.930
   * - Worst difference of a leg's small-signal resistance from its V/I at codes 0, 8 and 15, every leg type
     - <= 3 %
     - 0.907
     - 0.659
     - 1.46
     - 0.852
   * - Largest difference of the current sourced by vreg_mid between PAM4 symbols, DC, pins into 100 ohm and the channel's copper
     - <= 0.2 mA
     - 0.0764
     - 0.0326
     - 0.0435
     - 0.0654
   * - Largest difference of the current drawn from VR1 or VR2 between PAM4 symbols, DC, pins into 100 ohm and the channel's copper
     - <= 0.1 mA
     - 0.00364
     - 0.00588
     - 0.0137
     - 0.00927
   * - VR1 less its reference with 2 mA drawn from vreg_src
     - -5 to 5 mV
     - 0.0728
     - 0.370
     - -1.12
     - -0.0360
   * - Smallest phase margin of vreg_src's loop at 0.25, 1.5 and 2 mA
     - >= 45 deg
     - 71.1
     - 70.8
     - 72.4
     - 70.7
   * - Largest |VM - VDD/2| through a load swap from 1 mA sourced to 1 mA sunk and back, 2 ns edges
     - <= 30 mV
     - 16.0
     - 17.5
     - 14.1
     - 15.6
   * - Quality factor of the die supply resonance, from its half-power bandwidth
     - <= 2
     - 1.25
     - 1.10
     - 1.12
     - 1.45
   * - Mean of VM less VDD/2 with the NRZ lane parked and the PAM4 lane running
     - -30 to 30 mV
     - 2.05
     - 1.20
     - 2.51
     - 2.96
   * - Current of zq_bias and the replicas from every supply, rail and node source, zq_en low
     - <= 2000 nA
     - 10.4
     - 33.7
     - 0.785
     - 10.5
   * - Differential insertion loss of package and trace at 1 GHz
     - 2.85 to 3.15 dB
     - 3.00
     - 3.00
     - 3.00
     - 3.00

Layout
------

The output stack and its load switches are drawn (``layout/stack.tcl``, described in the layout note). The
other blocks are not drawn, so their figures carry the estimated wire loads of the SPICE levels. The stack's
figures below come from the layout: Magic extraction of ``build/layout/stack.gds`` with capacitance only, through
``layout/extract.tcl``, which is the netlist that every bench of the sign-off simulates.

.. list-table::
   :header-rows: 1

   * - Figure
     - Drawn stack
     - Estimate it replaced
   * - Area
     - 118,198 um2 (343 by 344 um)
     -
   * - Wiring capacitance, txn_p and txn_n
     - 195 fF, 193 fF
     - none
   * - Wiring capacitance, txp_p and txp_n
     - 480 fF, 450 fF
     - none
   * - Wiring capacitance of the 75 gate nets
     - 5.3 to 95.9 fF, 20.4 fF median, 2.05 pF in all
     - 10 fF each, 0.75 pF in all
   * - Capacitance on VM, VR1 and VR2
     - 2.90 pF, 0.76 pF, 0.31 pF
     - none

About 140 fF of each PAM4 pin's capacitance is the junction of the isolated p-well on the pin (under hsd_up and
lsd_src) to its deep n-well. The 30 fF on each pin for the routing to the pads stays an estimate, because the pads
are not drawn. DRC (Magic's full rules and the kit's KLayout deck) and LVS (netgen) are clean in
``signoff run signoff/stack.toml``. Antenna and density rules were not run, and wire resistance was not extracted.
The rails and buses add an estimated 0.4 to 1.1% to each leg's resistance, by hand from the sheet resistances.

Changes from the 28 nm original
-------------------------------

The design ports the stacked NRZ/PAM4 voltage-mode driver of the 28 nm dual-channel transmitter with current
recycling (journal volume 6, 2018) to SKY130. These changes were made and why:

- Supply and midpoint. The original runs from 1 V with VM at half of VDD, raised by its reference voltage to trade NRZ
  swing for PAM4 margin. Mobstak runs from 1.8 V with VM at VDD/2 and a 3-bit midpoint code in steps of about 1% of
  VDD. VM stays at half the supply because the NRZ and PAM4 swings are then matched, which gives VM's regulator the
  least current to carry.
- Rate. The original sends 7 Gb/s NRZ and 14 Gb/s PAM4 from a 3.5 GHz half-rate clock. A SKY130 inverter with a
  fan-out of four takes about 65 ps at tt, so Mobstak runs both lanes at 2 GBd from a 1 GHz half-rate clock, and its
  latch-mux and final stages still use about three quarters of their half period.
- Legs. The original trims its legs by hand through I2C. Mobstak gives every leg an always-on base and binary segments
  1, 2, 4 and 8, each a switch on the rail side in series with a res_high_po resistor on the pin side that takes 75% or
  more of the leg, and calibrates them against a 200 ohm reference resistor. The large resistor share keeps the
  impedance inside range over corners, because SKY130's switches are weak and vary widely, and the switch on the rail
  keeps the small-signal impedance within 1.5% of V/I. The NRZ pull-down is an NMOS with its source and isolated
  p-well on VM, because a PMOS there has only VDD/2 of gate drive at ss_cold. The HSD up and LSD source NMOS have their
  isolated p-wells on the pin.
- Regulator compensation. VM's regulator is one PMOS source loop with a series lag network on its gate, working
  against a fixed 2.8 mA sink mirrored from the bias, on 100 pF of MIM over 340 pF of MOS capacitance. A class-AB
  output with floating control needs two stacked PMOS gate voltages, which do not fit 1.71 V, and two separate loops
  handed over too slowly when the load reversed. The source and sink regulators use a single-stage amplifier with
  Miller compensation and about 100 pF on the output, which carries each PAM4 transition's charge above their 1 MHz
  crossover. The source regulator's pass device is an NMOS follower fed from VM with
  its body on VR1 in a deep n-well, because a PMOS from VM stays in weak inversion at ss_cold.
- Load control. The original sets S1 and S2 with a load-current code. In Mobstak S1 is a half-switch copy of the LSD
  path on the lsd_src and lsd_snk codes, with resistors standing for the far end and the channel's copper, and S2 a
  quarter-switch copy of the HSD path on the hsd_dn code. The calibrated legs vary by about 10% over corners, so a
  coarse code cannot follow them, while the copies follow whatever codes calibration finds. The current drawn from
  VM stays within 0.08 mA and from VR1 and VR2 within 0.014 mA between symbols at every locked and crossed corner.
- Die supply. The die's decoupling is about 0.7 nF undamped and 1.4 nF behind 1.2 ohm of res_high_po, MOS with both
  MIM layers above, which damps the package resonance to a Q of 1.1 to 1.45. Its MOS takes about 0.17 mm2.

Known limits
------------

The open design items are listed in ``signoff/pending`` and described in the design failure notes. The lane's own
simulation takes 13.5 to 16.3 CPU minutes against the 8 planned, and the clean-clone ``.ci/run`` took 2262 s against
the 30 minutes aimed at.
Only the output stack is drawn, so the other blocks' figures include no layout parasitics beyond the estimated wire
loads, and the logic has not been through the flow. The stacked MIM layers of the decoupling are not drawn, so their
design rules are not checked.
