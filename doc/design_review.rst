Design review
=============

The plan was reviewed twice before design work, by readers who had only the requirements and the plan. Both
reviews worked cases by hand and ran no simulation. The first transistor lane was then read as netlists, benches
and waveforms, which gave findings L1 to L8. Each finding that held is listed below with the fix that went into the
design and the run or test that covers it. Where the covering part is not built yet, the row says so and the item
stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - An NRZ eye of 550 mV implies a sampled cursor near 0.81, which leaves a peak-distortion PAM4 eye of about
       67 mV at tt and 52 mV at ss_cold, not the 150 mV first budgeted.
     - high
     - Eye budget rebuilt from the channel's own pulse response. A one-tap post-cursor de-emphasis goes into the PAM4
       legs before layout if any corner's smallest PAM4 eye falls below 80 mV.
     - Bench ``blocks`` prints the peak-distortion budget from the channel model (``budget_pam4_eye_mv``). Bench
       ``lane`` prints the measured smallest PAM4 eye at every corner it runs (row ``pam4_eye_height``).
   * - DR2
     - A half-rate one-hot encoder before the final mux settled 420 ps after the 1 GHz edge at ss_cold, and Gray
       steps from separate MSB and LSB trees glitched the one-hot lines.
     - high
     - Encoder moved to quarter rate between the 8:4 and 4:2 stages (S1 = not LSB, S2 = LSB). All six PAM4 lines pass
       identical 4:2 and final stages.
     - ``ser_pam`` level. Bench ``lane`` prints ``settle_84_pct``, ``settle_42_pct`` and ``settle_final_pct`` at every
       corner it runs (rows ``prbs_corners``).
   * - DR3
     - A pull-down replica balanced against the calibrated pull-up replica trips at twice the service current density,
       so NRZ pull-down and HSD down end 11 to 29% off in service.
     - high
     - Current-mode calibration against the zq resistor at each leg's own service current density and Vds.
     - Bench ``zq`` calibrates the six leg types through zq_bias, the replicas, the comparator and the real
       sequencer, then measures every level small-signal. Row ``impedance`` (four corners, three mismatch samples).
   * - DR4
     - A base of exactly 50 ohm at ff_cold saturates the search, and restoring code 8 then gives about 33 ohm. At ss_hot
       a saturated NRZ pull-down stays near 62 ohm.
     - high
     - Base sized for 56 ohm or more at ff_cold, code 15 for 45 ohm or less at ss. A saturated search keeps its end
       code and sets a status bit.
     - Bench ``blocks`` prints every leg's V/I at every code at every corner. Row ``impedance`` at ff_cold, ss_hot
       and ss_cold. The sequencer testbench (``tb_zq_seq``) and bench ``logic`` cover a search that ends at either
       code without crossing, an open, a shorted and a 260 ohm resistor.
   * - DR5
     - Trip references from the VDD ladder amplify tap error by 4 to 8 into impedance error.
     - high
     - Each trip compares a drop with a quarter tap across the leg's own rails (gain of 1).
     - zq_replica compares each replica node with a quarter tap of four matched units across that leg's own rails.
       Row ``impedance``.
   * - DR6
     - The NRZ pull-up replica node reaches 1.654 V at ff_cold, above a 1.6 V comparator input range.
     - medium
     - Comparator with complementary input pairs, common mode 0.2 to 1.75 V.
     - Rows ``comparator_decides`` (both ends of the common-mode range, both swap states, every corner),
       ``comparator_offset_low`` and ``comparator_offset_high``, and row ``impedance`` at ff_cold.
   * - DR7
     - Calibrating the NRZ pull-down pushes the replica current into VM, which a source-only vreg_mid cannot absorb.
     - medium
     - vreg_mid is class AB and sources and sinks 2.5 mA DC at every corner.
     - Bench ``tb_vreg_mid`` prints VM's offset at -2.5, 0, +1.5 and +2.5 mA, and row ``vm_handoff`` holds VM within
       30 mV through a swap from sourcing to sinking 1 mA. Bench ``zq`` feeds VM, VR1 and VR2 from bench sources,
       so it does not show VM during the NRZ pull-down step.
   * - DR8
     - RLM falls to 0.87 inside the plan's own tolerances (VR1 - VR2 14 mV low, HSD and LSD legs split by 9%).
     - medium
     - Offset sigma of vreg_src and vreg_snk set to 1.5 mV by sizing. A locked mismatch row on RLM.
     - Benches ``tb_vreg_src`` and ``tb_vreg_snk`` with ``--samples 3``. Rows ``rlm`` and ``rlm_mismatch`` on bench
       ``lane``.
   * - DR9
     - The plan's formula 3 min(gap) / (top - bottom) reports 0.947 where the ES form gives 0.895.
     - medium
     - RLM is computed as min(3 ES1, 3 ES2, 2 - 3 ES1, 2 - 3 ES2) from the four level means.
     - ``tests/test_measure.py`` checks the 0.895 case with the inner levels high and low, in both orders.
   * - DR10
     - The small-signal impedance of a weak switch exceeds its V/I by up to 22% on the NRZ pull-down at ss_cold.
     - medium
     - Resistor share at least 70% on the NRZ pull-down and HSD up legs and 60% elsewhere, switch Vds below 20% of its
       overdrive at ss_cold.
     - Bench ``tb_stack`` prints the resistor share and the small-signal against V/I error of every leg.
   * - DR11
     - Mismatch samples at every corner would take CI to 260 CPU minutes.
     - low
     - Lane run aimed at 8 CPU minutes with 40 UI before the compared symbols. Rows with samples run at tt only.
       The calibration fault is judged on a typical-corner row of bench ``zq`` and the model fault on bench
       ``blocks``, so neither reruns the lane.
     - Bench ``lane`` prints its own CPU time (``cpu_s``), which is still above the aim (see L8). ``.ci/run`` prints
       the wall time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - Disabling one lane removes its share of the stack current. With the NRZ lane off, the PAM4 side still draws
       6 mA from VM and vreg_mid can source only 2.5 mA, so VM collapses.
     - high
     - A disabled lane is parked on a constant symbol (NRZ 1, PAM4 +3) with its legs and load switches still
       conducting. The stack is turned off only when both lanes are disabled.
     - Bench ``tb_park`` and the project's row ``parked_vm_offset``: with the NRZ lane parked VM stays within 30 mV
       of VDD/2 at every corner, and with the NRZ legs switched off it drops by 98 mV at tt. The park inputs of
       ``tx_logic`` follow the lane enables of the mode register, and bench ``logic`` parks and unparks each lane
       while the other runs, on the model. A whole transistor lane with one lane parked is not run, because a lane run
       costs about half an hour of CPU.
   * - R2-2
     - The 8:4 stage captured the logic's outputs 2 ns after launch, which leaves 1 ns for the routed clock tree,
       flop and output buffer. At the slow corner those take about 1.6 ns.
     - high
     - The logic launches on the inverted 250 MHz clock and the 8:4 stage captures a full cycle (4 ns) later. The lane
       bench delays the logic's outputs by a routed clock-to-output budget (1.0 ns tt, 2.2 ns ss, 0.4 ns ff). Inside
       the logic the gearboxes take each word 6 ns after its edge and the word domain is released 6 ns before one,
       which the SDC states as multicycle paths beside their reasons.
     - The project's row ``settle_84`` on bench ``lane`` (25% or more at every corner, 46% at ss_cold). Bench
       ``flow`` times the outputs against that capture edge and meets rows ``setup_slack`` and ``hold_slack`` at its
       slow and fast corners (see the note on the logic through the stock flow).
   * - R2-3
     - The reference check compares the regulated zq pin voltage, so a 260 ohm resistor passes and calibration ends
       30% off with no flag.
     - high
     - The check becomes a window on the mirrored zq current, with limits scaled from iref.
     - Rows ``zq_pin_check`` (200 ohm, open, short and 260 ohm, each at least 5 mV from the limit it must pass or
       fail) and ``logic_bench`` (each failing reference ends with its flag and leaves the codes as they were).
   * - R2-4
     - A 3-sigma comparator offset of 9 mV pushes the LSD search past code 15 at ss, leaving the leg 10% low.
     - medium
     - Comparator offset sigma of 1.5 mV or less, so both edges of the offset band stay inside the code range.
     - Rows ``comparator_offset``, ``comparator_offset_low`` and ``comparator_offset_high`` (sigma of 20 samples at
       tt, 1.5 mV or less).

Review of the first lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With the switch between its resistor and the pin, the pin is the switch's source, so the leg works as a source
       follower and its resistor only counts as R gds / (gm + gmb + gds). nrz_dn and hsd_up came out 16% below V/I
       at ss_cold whatever their resistor share.
     - high
     - Every switch sits on its rail with the resistor on the pin. nrz_dn is an NMOS with source and isolated p-well
       on VM. hsd_up and lsd_src first had their isolated p-well on the pin, which cancels the remaining movement.
       lsd_src's well is now on VR1, which keeps its junction off the pins. hsd_up's well stays on the pin, because
       a standard switch with a fixed body read 7.0% at ss_cold (see R0).
     - Row ``leg_linearity`` on bench ``blocks`` (worst dV/dI against V/I at codes 0, 8 and 15, every leg type),
       row ``impedance``.
   * - L2
     - Fixed-resistor load switches let the VM current move by 0.7 to 0.9 mA between inner and outer symbols at
       ss_hot and ff_cold.
     - high
     - S2 is a quarter-switch copy of the whole HSD path on the hsd_dn code, and S1 a half-switch copy of the LSD
       path on the lsd_src and lsd_snk codes (C7).
     - Row ``vm_current_step`` on bench ``blocks``, rows ``vm_ripple`` and ``model_rlm``.
   * - L3
     - vreg_src's PMOS pass from VM stayed in weak inversion at ss_cold, 43 mV low at 2 mA.
     - high
     - NMOS follower from VM with its body on VR1 in a deep n-well, gate near 1.4 V at ss_cold.
     - Rows ``vr1_error_2ma`` and ``vr1_phase_margin`` on bench ``tb_vreg_src``.
   * - L4
     - vreg_mid's two loops handed over slowly, so VM moved by 0.3 to 0.8 V when the load reversed.
     - high
     - One PMOS source loop against a fixed 2.8 mA sink mirrored from the bias (class A), so nothing hands over.
     - Row ``vm_handoff`` on bench ``tb_vreg_mid``. A 200 uA amplifier tail with a wider mirror load holds it at
       the crossed corners too (see the crossed corners).
   * - L5
     - The package's 2 nH loop and 0.25 nF of undamped decoupling resonated near 220 MHz with a Q of about 14, and
       the die's VDD-VSS moved by 170 to 200 mV under PRBS7.
     - high
     - A damped bank behind res_high_po. After ammeters on every block showed the pre-drivers' PRBS7 current
       carrying 80 of 88 mV, both banks grew to about 0.7 nF undamped and 1.4 nF behind 1.2 ohm. Since R0 they are MOS
       with cap_mim_m3_1 above on shorter gates, Q 1.09 to 1.39.
     - Row ``supply_q`` on bench ``tb_supply``, row ``die_supply_ripple`` on bench ``lane``.
   * - L6
     - The 4:2 and final stages settled only 21% and 18% of their periods before capture at ss_cold.
     - medium
     - The 4:2 and final stage clocks are delayed by two and four copies of the clock receiver, which keeps the final
       clock's duty cycle.
     - Rows ``settle_42`` and ``settle_final`` on bench ``lane``, bench ``serialiser`` at the crossed corners.
   * - L7
     - The eye was folded on a grid fixed from the start of the compared window, so an eye centred near its edge was
       cut (NRZ width printed 0.56 to 0.59 UI).
     - high
     - The eye is folded at 128 points per UI between two mean crossings of the middle threshold and never wraps.
       The eye plots use the same window.
     - Measurement tests that move a known eye across the grid's edge, rows ``nrz_eye_width`` and
       ``pam4_eye_width``.
   * - L8
     - The whole lane's operating point took about 6 CPU minutes, and the lane about 20.
     - medium
     - The lane starts with uic from the operating point of its analog part and a 2 ns settling run of its clocks and
       serialisers, each on a smaller deck, with a 20 ps step limit. The operating point now takes about one CPU
       minute, but the lane still takes about 30 CPU minutes against the 8 planned.
     - Bench ``lane`` prints ``cpu_s`` and ``op_cpu_s``. The lane time stands in ``signoff/pending``.

Findings during the calibration and repair work
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The comparator's dynamic pairs kick their gates in common mode. The quarter tap (7.5 kohm behind 1 pF) follows
       the kick and the 200 ohm replica node does not, so the kick becomes an offset that the input swap cannot cancel.
       lsd_src calibrated five codes high at tt.
     - high
     - Each replica node reaches the comparator through a copy of the tap's Thevenin resistance and capacitance.
     - Row ``impedance``, bench ``zq``.
   * - C2
     - The sequencer settles on the first code at or past the trip, so every leg lands up to a whole LSB (4.2%) below
       50 ohm, against the 2.1% quantisation budget.
     - medium
     - Each replica carries an always-on half-LSB segment, so the chosen code lands within half an LSB either side.
     - Row ``impedance``. Bench ``zq`` prints ``vi_error_signed_pct``.
   * - C3
     - ngspice's Verilator shim reads d_cosim output bits above 31 wrongly, and a second instance of a model crashes
       ngspice.
     - medium
     - Bench ``zq`` uses an 18-bit output vector and reads codes and status through the register port.
     - Bench ``zq``.
   * - C4
     - Complementary input pairs each need their own precharged nodes, which a single StrongARM stage does not have.
     - low
     - The comparator is a double-tail design of the StrongARM family: the NMOS and PMOS pairs integrate on their own
       nodes and both steer one latch.
     - Rows ``comparator_decides`` and ``comparator_offset*``.
   * - C5
     - Moving nrz_dn to an NMOS put the NRZ pull-up and pull-down on different pre-driver cells, 61 ps apart.
     - medium
     - predrv_n and predrv_p resized for their own loads (14 ps worst).
     - Bench ``tb_predrv`` prints ``predrv_skew_ps``.
   * - C6
     - With both lanes disabled the stack must draw nothing, but the base segments were always on.
     - medium
     - stack_en from the logic gates every pre-driver input, so every leg and load switch is off.
     - Row ``stack_off_gate`` on bench ``tb_predrv``, bench ``logic`` (stack_en follows the lane enables).
   * - C7
     - S1 followed only the load-current code while the LSD legs follow their calibrated codes, so VR1 and VR2 carried
       0.27 mA less on outer symbols than on inner ones at ss_hot, and source and sink ripple reached 29.5 and
       28.6 mV.
     - high
     - S1 is two half-switch groups in series, lsd_src units on the ls code and lsd_snk units on the lk code, each unit
       with a second resistor for half the far end and the channel's copper. The load-current code no longer reaches
       the stack, and its register is kept only so that the register map stays as documented. vreg_src and vreg_snk
       carry twice their output decoupling (about 100 pF) for the charge of each transition.
     - Row ``source_sink_current_step`` on bench ``blocks``, rows ``source_ripple`` and ``sink_ripple``.
   * - C8
     - zq_bias drew about 4.9 mA whenever the IP was powered.
     - medium
     - zq_en from the sequencer powers zq_bias and the replica dividers only while a calibration runs, with 256 word
       clocks of wake-up before the first decision.
     - Rows ``zq_off_current``, ``zq_off_levels`` and ``zq_wake`` on bench ``tb_zq_bias``, the logic testbenches
       and bench ``logic``.
   * - C9
     - The model's smallest PAM4 eye lay 23 to 25% above the transistors' at ss. Bench lane's window opens a few
       symbols after a long run of the reset symbol, while the source and sink loops have not yet taken up the change
       of their mean load.
     - medium
     - The model takes each regulator's output impedance as a band-pass whose lower corner comes from the same AC
       sweep, restarts from reset at the calibrated codes as the lane does, and is measured over the same symbols.
     - Row ``model_agreement`` on bench ``lane``.
   * - C10
     - ngspice lower-cases d_cosim's library path, and a library that does not load only prints a message, so a
       lane in a checkout path with capitals ran without its logic.
     - medium
     - The run fails on that message, and the build stops in a checkout path with capitals.
     - A test of the run's log check, the build's path check.

Findings during the layout
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - Magic extracts one device per finger, 2572 transistor lines against 75 in the schematic, which would nearly
       double the lane's device count and its run time. It also writes no diffusion squares, so the code 8 legs read
       0.25 to 2.42% low.
     - high
     - Every bench simulates our own extraction of the same layout, with the fingers of each size merged and the
       schematic's diffusion squares on every finger.
     - ``signoff run signoff/stack.toml`` (the extraction must match the schematic and hold the capacitance that
       Magic finds), row ``leg_linearity`` there.
   * - K2
     - The first floorplan fed met2 rails from one end with the buses at the edge, an estimated 4 to 9% on a 50 ohm
       leg, which the capacitance-only extraction would not show.
     - high
     - met2 and met3 rails strapped every 5 um to met5 feeders, resistors over their own switch groups, buses in a
       middle trunk, since then a port at every band. Estimated 0.27 to 0.49% per leg to its port, by hand.
     - Not covered by a run: wire resistance is not extracted.
   * - K3
     - On the extracted stack the PAM4 eye at tt falls from 152 to 131 mV and source and sink ripple rise from 15 to
       22 mV. The model holds none of it, so model agreement reads 24 to 41%.
     - high
     - Most of it comes from the capacitance of the legs' inner nodes (up to 188 fF on a base segment), the rest
       from the pins' 450 to 480 fF and the gates' 2.05 pF. The model now takes each lane's pulse and the charge of
       each transition on VM, VR1 and VR2 from a block deck of the final stage's cells, the pre-drivers and the
       extracted stack driving the channels at the calibrated codes.
     - Row ``model_agreement`` on bench ``lane`` at every corner, tests of the pulse and charge fits.

Findings on the extracted lane
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - Nothing judged whether calibration succeeded. The sequencer restores code 8 after a flag or a time-out, and
       code 8 reads 46.8 to 47.9 ohm at tt, so a calibration that timed out read about 6.4% and passed.
     - high
     - Bench zq counts the flags of a calibration that does not end with done alone and no end bit, at every
       corner and sample where it runs. The model's calibration counts them the same way, bench blocks then gives
       no model eye for that corner, and bench lane stops.
     - Rows ``calibration_status``, ``calibration_status_typical`` and ``model_calibration_status``, fault
       ``step_timeout_short`` on ``calibration_status_typical``, tests of the status decision.
   * - X2
     - The impedance leaves 10% when the die warms after calibration (9.8 to 12.4% at 85 C after calibration cold).
     - high
     - Bench zq measures every level again 30 C from the calibration temperature with the same codes, and the
       datasheet asks for a recalibration after every 30 C change, which the logic can run in service.
       ``make impedance-temperature`` records the codes of each corner from -20 to 85 C.
     - Row ``impedance_drift`` at every corner and mismatch sample.
   * - X3
     - Bench zq drove VM, VR1 and VR2 from ideal sources and measured at 1 kHz only.
     - high
     - The calibration deck and the impedance deck hold the package supply, ladder, bias, the three regulators and
       the decoupling as the transmitter connects them. The parked lanes load the calibration's rails through
       resistors of each conducting path's V/I from an operating point of the extracted stack on the same rails.
       The impedance deck holds the extracted stack and prints each level's differential return loss from 1 MHz
       to 1 GHz and VR1's and VR2's peak output impedance.
     - Rows ``impedance`` and ``impedance_typical`` on the IP's rails, and rows ``return_loss_low`` and
       ``return_loss_high`` for every level's return loss below and above 500 MHz. VR1's and VR2's peak output
       impedance, now 10 to 15 ohm at the locked corners after a fast path beside each regulator's amplifier, is
       printed beside them with no row.
   * - X4
     - The stack's metal resistance is in no bench and no replica.
     - medium
     - ``spice/stack_metal.sp`` puts each pin's share of the estimated metal on the stack in every bench, and each
       replica of ``zq_replica`` holds its leg's metal four times over. S1 and S2 carry none.
     - Benches ``zq`` and ``blocks``, on the estimate by hand of ``layout/metal.py``.
   * - X5
     - S1 and S2 copy exactly 100 ohm at the far end, so a 90 or 110 ohm receiver moves the symbol currents.
     - medium
     - Not built yet.
     - Not covered yet.
   * - X6
     - The settle rows are one-sided.
     - medium
     - Bench ``serialiser`` prints the hold margin of every stage, with no row yet.
     - Not covered yet.
   * - X7
     - The code that assembles the lane's and zq's figures had no tests, and four slips passed every test.
     - medium
     - The assembly is in small functions with known-answer tests, and the impedance readers refuse a value that
       is not finite.
     - Tests in ``tests/test_lanebench.py`` (energy per bit, model agreement, settling edge) and
       ``tests/test_zqbench.py`` (signed error, non-finite values).
   * - X8
     - tb_stack takes dV/dI only at each leg's nominal code with a one-sided step.
     - medium
     - tb_stack steps every leg's pin 1 mV up and 1 mV down from its service point at codes 0, 8 and 15. It prints
       the worst deviation from V/I in magnitude and with its sign, with the leg and code where it occurs.
     - Row ``leg_linearity`` of ``signoff/stack.toml`` on bench ``tb_stack``.
   * - X9
     - The model calibrated on a fixed reference window, short current and comparator offset at every corner.
     - low
     - Bench blocks and bench lane measure the comparator's offset and the reference window at their own corner
       and pass them to the model. The README sets the model's codes beside bench zq's.
     - Bench ``blocks`` figures, README.
   * - X10
     - Margins are thin at ss_hot.
     - medium
     - Not built yet.
     - Not covered yet.
   * - X11
     - One pre-driver size drives every NMOS leg group, and the lane takes 8.14 pJ/bit at tt.
     - low
     - Not built yet.
     - Not covered yet.
   * - X12
     - No single calibration holds the whole temperature range, because the legs drift one way.
     - high
     - The rule is a recalibration after every 30 C change, with the drift per degree of each corner in the
       datasheet.
     - Row ``impedance_drift``, ``make impedance-temperature``.
   * - X13
     - Calibration in service loads vreg_mid with the replica's current on top of the parked lanes' imbalance.
     - medium
     - Bench zq now calibrates on the real rails with the lanes parked, so VM moves as the replica switches. No
       row judges it yet.
     - Not covered yet.
   * - X14
     - A copy of a fixed 100 ohm far end gives a VM step of 0.16 mA at 90 ohm.
     - medium
     - Not built yet.
     - Not covered yet.
   * - X15
     - A failed recalibration restores the reset codes over good ones.
     - medium
     - A calibration that fails its reference check or times out writes no codes and only sets its status, so the
       lanes resume on the codes they had. A recalibration in service parks both lanes on a word boundary and
       changes the codes while they are parked.
     - Row ``logic_bench``: a recalibration in the middle of PRBS7 on both lanes, and a good calibration followed
       by an open reference, a time-out, a short and 260 ohm, each with the codes unchanged and flagged.
   * - X16
     - RLM was budgeted without the split between leg types.
     - medium
     - Not built yet.
     - Not covered yet.
   * - X17
     - The load-current code reaches nothing since S1 and S2 became copies.
     - medium
     - Not built yet.
     - Not covered yet.

Review of the calibrated, redrawn lane
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R0
     - The HSD up legs and their replicas used a low-threshold NMOS, and the decoupling stacked a second MIM layer.
       Neither is among the specification's devices, and each needs a mask of its own.
     - high
     - hsd_up is a standard nfet_01v8 again with its isolated p-well on the pin. A 48 um switch in the VR1 well
       was also built and gave 2.21% at ss_cold, but its inner nodes took the PAM4 pins from 281 to 312 fF and the
       return loss above 500 MHz at tt from 10.8 to 8.42 dB, against 9.31 dB with the well on the pin (429 fF). The
       decoupling takes its charge from MOS banks of shorter gates under cap_mim_m3_1 alone, with
       0.216 mm2 of gate against 0.173 before.
     - ``tests/test_devices.py`` reads every cell netlist, SPICE level and the extracted stack and rejects its
       low-threshold and second-MIM cases. Rows ``leg_linearity``, ``return_loss_low``, ``return_loss_high``,
       ``supply_q``, ``die_supply_ripple`` and the lane rows.
   * - R1
     - With both lanes off VR2 carried no current, so every stack enable started VR1 and VR2 far from their levels
       and the inner levels were wrong for about a microsecond.
     - medium
     - vreg_snk keeps about 100 uA from VDD through res_high_po, so its pass device conducts with the stack off.
       After every rise of stack_en both lanes stay parked for a wake of 256 word clocks and resume on a
       word boundary.
     - Row ``stack_wake`` from an operating point with the stack off, row ``logic_bench`` (no unparked word in the
       wake), rows ``vr1_phase_margin`` and ``vr2_phase_margin`` with a load point near zero.
   * - R2
     - stack_en reset to 1 and the serialiser latches have no reset, so a power-up without a clock could hold both
       legs of a pin on for as long as the clock was missing.
     - medium
     - stack_en resets to 0 and rises 8 word clocks after the word domain's release, once the reset symbols have
       reached the final stage.
     - The Icarus reset test (stack_en low through reset and the 8 clocks after it), row ``powerup_leg_current``
       with the final latches at d = db = 1 and h3 = h0 = 1 and no clock.
   * - R3
     - Printing the signed worst impedance error as bench zq's figure, or taking the serialiser's settling on the
       rising edge, passed every test.
     - medium
     - Both assemblies are functions with known-answer tests.
     - ``tests/test_zqbench.py``, ``tests/test_serialiser.py``, and ``tests/test_slips.py``, which applies each slip
       to a copy and requires the tests to fail.
   * - R4
     - The sign-off grew to about 360 CPU minutes, which a 2-core machine cannot run within CI's limit.
     - high
     - The lane and the serialiser run at the default truncation tolerance (``set xtrtol=7``) with a tanh-of-sine
       bench clock, start after the word domain's release from stated divider and inductor states, and simulate
       75.5 ns instead of 88.5. Bench zq calibrates at a tolerance of 2 with a 4 ns step ceiling, because 7 turned
       the comparator's decisions, and its impedance deck starts each operating point from the parked deck's pass
       gates. Device bypass is off, because it moved VM's mean by 5 mV.
     - Rows ``lane_iterations`` (at most 20,000 at tt) and ``zq_calibration_iterations`` (at most 27,000 at tt,
       open in ``signoff/pending`` at 30,335), bench lane's and bench zq's printed CPU seconds, the Icarus test of
       the release pulses in ``tb/tb_cosim_start.sv``, the comparison runs in the README's run-time section and
       ``.ci/run``'s wall time on 8 cores and held to 2.
   * - R5
     - The phase-margin sweeps collected each load's margin in a list, so a load whose measure failed dropped out and
       the row judged the others.
     - low
     - Both sweeps count the loads measured and end the deck with an error when one is missing, so the row gets no
       figure. A load point with the standing current alone was added.
     - Rows ``vr1_phase_margin`` and ``vr2_phase_margin`` at 0, 0.25, 1.5 and 2 mA.
   * - R6
     - mobstak_tx ties the driver's stack_en to vdd, so the logic's stack_en reaches nothing and the stack conducts
       whenever VDD is up.
     - high
     - Not built yet. The README and datasheet say so.
     - Not covered yet.
