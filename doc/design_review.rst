Design review
=============

The plan was reviewed twice before design work, by readers who had only the requirements and the plan. Both
reviews worked cases by hand and ran no simulation. Each finding that held is listed below with the fix that went
into the design and the run or test that covers it. Where the covering part is not built yet, the row says so and
the item stands in ``signoff/pending``.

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
     - Not built yet (zq_bias, zq_replica, comparator, zq_seq). Row ``impedance`` is pending.
   * - DR4
     - A base of exactly 50 ohm at ff_cold saturates the search, and restoring code 8 then gives about 33 ohm. At ss_hot
       a saturated NRZ pull-down stays near 62 ohm.
     - high
     - Base sized for 56 ohm or more at ff_cold, code 15 for 45 ohm or less at ss. A saturated search keeps its end
       code and sets a status bit.
     - Stack sizing: bench ``tb_stack`` prints each leg's resistance at codes 0, 8 and 15 at every corner. The search
       rules belong to zq_seq, not built yet.
   * - DR5
     - Trip references from the VDD ladder amplify tap error by 4 to 8 into impedance error.
     - high
     - Each trip compares a drop with a quarter tap across the leg's own rails (gain of 1).
     - Not built yet (zq_replica). Row ``impedance`` is pending.
   * - DR6
     - The NRZ pull-up replica node reaches 1.654 V at ff_cold, above a 1.6 V comparator input range.
     - medium
     - Comparator with complementary input pairs, common mode 0.2 to 1.75 V.
     - Not built yet (comparator). Row ``impedance`` at ff_cold is pending.
   * - DR7
     - Calibrating the NRZ pull-down pushes the replica current into VM, which a source-only vreg_mid cannot absorb.
     - medium
     - vreg_mid is class AB and sources and sinks 2.5 mA DC at every corner.
     - Bench ``tb_vreg_mid`` prints VM's offset at -2.5, 0, +1.5 and +2.5 mA. The calibration step at the lowest
       I_ADD code belongs to bench ``zq``, not built yet.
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
     - Lane run held to 8 CPU minutes with 40 UI before the compared symbols. Rows with samples run at tt only.
     - Bench ``lane`` prints its own CPU time (``cpu_s``). ``.ci/run`` prints the wall time.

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
       ``tx_logic`` are checked by the logic testbench. The mode register that drives them belongs to ``regs``, not
       built yet, and a whole lane run with one lane parked is pending.
   * - R2-2
     - The 8:4 stage captured the logic's outputs 2 ns after launch, which leaves 1 ns for the routed clock tree,
       flop and output buffer. At the slow corner those take about 1.6 ns.
     - high
     - The logic launches on the inverted 250 MHz clock and the 8:4 stage captures a full cycle (4 ns) later. The lane
       bench delays the logic's outputs by a routed clock-to-output budget (1.0 ns tt, 1.6 ns ss, 0.7 ns ff). Inside
       the logic the word-to-serial crossing is a plain 2 ns path, which the flow must time without a multicycle.
     - The project's row ``settle_84`` on bench ``lane`` (25% or more at every corner, 61% at ss_cold). The flow's
       output constraints against that capture edge are pending with the flow.
   * - R2-3
     - The reference check compares the regulated zq pin voltage, so a 260 ohm resistor passes and calibration ends
       30% off with no flag.
     - high
     - The check becomes a window on the mirrored zq current, with limits scaled from iref.
     - Not built yet (zq_bias, zq_seq). Listed in ``signoff/pending``.
   * - R2-4
     - A 3-sigma comparator offset of 9 mV pushes the LSD search past code 15 at ss, leaving the leg 10% low.
     - medium
     - Comparator offset sigma of 1.5 mV or less, so both edges of the offset band stay inside the code range.
     - Not built yet (comparator). Listed in ``signoff/pending``.
