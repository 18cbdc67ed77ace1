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
     - 10 uA reference current of the bias that feeds the regulators
   * - zq_iref
     - in
     - 10 uA reference current of zq_bias, from a source of its own, not shared with iref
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

A disabled lane parks on a constant symbol (NRZ 1, PAM4 +3) with its legs conducting. Both lanes are parked while
calibration runs. Software can start a calibration in service through zq_ctrl: both lanes park on a word boundary,
the codes change while they are parked, and the lanes resume on a word boundary. A calibration that fails its
reference check or times out writes no codes and only sets its status, so the lanes resume on the codes they had. A
search that ends at code 0 or 15 keeps that code and flags it.

The logic's stack_en output is low through reset and for 8 word clocks after the logic leaves it, until the
gearboxes' reset symbols have reached the final stage, and then high while either lane is enabled. A mode write in
those 8 clocks sets the lane enables, and stack_en follows them once the clocks have passed. Whenever the logic's
stack_en rises, after reset or when a lane is enabled with both lanes off, both lanes stay parked for 256 word
clocks (2.048 us) and then resume on a word boundary. After reset that park falls inside the calibration that starts
by itself (zq_ctrl auto), which keeps both lanes parked for longer.

In mobstak_tx the driver's stack_en is tied to vdd, so the stack conducts whenever VDD is up and the logic's
stack_en output is not connected. Without a clock the serialiser latches can turn a pin's up and down legs on
together, and with both lanes disabled the parked legs still draw their current. Row ``powerup_leg_current`` is the
driver alone with stack_en driven low, and row ``stack_wake`` the driver alone with stack_en driven from low to
high.

zq_bias, the replicas and the comparator are powered only while a calibration runs (zq_status busy). A calibration
begins with a wake-up of 256 word clocks (2.05 us) and takes 4.8 to 7.8 us in all (bench ``zq``). While idle they
draw 0.8 to 34 nA at the locked corners, against 4.8 to 5.3 mA while calibrating (bench ``tb_zq_bias``), and the
comparator 1.4 to 9.6 nA (bench ``tb_comparator``). The source of zq_iref must saturate at VDD when zq_bias opens
its input, as a mirror output does. Sharing iref with the bias fails the calibration's reference check.

The legs' impedance rises with the die's temperature at fixed codes, so calibration holds near the temperature it ran
at. Recalibrate after every 30 C change of die temperature. Within 30 C of the calibration, every level stays within
6.43% of 50 ohm at every corner and mismatch sample (row ``impedance_drift``). The drift per degree at each locked
corner, from ``make impedance-temperature`` (largest change of one level, in percent of its calibrated value, no
mismatch):

.. list-table::
   :header-rows: 1

   * - Corner
     - Calibrated at
     - Drift
     - Worst error from -20 to 85 C
   * - tt
     - 25 C
     - 0.062 %/C
     - +4.55% at 85 C
   * - ss_hot
     - 85 C
     - 0.060 %/C
     - -7.54% at -20 C
   * - ss_cold
     - -20 C
     - 0.064 %/C
     - +6.72% at 85 C
   * - ff_cold
     - -20 C
     - 0.097 %/C
     - +8.55% at 85 C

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

The table gives the whole sign-off run inside the clean-clone ``.ci/run`` of 2026-12-22 on commit abc9112 (the
README's results table). Every bench that holds the output stack simulates its extracted netlist, and the other
blocks are schematics with estimated wire loads. The lane runs at the codes that the logic found on the model at
each corner. Rows whose figure starts with "model" come from the real-number model with parameters from block
simulations in the same run. Eye width is the span of sampling phases over which some threshold still separates the
two levels, the eye's widest opening. At the threshold midway between the two levels the outer PAM4 eyes are
narrower. Energy at tt is 8.18 pJ per aggregate bit, with zero bit errors at every corner over 381 bits. Output
impedance after calibration on transistors is within 4.7% of 50 ohm on every level at every corner and mismatch
sample (bench ``zq``), and every level's differential return loss is at least 13.9 dB from 1 to 500 MHz and 9.07 dB
from 500 MHz to 1 GHz. Every row below is met. The model's eyes agree with the transistors' within 3.58 to 10.1% on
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
     - Source
   * - PRBS7 bit errors, both lanes at once, every corner, transistors
     - <= 0 bits
     - 0
     - 0
     - 0
     - 0
     - schematic, extracted stack
   * - NRZ eye height at the far-end termination, differential
     - >= 280 mV
     - 631
     - 596
     - 596
     - 665
     - schematic, extracted stack
   * - NRZ eye width at the far-end termination
     - >= 0.6 UI
     - 0.945
     - 0.922
     - 0.898
     - 0.953
     - schematic, extracted stack
   * - Smallest PAM4 eye height at the far-end termination, differential
     - >= 40 mV
     - 147
     - 133
     - 133
     - 156
     - schematic, extracted stack
   * - Smallest PAM4 eye width at the far-end termination
     - >= 0.3 UI
     - 0.586
     - 0.547
     - 0.617
     - 0.641
     - schematic, extracted stack
   * - PAM4 level-separation mismatch ratio after impedance calibration, no level trim
     - >= 0.9
     - 0.955
     - 0.957
     - 0.946
     - 0.962
     - schematic, extracted stack
   * - Midpoint regulator ripple under PRBS7, peak to peak
     - <= 25 mV
     - 13.8
     - 15.2
     - 12.4
     - 13.4
     - schematic, extracted stack
   * - Source regulator ripple under PRBS7, peak to peak
     - <= 25 mV
     - 11.3
     - 12.5
     - 11.4
     - 11.7
     - schematic, extracted stack
   * - Sink regulator ripple under PRBS7, peak to peak
     - <= 25 mV
     - 10.9
     - 12.4
     - 10.7
     - 10.9
     - schematic, extracted stack
   * - Mean of VM less VDD/2 under PRBS7
     - -30 to 30 mV
     - -0.261
     - -0.438
     - -0.913
     - 0.179
     - schematic, extracted stack
   * - Peak-to-peak ripple of the die's VDD less its VSS under PRBS7, both lanes running
     - <= 50 mV
     - 38.7
     - 43.3
     - 39.3
     - 34.2
     - schematic, extracted stack
   * - Largest difference of model and transistor eye heights, as a share of the transistor figure
     - <= 20 %
     - 4.51
     - 9.15
     - 10.1
     - 3.58
     - model and transistors, extracted stack
   * - Settling margin of the 8:4 stage's inputs before its capturing edge, share of its 4 ns period
     - >= 25 %
     - 76.3
     - 46.8
     - 46.0
     - 90.8
     - schematic, extracted stack
   * - Settling margin of the 4:2 stage's inputs before its capturing edge, share of its 2 ns period
     - >= 25 %
     - 40.3
     - 37.4
     - 36.8
     - 42.4
     - schematic, extracted stack
   * - Settling margin of the final stage's inputs before its capturing edge, share of its 1 ns period
     - >= 25 %
     - 47.9
     - 46.8
     - 44.8
     - 48.8
     - schematic, extracted stack
   * - NRZ eye height estimated by the model
     - >= 280 mV
     - 634
     - 601
     - 600
     - 663
     - model, from blocks with the extracted stack
   * - Smallest PAM4 eye height estimated by the model
     - >= 40 mV
     - 140
     - 133
     - 130
     - 150
     - model, from blocks with the extracted stack
   * - PAM4 level-separation mismatch ratio estimated by the model
     - >= 0.9
     - 0.945
     - 0.945
     - 0.938
     - 0.949
     - model, from blocks with the extracted stack
   * - Worst difference of a leg's small-signal resistance from its V/I at codes 0, 8 and 15, every leg type
     - <= 3 %
     - 0.896
     - 0.658
     - 1.06
     - 0.848
     - schematic, extracted stack
   * - Largest difference of the current sourced by vreg_mid between PAM4 symbols, DC, pins into 100 ohm and the channel's copper
     - <= 0.2 mA
     - 0.0587
     - 0.0409
     - 0.0510
     - 0.0777
     - schematic, extracted stack
   * - Largest difference of the current drawn from VR1 or VR2 between PAM4 symbols, DC, pins into 100 ohm and the channel's copper
     - <= 0.1 mA
     - 0.0102
     - 0.00322
     - 0.00656
     - 0.0134
     - schematic, extracted stack
   * - VR1 less its reference with 2 mA drawn from vreg_src
     - -5 to 5 mV
     - 0.0728
     - 0.370
     - -1.12
     - -0.0360
     - schematic
   * - Smallest phase margin of vreg_src's loop at 0 (bleed alone), 0.25, 1.5 and 2 mA
     - >= 45 deg
     - 99.9
     - 94.2
     - 83.8
     - 114
     - schematic
   * - Smallest phase margin of vreg_snk's loop at 0 (standing current alone), 0.25, 1.5 and 2 mA
     - >= 45 deg
     - 65.6
     - 60.4
     - 57.3
     - 71.9
     - schematic
   * - Largest \|VM - VDD/2\| through a load swap from 1 mA sourced to 1 mA sunk and back, 2 ns edges
     - <= 30 mV
     - 16.0
     - 17.5
     - 14.1
     - 15.6
     - schematic
   * - Quality factor of the die supply resonance, from its half-power bandwidth
     - <= 2
     - 1.21
     - 1.09
     - 1.10
     - 1.39
     - schematic
   * - Mean of VM less VDD/2 with the NRZ lane parked and the PAM4 lane running
     - -30 to 30 mV
     - 1.68
     - 0.720
     - 1.43
     - 2.99
     - schematic, extracted stack
   * - Current of zq_bias and the replicas from every supply, rail and node source, zq_en low
     - <= 2000 nA
     - 10.4
     - 33.7
     - 0.785
     - 10.5
     - schematic
   * - Differential insertion loss of package and trace at 1 GHz
     - 2.85 to 3.15 dB
     - 3.00
     - 3.00
     - 3.00
     - 3.00
     - channel model
   * - PAM4 level-separation mismatch ratio, stretch, printed only
     - >= 0.96
     - 0.955
     - 0.957
     - 0.946
     - 0.962
     - schematic, extracted stack
   * - Model estimate of log10 BER at 2 mV rms noise and 10 ps rms jitter, stretch, printed only
     - <= -12
     - -82.5
     - -74.1
     - -82.8
     - -94.9
     - model, from blocks with the extracted stack
   * - Wrong or late (over 24 ns, three word clock cycles) decisions at 5 mV, both ends of the common-mode range, both swap states
     - <= 0 decisions
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - Largest error of the six replica feeds against the zq pin current (a third for the LSD feeds), nodes at their trip voltages
     - <= 1 %
     - 0.187
     - 0.191
     - 0.203
     - 0.249
     - schematic
   * - Cases of the reference pin check (200 ohm, open, short, 260 ohm) misjudged or within 5 mV of a limit
     - <= 0 cases
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - Bias lines of zq_bias more than 50 mV from their off rail, and the zq pin more than 1 mV from vss, zq_en low
     - <= 0 lines
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - Time from zq_en rising until the zq pin voltage and every feed current stay within 0.2% of their final values
     - <= 2048 ns
     - 981
     - 944
     - 924
     - 1007
     - schematic
   * - Largest excursion of a pre-driver output from its off level with stack_en low, code 15, toggling data
     - <= 50 mV
     - 0.00821
     - 0.00837
     - 0.00593
     - 0.00938
     - schematic, extracted stack
   * - Largest current into the driver alone, not mobstak_tx, from VDD, VM, VR1, VR2 or VSS (pre-drivers on VDD and VSS too), its stack_en driven low, no clock, every final-stage line high, codes 15
     - <= 10000 nA
     - 439
     - 1233
     - 1.58
     - 504
     - schematic, extracted stack
   * - Time from the driver's stack_en rising, the driver alone, until VR1, VR2 and VM stay within 5 mV of their final levels, one-period averages, PAM4 +3 -1 -3 +1 and NRZ 1 0 at 50 MBd
     - <= 2050 ns
     - 919
     - 1141
     - 960
     - 701
     - schematic, extracted stack

Rows judged at one corner, over mismatch samples or as a statistic are below, each with its worst figure and where it
occurred, from the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst (where)
     - Source
   * - Energy per aggregate bit at 6 Gb/s, serialisers, regulators and clock buffers included
     - <= 22 pJ/bit
     - 8.18 (tt)
     - schematic, extracted stack
   * - Largest output impedance error from 50 ohm on every level, after calibration, comparator offset included
     - <= 10 %
     - 4.67 (tt sample 3)
     - schematic, extracted stack
   * - Largest output impedance error from 50 ohm on every level 30 C from the calibration temperature, same codes
     - <= 10 %
     - 5.85 (tt sample 3)
     - schematic, extracted stack
   * - Worst differential return loss against 100 ohm from 1 to 500 MHz, every level, on the IP's rails
     - >= 10 dB
     - 13.9 (ss_hot sample 3)
     - schematic, extracted stack
   * - Worst differential return loss against 100 ohm from 500 MHz to 1 GHz, every level, on the IP's rails
     - >= 8 dB
     - 9.07 (ss_hot sample 3)
     - schematic, extracted stack
   * - Calibrations on transistors that raised a status or end bit or did not end with done, mismatch samples
     - <= 0 flags
     - 0 (tt sample 1)
     - schematic, extracted stack
   * - Calibration on transistors that raised a status or end bit or did not end with done, typical corner, no mismatch
     - <= 0 flags
     - 0 (tt)
     - schematic, extracted stack
   * - Calibration on the model that raised a status or end bit or did not end with done
     - <= 0 flags
     - 0 (tt)
     - model, from blocks with the extracted stack
   * - Largest output impedance error from 50 ohm on every level after calibration, typical corner, no mismatch
     - <= 10 %
     - 3.08 (tt)
     - schematic, extracted stack
   * - PAM4 level-separation mismatch ratio after impedance calibration, mismatch samples
     - >= 0.9
     - 0.938 (tt sample 1)
     - schematic, extracted stack
   * - Mean of VM less VDD/2 under PRBS7, mismatch samples
     - -30 to 30 mV
     - -1.11 (tt sample 3)
     - schematic, extracted stack
   * - Comparator input offset at 0.45 V common mode (LSD trip), swap 0, one sigma
     - <= 1.5 mV
     - 0.876 (tt, sigma of 20 samples)
     - schematic
   * - Comparator input offset at 0.2 V common mode, swap 0, one sigma
     - <= 1.5 mV
     - 0.911 (tt, sigma of 20 samples)
     - schematic
   * - Comparator input offset at VDD less 0.14 V of common mode, swap 0, one sigma
     - <= 1.5 mV
     - 1.33 (tt, sigma of 20 samples)
     - schematic
   * - Failed checks of the self-checking logic bench around the model
     - <= 0 checks
     - 0 (tt)
     - RTL and model
   * - Outputs unknown after reset in the Icarus reset test
     - <= 0 outputs
     - 0 (tt)
     - RTL

Plots
-----

.. image:: img/eye_nrz_ss_hot.png
   :alt: NRZ eye at the far end, ss_hot

.. image:: img/eye_pam4_ss_hot.png
   :alt: PAM4 eye at the far end, ss_hot

The eyes are bench ``lane`` at ss_hot, the slow corner with the smallest PAM4 eye, in the run of the tables above
(schematic with the extracted stack), folded at 128 points per UI in a window centred on the eye over the 127
compared symbols.

.. image:: img/return_loss.png
   :alt: differential return loss of every level against frequency at tt

The return loss is bench ``zq`` at tt in the run of the tables above (schematic with the extracted stack and the
IP's own rails), each level's differential impedance at the calibrated codes with the other lane on a static symbol,
against 100 ohm (``python3 -m mobstak.return_loss_plot`` on the run's folder). The mask of rows
``return_loss_low`` and ``return_loss_high`` (10 dB to 500 MHz, 8 dB to 1 GHz) has the shape of the usual
transmitter masks at half and whole Nyquist and is claimed as no standard's. The inner PAM4 levels are the lowest
towards 1 GHz, where the off HSD legs' inner nodes load both pins.

The HSD up legs went back to a standard nfet_01v8 with the isolated p-well on the pin, and the decoupling to MOS and
cap_mim_m3_1 alone (layout note, design failure notes). The table sets the clean-clone run on commit 303cc31 beside
the one on commit d0c05c3, which held a low-threshold HSD up switch and a second MIM layer. The return loss is
the worst level, corner and mismatch sample of each run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Now
   * - Smallest PAM4 eye height, tt and ss_cold (mV)
     - 146, 126
     - 142, 124
   * - RLM, tt and ss_cold
     - 0.957, 0.937
     - 0.965, 0.930
   * - Return loss 1 to 500 MHz and 500 MHz to 1 GHz (dB)
     - 15.4, 10.6
     - 13.9, 9.03
   * - Die supply ripple at ss_hot (mV)
     - 45.8
     - 44.2
   * - leg_linearity at ss_cold (%)
     - 1.79
     - 1.06
   * - Wiring on txp_p and txp_n, extraction (fF)
     - 281, 291
     - 429, 441

.. image:: img/bathtub.png
   :alt: bathtub of the model's BER estimate at ss_hot

The bathtub is the model's BER estimate at ss_hot against the sampling phase, with 2 mV rms of Gaussian noise and
10 ps rms of Gaussian jitter, from each lane's pulse at the calibrated codes (``make bathtub``, which runs bench
``blocks`` at ss_hot and ``python3 -m mobstak.bathtub`` on its model folder). It is an estimate, not a count: the
transistor lane compares 381 bits per corner. The estimate is open over 0.70 UI at 1e-12 on NRZ and 0.28 UI on
PAM4, from bench ``blocks`` at ss_hot in the run of the tables above.

.. image:: img/training_trace.png
   :alt: calibration codes against step on the model at ff_cold

The training trace is the calibration that the real sequencer runs on the model at ff_cold (``python3 -m
mobstak.training`` on the model parameters of bench ``blocks`` at ff_cold in the run of the tables above), codes
against decision.

Supply currents
---------------

Each lane's current is its rails' difference over two 50 ohm legs and the 100 ohm far end. The NRZ lane's current
flows from VDD into VM, and the PAM4 lane takes it from VM to VSS, so vreg_mid only sources the LSD current that
VR1's follower passes from VM. S1 and S2 copy the paths they stand in for, so every rail's current is the same for
every PAM4 symbol. The measured column is bench ``blocks`` at tt in the run of the tables above, DC at the
calibrated codes with the pins into 100 ohm and the channel's copper (schematic with the extracted stack).

.. list-table::
   :header-rows: 1

   * - Current
     - Path
     - Design
     - Measured at tt
   * - NRZ lane
     - VDD to VM through the pins
     - VDD/2 over 200 ohm, 4.5 mA
     - 4.42 mA (the stack's 5.84 mA from VDD and VM less vreg_mid's share)
   * - PAM4 HSD path (outer symbols)
     - VM to VSS through the pins
     - VDD/2 over 200 ohm, 4.5 mA
     -
   * - S2 (inner symbols)
     - VM to VSS, a copy of the whole HSD path
     - 4.5 mA
     -
   * - PAM4 LSD path (inner symbols)
     - VR1 to VR2 through the pins
     - VDD/6 over 200 ohm, 1.5 mA
     - 1.47 to 1.48 mA from VR1 on every symbol, LSD path or S1
   * - S1 (outer symbols)
     - VR1 to VR2, a copy of the LSD path
     - 1.5 mA
     -
   * - Sourced by vreg_mid
     - VM, through VR1's follower into the LSD path or S1
     - about 1.5 mA
     - 1.39 to 1.45 mA on every symbol
   * - Standing currents
     - VR1 to VSS (vreg_src) and VDD to VR2 (vreg_snk)
     - about 80 and 100 uA
     - 101 uA more in vreg_snk (``tb_vreg_snk`` at tt, 219 uA in the run of the tables above against 118 uA in
       ``signoff sim`` of the same bench on commit 0690eb3)

Energy
------

The lane takes 8.18 pJ per aggregate bit at tt (49.1 mW from 1.8 V over the compared window, run of the tables above,
schematic with the extracted stack). The numpy budget (``make budget``) counts every device of the netlists as
switching once per UI at its own load, so it is an upper bound for the pre-drivers. The measured column comes from a
copy of the lane deck at tt with an ammeter on each block's supply, run before S1 became a copy of the LSD path and
before the fast paths of vreg_src and vreg_snk, which add 157 uA at tt (their benches' quiescent current), and before
vreg_snk's standing current, which adds 101 uA; it is not part of the sign-off run.

.. list-table::
   :header-rows: 1

   * - Block
     - Budget (mW)
     - Measured at tt (mW)
   * - Pre-drivers
     - 45.3
     - 23.8
   * - Stack
     - 10.6
     - 8.5
   * - Regulators, bias and references
     - 0.7
     - 8.6
   * - Clocks
     - 2.4
     - 4.5
   * - Serialisers
     - 4.4
     - 1.4
   * - Sum of the blocks
     - 63.5 (10.6 pJ/bit)
     - 46.8
   * - Whole lane, sign-off run
     -
     - 49.1 (8.18 pJ/bit)

The regulators measure far above their budget because the budget counts the ladder, the bias and the amplifiers at
ten times their mirrored bias, while vreg_mid's class-A stage sinks a fixed 2.8 mA. The pre-drivers measure about
half their budget, because a PRBS7 line switches on about half of the UI. The blocks of the ammeter copy add up to
2.3 mW less than the whole lane of the sign-off run, which also holds the logic's output buffers and the decoupling's
leakage.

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
     - 88,594 um2 (213 by 416 um)
     -
   * - Wiring capacitance, txn_p and txn_n
     - 216 fF, 196 fF
     - none
   * - Wiring capacitance, txp_p and txp_n
     - 429 fF, 441 fF
     - none
   * - Wiring capacitance of the 75 gate nets
     - 5.6 to 72.8 fF, 15.0 fF median, 1.40 pF in all
     - 10 fF each, 0.75 pF in all
   * - Capacitance on VM, VR1 and VR2
     - 1.99 pF, 0.52 pF, 0.32 pF
     - none
   * - Metal between each leg and its port
     - 0.12 to 0.28 ohm (0.24 to 0.56%), by hand
     - none

The LSD source legs have their isolated p-wells on VR1, so their well junctions stay off the pins, while the HSD up
legs' wells sit on the pins and take about 138 fF of each PAM4 pin's total. The largest inner node of a PAM4 leg
(between switch and resistor) carries 91 fF of wiring, hsd_up's base, and the largest of an NRZ leg 213 fF,
nrz_dn's base. The 30 fF on each pin for the routing to the pads stays an estimate, because
the pads are not drawn. DRC (Magic's full rules and the kit's KLayout deck) and LVS (netgen) are clean in
``signoff run signoff/stack.toml``. Antenna and density rules were not run, and wire resistance was not extracted.
Every bench holds the estimated metal on the stack's pins (``spice/stack_metal.sp``), and every replica its
leg's metal four times over.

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
  keeps the small-signal impedance within 2% of V/I. The NRZ pull-down is an NMOS with its source and isolated
  p-well on VM, because a PMOS there has only VDD/2 of gate drive at ss_cold. The LSD source NMOS has its isolated p-well
  on VR1, which keeps its junction off the pins. The HSD up NMOS has its isolated p-well on the pin, so the body
  moves with the source and a standard switch keeps its small-signal impedance within 1% of V/I, at about 138 fF
  more on each PAM4 pin than a well on VR1.
- Regulator compensation. VM's regulator is one PMOS source loop with a series lag network on its gate, working
  against a fixed 2.8 mA sink mirrored from the bias, on 100 pF of MIM over 340 pF of MOS capacitance. A class-AB
  output with floating control needs two stacked PMOS gate voltages, which do not fit 1.71 V, and two separate loops
  handed over too slowly when the load reversed. The source and sink regulators each have a slow integrating
  amplifier for DC accuracy and a fast proportional path beside it (a 40 uA pair and a follower that drive the pass
  gate through the integrator's 9 pF), with 168 pF on the output. Without the fast path their output impedance rested
  on the pass device's 1/gm, 40 to 53 ohm near 4 MHz, in series with every inner PAM4 level. With it the peak is 10
  to 15 ohm at the locked corners, for 78 uA more each. The source regulator's pass device is an NMOS follower fed
  from VM with its body on VR1 in a deep n-well, because a PMOS from VM stays in weak inversion at ss_cold. With the
  driver's stack_en low, an 80 uA bleed keeps the follower on and about 100 uA from VDD keeps the sink regulator's
  pass device on, so both take up their load within 256 word clocks after it rises (row ``stack_wake``).
- Load control. The original sets S1 and S2 with a load-current code. In Mobstak S1 is a half-switch copy of the LSD
  path on the lsd_src and lsd_snk codes, with resistors standing for the far end and the channel's copper, and S2 a
  quarter-switch copy of the HSD path on the hsd_dn code. The calibrated legs vary by about 10% over corners, so a
  coarse code cannot follow them, while the copies follow whatever codes calibration finds. The current drawn from
  VM stays within 0.08 mA and from VR1 and VR2 within 0.014 mA between symbols at every locked and crossed corner.
- Die supply. The die's decoupling is about 0.72 nF undamped (10 by 2 um nfet_01v8 under cap_mim_m3_1) and 1.43 nF
  behind 1.2 ohm of res_high_po (10 by 4 um nfet_01v8 under cap_mim_m3_1), which damps the package resonance to a Q
  of 1.09 to 1.39 over the locked corners (run of the tables above) and the crossed corners (``signoff sim`` of
  bench ``tb_supply`` on commit ae45396). Its MOS gate area is
  0.216 mm2 with as much MIM above, against 0.173 mm2 when a second MIM layer was stacked over the first.

Known limits
------------

The open design items are listed in ``signoff/pending`` and described in the design failure notes. The lane's own
simulation takes 6 to 7 CPU minutes a corner, and the clean-clone ``.ci/run`` took 1739 s on 8 cores. Bench zq's
calibration transient takes 30,335 Newton iterations at tt against the 27,000 aimed at, because each of three
looser settings turned comparator decisions. The stack wake is judged with symbols at 50 MBd, and a faster pattern
is still open.
Only the output stack is drawn, so the other blocks' figures include no layout parasitics beyond the estimated wire
loads. The logic routes through the stock flow without a violation and meets setup and hold at the kit's slow and
fast Liberty corners, but the flow's own LVS does not work as installed, so the logic's layout has had no LVS or
DRC beyond the router's own checks. The decoupling is not drawn, so its area is an estimate from its gate and
plate areas.
