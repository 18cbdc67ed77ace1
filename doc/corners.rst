Crossed corners
===============

The locked corners pair slow silicon with low supply and high passives, and fast silicon with high supply and low
passives. The specification's ranges also allow the crossings below, so each block's shortest bench was run once
at each of them, outside CI, through ``make corners`` (configuration ``corners/crossed.toml``, which adds these
corners to ``signoff/mobstak.toml``). Every figure is from the schematic netlists with estimated wire loads, one run
per bench and corner, nominal devices (no mismatch sample). The locked corners stay as they are.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ss_hot_passives_low
     - slow
     - 1.71 V
     - 85 C
     - low
   * - ff_hot_passives_high
     - fast
     - 1.71 V
     - 85 C
     - high
   * - ss_cold_high_supply
     - slow
     - 1.89 V
     - -20 C
     - typical
   * - ff_cold_low_supply
     - fast
     - 1.71 V
     - -20 C
     - typical

Results
-------

Every bench below was run through ``make corners`` on the tree of 2026-12-20, before the source and sink
regulators' output decoupling doubled and before they gained their fast paths. ``tb_vreg_src`` and ``tb_vreg_snk``
were run again with ``signoff sim corners/crossed.toml`` after both. The later return of the HSD up legs to a
standard switch, the decoupling without a second MIM layer and vreg_snk's standing current have not been run at
these corners, except ``tb_supply`` on the new decoupling, whose Q reads 1.37, 1.09, 1.22 and 1.22 at
ss_hot_passives_low, ff_hot_passives_high, ss_cold_high_supply and ff_cold_low_supply.

.. list-table::
   :header-rows: 1
   :widths: 14 30 12 12 12 12 14

   * - Bench
     - Figure
     - ss_hot_passives_low
     - ff_hot_passives_high
     - ss_cold_high_supply
     - ff_cold_low_supply
     - Limit or aim
   * - ``blocks``
     - worst leg dV/dI against V/I (%)
     - 0.88
     - 0.31
     - 1.45
     - 0.90
     - max 3 (row leg_linearity)
   * - ``blocks``
     - VM current step between PAM4 symbols (mA)
     - 0.013
     - 0.048
     - 0.045
     - 0.021
     - max 0.2 (row vm_current_step)
   * - ``blocks``
     - VR1 and VR2 current step between PAM4 symbols (mA)
     - 0.0073
     - 0.0012
     - 0.0053
     - 0.0027
     - max 0.1 (row source_sink_current_step)
   * - ``blocks``
     - model NRZ eye height (mV)
     - 599
     - 595
     - 664
     - 600
     - min 280
   * - ``blocks``
     - model smallest PAM4 eye (mV)
     - 147
     - 142
     - 161
     - 143
     - min 40
   * - ``blocks``
     - model RLM
     - 0.961
     - 0.958
     - 0.965
     - 0.960
     - min 0.9
   * - ``tb_stack``
     - nrz_dn at code 15 (ohm)
     - 34.1
     - 43.7
     - 36.2
     - 37.3
     - 45 or less at ss with high resistors
   * - ``tb_predrv``
     - pre-driver edge at the leg gates (ps)
     - 72
     - 64
     - 59
     - 56
     - 80
   * - ``tb_predrv``
     - predrv_p to predrv_n skew (ps)
     - 14.0
     - 10.4
     - 6.5
     - 7.6
     - 
   * - ``tb_predrv``
     - gate excursion with stack_en low (mV)
     - 0.008
     - 0.084
     - 0.007
     - 0.008
     - max 50 (row stack_off_gate)
   * - ``tb_ladder``
     - ladder current (uA)
     - 65.9
     - 49.5
     - 65.5
     - 59.0
     - 60
   * - ``tb_bias``
     - bias current to vreg_mid (uA)
     - 19.98
     - 20.00
     - 19.99
     - 19.99
     - 20
   * - ``tb_vreg_snk``
     - VR2 offset at 1.5 mA (mV)
     - 0.72
     - 0.46
     - 0.81
     - 1.18
     - 
   * - ``tb_vreg_snk``
     - vreg_snk phase margin (deg)
     - 69.6
     - 68.3
     - 62.5
     - 68.4
     - min 45 (row vr2_phase_margin)
   * - ``tb_vreg_snk``
     - VR2 peak output impedance, 1 kHz to 10 GHz (ohm)
     - 19.6
     - 17.4
     - 11.2
     - 12.6
     - 20
   * - ``tb_vreg_src``
     - VR1 error at 2 mA (mV)
     - 0.37
     - 0.66
     - -0.46
     - -0.65
     - -5 to 5 (row vr1_error_2ma)
   * - ``tb_vreg_src``
     - vreg_src phase margin (deg)
     - 112.8
     - 110.1
     - 90.2
     - 106.9
     - min 45
   * - ``tb_vreg_src``
     - VR1 peak output impedance, 1 kHz to 10 GHz (ohm)
     - 17.4
     - 17.0
     - 10.7
     - 12.7
     - 20
   * - ``tb_vreg_mid``
     - VM error through a 1 mA load swap (mV)
     - 20.1
     - 19.1
     - 13.7
     - 15.9
     - max 30 (row vm_handoff)
   * - ``tb_supply``
     - die supply resonance Q
     - 1.43
     - 1.10
     - 1.26
     - 1.25
     - max 2 (row supply_q)
   * - ``tb_park``
     - VM offset, NRZ lane parked (mV)
     - -0.04
     - 10.1
     - -1.7
     - 8.7
     - -30 to 30
   * - ``tb_comparator``
     - comparator wrong or late decisions
     - 0
     - 0
     - 0
     - 0
     - max 0
   * - ``tb_zq_bias``
     - worst replica feed error (%)
     - 0.33
     - 0.16
     - 0.30
     - 0.17
     - max 1
   * - ``tb_zq_bias``
     - pin check cases misjudged
     - 0
     - 0
     - 0
     - 0
     - max 0
   * - ``tb_zq_bias``
     - calibration current with zq_en low (nA)
     - 33.7
     - 1657
     - 1.13
     - 6.23
     - max 2000 (row zq_off_current)
   * - ``zq``
     - impedance error after calibration (%)
     - 3.82
     - 4.15
     - 1.92
     - 2.91
     - max 10

The serialiser's settling margins come from bench ``serialiser`` (clocks, both serialiser trees, and the pre-drivers
and stack as their load, with the real logic in d_cosim), run through ``make corners`` with the present stack and
pre-drivers.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_84 (%)
     - settle_42 (%)
     - settle_final (%)
     - ckf duty cycle (%)
   * - ss_hot_passives_low
     - 62.3
     - 37.5
     - 46.7
     - 50.3
   * - ff_hot_passives_high
     - 84.5
     - 41.3
     - 48.7
     - 50.1
   * - ss_cold_high_supply
     - 61.3
     - 39.5
     - 47.0
     - 49.3
   * - ff_cold_low_supply
     - 84.2
     - 40.9
     - 47.6
     - 49.8

What failed
-----------

- vreg_mid moved VM by 32.4 mV through the 1 mA load swap at ss_hot_passives_low, against the 30 mV of row
  ``vm_handoff``, because the low MIM corner leaves less capacitance on VM and the low resistor corner less gain
  above the lag zero. Its amplifier tail now carries 200 uA with a wider mirror load and a 3.9 kohm lag resistor,
  and the swap gives 13.7 to 20.1 mV at every locked and crossed corner.
- Bench ``serialiser`` could not build its deck after the pre-drivers took stack_en. The deck now ties stack_en
  high.
- Nothing else stopped working or missed its row. The calibration leaks 1.7 uA with zq_en low at
  ff_hot_passives_high, mostly through the replicas' minimum-length select gates and leg switches, which is within
  its row. The bench lane was not run at the crossed corners, because a lane run costs about a quarter of an hour of
  CPU, so the lane's own rows (eyes, ripple, die supply) are not known there.

Impedance over temperature
--------------------------

Calibration runs at the die's temperature, and the legs drift upwards as the die warms. ``make
impedance-temperature`` calibrates once at each locked corner's own temperature (bench ``zq_sweep`` of
``corners/temperature.toml``, the same decks as bench ``zq``) and measures every level again with the same codes,
process and supply from -20 to 85 C. The table gives the largest error from 50 ohm over the twelve levels, with its
sign, from one run of each corner on the tree of commit dd2851e, ss_cold and ff_cold on its parent, whose impedance deck
kept every vector (schematic with the extracted stack and its estimated metal, IP's own rails, no mismatch sample). The figure at the corner's own temperature is the calibration's.

.. list-table::
   :header-rows: 1

   * - Calibrated at
     - Codes
     - -20 C
     - -5 C
     - 10 C
     - 25 C
     - 40 C
     - 55 C
     - 70 C
     - 85 C
     - Drift
   * - tt, 25 C
     - 7/7/7/7/7/7
     - -4.09
     - -3.40
     - -2.67
     - -1.90
     - +1.65
     - +2.59
     - +3.56
     - +4.55
     - 0.062 %/C
   * - ss_hot, 85 C
     - 10/12/12/11/12/12
     - -7.54
     - -6.75
     - -5.94
     - -5.11
     - -4.26
     - -3.38
     - -2.48
     - +2.94
     - 0.060 %/C
   * - ss_cold, -20 C
     - 9/11/11/9/10/10
     - +3.30
     - +3.72
     - +4.15
     - +4.62
     - +5.10
     - +5.62
     - +6.16
     - +6.72
     - 0.064 %/C
   * - ff_cold, -20 C
     - 4/3/3/3/3/4
     - -3.91
     - -2.95
     - -1.98
     - +3.04
     - +4.51
     - +5.91
     - +7.25
     - +8.55
     - 0.097 %/C

Codes are nrz_up, nrz_dn, hsd_up, hsd_dn, lsd_src and lsd_snk. Drift is the largest change of one level's
impedance per degree over the range, in percent of its calibrated value. Without mismatch every corner stays within
10% over the whole range, but the worst sample and the 30 C rule are judged in CI by row ``impedance_drift``, and
the datasheet asks for a recalibration after every 30 C change.
