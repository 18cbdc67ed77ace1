# Mobstak

Mobstak is a dual-lane voltage-mode transmitter IP in SKY130 for the sensor end of a mobile camera link. A 2 Gb/s NRZ
lane is stacked over a 4 Gb/s PAM4 lane, both at 2 GBd from one 1 GHz half-rate clock, on a 1.8 V supply. The NRZ
driver works between VDD and a regulated midpoint VM = VDD/2, and the NMOS PAM4 driver works between VM and VSS, so
the PAM4 lane runs on the current that the NRZ lane has already drawn. Load switches S1 and S2 keep the current taken
from VM, VR1 and VR2 the same for every PAM4 symbol, because each copies the path that it stands in for. Every leg is
calibrated to 50 ohm against a 200 ohm reference resistor by the logic's own sequencer, and a real-number model of the
lane around the real logic finds the codes that the transistor lane runs with.

## Block diagram

```
 NRZ   16b @125M (user or PRBS) -> gearbox 16:8 @250M -> 8:4 latch-mux x4 -> 4:2 x2 -> final 2:1 x2 (d, db)
         -> predrv_p x2, predrv_n x2 -> NRZ legs, VDD..VM -> txn_p, txn_n
 PAM4  32b @125M (user or PRBS) -> gearbox 16:8 @250M -> 8:4 x8 (msb, lsb) -> one-hot x4 -> 4:2 x12 -> final 2:1 x6
         -> predrv_n x11 -> NMOS HSD and LSD legs, S1, S2, VM..VSS -> txp_p, txp_n
 ck_p, ck_n 1G -> ck_rx -> div2 -> div2 -> div2 (clk_word 125M), delayed 4:2 and final stage clocks, one ckbuf each
 ladder (res_high_po) -> vreg_mid (VM), vreg_src (VR1 = VDD/3), vreg_snk (VR2 = VDD/6)      iref -> bias
 zq pin (200R), zq_iref -> zq_bias (VDD/8, mirrored current, pin check) -> zq_replica (six leg types, quarter taps)
         -> comparator (swap) -> zq_seq -> regs -> impedance codes of every leg, S1, S2 and the replicas
```

## Results

Every figure below comes from one whole sign-off run, `signoff run signoff/mobstak.toml` inside the clean-clone
`.ci/run` of 2026-12-22 on commit abc9112. The output stack is drawn, and every bench that holds it simulates its
extracted netlist (capacitance only, `doc/layout.rst`). The other blocks are schematics with estimated wire loads.
The source column says whether a figure comes from the transistors (schematic, with the extracted stack where the
bench holds it), from the real-number model (whose parameters come from block simulations at the same corner in the
same run) or from the RTL. Rows marked pending stand in `signoff/pending` with their reasons. Row
`zq_calibration_iterations` is the one item that misses, so this configuration ended SIGNOFF OPEN (60 of 61 items, 4
of 4 faults caught), and the stack's own configuration ended SIGNOFF PASS. The lane ran 127 symbols per lane per
corner (381 bits at each corner, both lanes at once) at the codes that the logic found on the model, and three
mismatch samples at tt for the rows with samples. A short run proves no low error rate, so the model's BER is an
estimate at 2 mV rms noise and 10 ps rms jitter. Eye width is the span of sampling phases over which some threshold
still separates the two levels, the eye's widest opening. At the threshold midway between the two levels the outer
PAM4 eyes are narrower. The crossed corners are in `doc/corners.rst`, from the schematic stack.

| row | limit | tt | worst (where) | source | status |
|---|---|---|---|---|---|
| prbs_typical | <= 0 bits | 0 | 0 (tt) | schematic, extracted stack | met |
| prbs_corners | <= 0 bits | 0 | 0 (tt) | schematic, extracted stack | met |
| nrz_symbols | >= 127 symbols | 127 | 127 (tt) | schematic, extracted stack | met |
| pam4_symbols | >= 127 symbols | 127 | 127 (tt) | schematic, extracted stack | met |
| nrz_eye_height | >= 280 mV | 631 | 596 (ss_hot) | schematic, extracted stack | met |
| nrz_eye_width | >= 0.6 UI | 0.945 | 0.898 (ss_cold) | schematic, extracted stack | met |
| pam4_eye_height | >= 40 mV | 147 | 133 (ss_cold) | schematic, extracted stack | met |
| pam4_eye_width | >= 0.3 UI | 0.586 | 0.547 (ss_hot) | schematic, extracted stack | met |
| rlm | >= 0.9 | 0.955 | 0.946 (ss_cold) | schematic, extracted stack | met |
| rlm_mismatch | >= 0.9 |  | 0.938 (tt sample 1) | schematic, extracted stack | met |
| rlm_stretch | >= 0.96 | 0.955 | 0.946 (ss_cold) | schematic, extracted stack | stretch, printed only |
| vm_ripple | <= 25 mV | 13.8 | 15.2 (ss_hot) | schematic, extracted stack | met |
| source_ripple | <= 25 mV | 11.3 | 12.5 (ss_hot) | schematic, extracted stack | met |
| sink_ripple | <= 25 mV | 10.9 | 12.4 (ss_hot) | schematic, extracted stack | met |
| vm_mean | -30 to 30 mV | -0.261 | -0.913 (ss_cold) | schematic, extracted stack | met |
| vm_mean_mismatch | -30 to 30 mV |  | -1.11 (tt sample 3) | schematic, extracted stack | met |
| energy | <= 22 pJ/bit | 8.18 | 8.18 (tt) | schematic, extracted stack | met |
| model_agreement | <= 20 % | 4.51 | 10.1 (ss_cold) | model and transistors, extracted stack | met |
| impedance | <= 10 % |  | 4.67 (tt sample 3) | schematic, extracted stack | met |
| channel_loss | 2.85 to 3.15 dB | 3.00 | 3.00 (tt) | channel model | met |
| model_nrz_eye_height | >= 280 mV | 634 | 600 (ss_cold) | model, from blocks with the extracted stack | met |
| model_pam4_eye_height | >= 40 mV | 140 | 130 (ss_cold) | model, from blocks with the extracted stack | met |
| model_rlm | >= 0.9 | 0.945 | 0.938 (ss_cold) | model, from blocks with the extracted stack | met |
| model_ber_stretch | <= -12 | -82.5 | -74.1 (ss_hot) | model, from blocks with the extracted stack | stretch, printed only |
| logic_bench | <= 0 checks | 0 | 0 (tt) | RTL and model | met |
| logic_reset | <= 0 outputs | 0 | 0 (tt) | RTL | met |
| setup_slack | >= 0 ns | | 0.13 (slow Liberty) | routed logic, slow and fast Liberty | met |
| hold_slack | >= 0 ns | | 0.13 (slow and fast Liberty) | routed logic, slow and fast Liberty | met |
| route_violations | <= 0 violations | | 0 | routed logic | met |
| parked_vm_offset | -30 to 30 mV | 1.68 | 2.99 (ff_cold) | schematic, extracted stack | met |
| settle_84 | >= 25 % | 76.3 | 46.0 (ss_cold) | schematic, extracted stack | met |
| settle_42 | >= 25 % | 40.3 | 36.8 (ss_cold) | schematic, extracted stack | met |
| settle_final | >= 25 % | 47.9 | 44.8 (ss_cold) | schematic, extracted stack | met |
| leg_linearity | <= 3 % | 0.896 | 1.06 (ss_cold) | schematic, extracted stack | met |
| vm_current_step | <= 0.2 mA | 0.0587 | 0.0777 (ff_cold) | schematic, extracted stack | met |
| source_sink_current_step | <= 0.1 mA | 0.0102 | 0.0134 (ff_cold) | schematic, extracted stack | met |
| vr1_error_2ma | -5 to 5 mV | 0.0728 | -1.12 (ss_cold) | schematic | met |
| vr1_phase_margin | >= 45 deg | 99.9 | 83.8 (ss_cold) | schematic | met |
| vr2_phase_margin | >= 45 deg | 65.6 | 57.3 (ss_cold) | schematic | met |
| supply_q | <= 2 | 1.21 | 1.39 (ff_cold) | schematic | met |
| comparator_offset | <= 1.5 mV |  | 0.876 (tt, sigma of 20 samples) | schematic | met |
| comparator_offset_low | <= 1.5 mV |  | 0.911 (tt, sigma of 20 samples) | schematic | met |
| comparator_offset_high | <= 1.5 mV |  | 1.33 (tt, sigma of 20 samples) | schematic | met |
| comparator_decides | <= 0 decisions | 0 | 0 (tt) | schematic | met |
| zq_mirror | <= 1 % | 0.187 | 0.249 (ff_cold) | schematic | met |
| zq_pin_check | <= 0 cases | 0 | 0 (tt) | schematic | met |
| zq_off_current | <= 2000 nA | 10.4 | 33.7 (ss_hot) | schematic | met |
| zq_off_levels | <= 0 lines | 0 | 0 (tt) | schematic | met |
| zq_wake | <= 2048 ns | 981 | 1007 (ff_cold) | schematic | met |
| stack_off_gate | <= 50 mV | 0.00821 | 0.00938 (ff_cold) | schematic, extracted stack | met |
| powerup_leg_current | <= 10000 nA | 439 | 1233 (ss_hot) | schematic, extracted stack, driver alone | met |
| stack_wake | <= 2050 ns | 919 | 1141 (ss_hot) | schematic, extracted stack, driver alone | met |
| vm_handoff | <= 30 mV | 16.0 | 17.5 (ss_hot) | schematic | met |
| die_supply_ripple | <= 50 mV | 38.7 | 43.3 (ss_hot) | schematic, extracted stack | met |
| impedance_typical | <= 10 % | 3.08 | 3.08 (tt) | schematic, extracted stack | met |
| calibration_status | <= 0 flags | | 0 (every sample) | schematic, extracted stack | met |
| calibration_status_typical | <= 0 flags | 0 | 0 (tt) | schematic, extracted stack | met |
| model_calibration_status | <= 0 flags | 0 | 0 (tt) | model, from blocks with the extracted stack | met |
| impedance_drift | <= 10 % |  | 5.85 (tt sample 3) | schematic, extracted stack | met |
| return_loss_low | >= 10 dB |  | 13.9 (ss_hot sample 3) | schematic, extracted stack | met |
| return_loss_high | >= 8 dB |  | 9.07 (ss_hot sample 3) | schematic, extracted stack | met |
| lane_iterations (own) | <= 20000 | 19607 | 19607 (tt) | simulator statistics of bench lane | met |
| zq_calibration_iterations (own) | <= 27000 | 30335 | 30335 (tt) | simulator statistics of bench zq | pending, three attempts recorded |

The four [[fault]] entries of `signoff/mobstak.toml` (a miscounted ladder tap, caught by the model's calibration
status on bench `blocks`, a swapped replica tap on bench `zq`, a sequencer step time-out shorter than the comparator's
decision, caught by the calibration status on bench `zq`, and a sequencer that ignores the low reference flag on
bench `logic`) were each caught in the same run. The model takes each lane's pulse and the charge of every
transition from a block deck of the final stage, the pre-drivers and the extracted stack, so row `model_agreement`
reads 3.58 to 10.1% (it read 24 to 41% with the channel's ideal-source pulse, see the design failure notes).

The stack's own configuration, `signoff run signoff/stack.toml` in the same `.ci/run`, ended SIGNOFF PASS:

| check or row | result |
|---|---|
| DRC, Magic's full rules and the kit's KLayout deck | no error |
| LVS, netgen against the schematic | match, 175 devices and 84 ports |
| leg_linearity (own row, tb_stack, codes 0, 8 and 15 both ways, <= 3 %) | 0.902 tt, 0.649 ss_hot, 1.06 ss_cold, 0.847 ff_cold |
| area | 88,594 um2 |
| layout fault (a met2 bar that shorts two resistor groups) | caught by LVS |

The smallest PAM4 eye on the schematic stack was 152 mV at tt and 134 mV at ss_hot, so no corner was below 80 mV and
no post-cursor tap was added before layout. On the drawn stack it is 147 mV at tt and 133 mV at ss_hot. The channel
loses 3.00 dB at 1 GHz. The numpy budget (`make budget`) gives 10.6 pJ/bit, an upper bound because it counts every
pre-driver device as switching each UI, against 8.18 pJ/bit measured on the lane at tt.

### The specification's devices

The HSD up legs and their replicas are back on a standard nfet_01v8 with the isolated p-well on the pin, and the
decoupling has MOS banks of shorter gates under cap_mim_m3_1 alone, where a low-threshold switch and a second MIM
layer stood before. The well on the pin costs pin capacitance and return loss above 500 MHz. A 48 um switch in the
VR1 well, the other way to hold `leg_linearity`, cost more of both (see the design failure notes). The table sets
the clean-clone run on commit 303cc31 beside the one on commit d0c05c3, which held the low-threshold switch and the second MIM
layer. Every figure comes from the transistors with the extracted stack, except the wiring (from the extraction) and
the decoupling's gate area (from its schematic).

| figure | before | now |
|---|---|---|
| smallest PAM4 eye height, tt and ss_cold (mV) | 146, 126 | 142, 124 |
| RLM, tt and ss_cold | 0.957, 0.937 | 0.965, 0.930 |
| worst return loss, 1 to 500 MHz and 500 MHz to 1 GHz (dB) | 15.4, 10.6 | 13.9, 9.03 |
| die supply ripple, ss_hot (mV) | 45.8 | 44.2 |
| leg_linearity, ss_cold (%) | 1.79 | 1.06 |
| wiring on txp_p and txp_n (fF) | 281, 291 | 429, 441 |
| decoupling's MOS gate area (mm2) | 0.173 | 0.216 |

Rows `return_loss_low` and `return_loss_high` hold every level at every corner and mismatch sample with 3.9 dB and
1.1 dB to spare (13.9 dB and 9.07 dB, ss_hot sample 3).

![Return loss of every level at tt](doc/img/return_loss.png)

The plot is bench `zq` at tt in the run above, made by `python3 -m mobstak.return_loss_plot` on its run folder
(`make return-loss-plot` runs bench zq at tt and plots it).

![NRZ eye at the far end, tt](doc/img/eye_nrz_tt.png) ![PAM4 eye at the far end, tt](doc/img/eye_pam4_tt.png)

![NRZ eye at the far end, ss_hot](doc/img/eye_nrz_ss_hot.png) ![PAM4 eye at the far end, ss_hot](doc/img/eye_pam4_ss_hot.png)

The eyes are bench `lane` at tt and ss_hot in the run above (schematic with the extracted stack), folded in a window
centred on the eye. The training trace (`doc/img/training_trace.png`, codes against calibration step at ff_cold) is
made by `python3 -m mobstak.training` on the model. The channel plots (`doc/img/channel_loss.png`,
`doc/img/channel_pulse.png`) are made by `python3 -m mobstak.channel` from the channel model. The layout plot
(`doc/img/stack_layout.png`) is made by `make layout-plot`, and the model's bathtub at ss_hot (`doc/img/bathtub.png`)
by `make bathtub`.

Calibration codes (nrz_up, nrz_dn, hsd_up, hsd_dn, lsd_src and lsd_snk) from the same run. The model calibrates
with the comparator's offset and the reference window that bench `blocks` measures at its own corner (offset within
0.004 mV without mismatch, window 0.947 to 0.964 mA and 1.311 to 1.335 mA against the 1.125 mA of the 200 ohm
reference). Bench `zq` runs the real sequencer on the transistor replicas, comparator and regulators, nominal at tt
and with three mismatch samples at every corner. A one-off DC deck of zq_bias and zq_replica, not kept, put the
model's replica signal up to 1.4 mV above the transistor replica's on the LSD legs and 4 to 5 mV above on the others
at tt and ss_hot, so the two can differ by a step.

| corner | model (bench `blocks`, lane runs at these) | bench `zq` |
|---|---|---|
| tt | 7/7/7/7/7/8 | nominal 7/7/7/7/7/8; samples 7/7/7/7/7/7, 7/7/7/7/7/8, 7/6/6/6/7/7 |
| ss_hot | 11/11/12/11/12/12 | samples 11/12/12/11/12/12, 11/11/12/11/12/12, 10/11/11/10/11/11 |
| ss_cold | 10/11/12/9/10/10 | samples 10/10/12/9/10/10, 9/11/12/9/10/10, 9/10/11/8/9/10 |
| ff_cold | 4/3/3/3/3/4 | samples 4/3/3/3/3/4, 4/3/3/3/3/4, 4/2/2/3/3/4 |

Impedance over temperature. Calibration holds at the temperature it ran at, and the legs' impedance rises with
temperature by 0.060 to 0.097% per degree at the locked corners (`make impedance-temperature`, see
doc/corners.rst). Row `impedance_drift` measures every level again 30 C from the calibration temperature with the
same codes, and the worst of every corner and sample is 5.85% (tt sample 3). The datasheet therefore asks for
a recalibration after every 30 C change of die temperature, which software can start in service. On the IP's own
rails and with the stack's metal counted, the calibrated errors of every leg group, corner and sample in the run
above lie from -4.6 to +4.7% around a mean of -0.3%, so the calibrated band is centred on 50 ohm.

Every bench holds the stack's metal as estimated by hand from the layout (`layout/metal.py`, doc/layout.rst): 0.14
to 0.24 ohm between each leg and its port, after the buses were fed at the bands that they serve, against 0.68 to
1.74 ohm by the same method before. The replicas hold their legs' metal four times over, so calibration corrects it.

Notes on the measurements:

- Ripple and VM's mean are taken against the die's own VSS, which the regulators hold their outputs against.
- Energy is the VDD energy over the compared window per aggregate bit (three bits per UI), with serialisers, clocks,
  regulators, references and the logic's output buffers included. The logic itself runs in the cosimulation.
  Calibration is powered down while the lanes run. A copy of the lane deck at tt with an ammeter on each block's
  supply, run before S1 became a copy of the LSD path, drew 13.2 mA in the pre-drivers, 4.8 mA in the regulators
  (vreg_mid's fixed 2.8 mA sink among them), 4.7 mA in the stack, 2.5 mA in the clocks and 0.8 mA in the
  serialisers.
- The logic's outputs reach the 8:4 stage through a routed clock-to-output budget of 1.0 ns at tt, 2.2 ns at ss and
  0.4 ns at ff, which the flow constrains (see doc/flow.rst). In bench `flow` on commit 2f04c14 the routed logic
  reached 1.98 to 2.01 ns at the kit's slow Liberty corner and 0.58 ns at its fast one, and 0.92 to 1.03 ns at the
  typical one.
- The lane and bench `zq` run times are in the run-time section below.

### Run time

Bench `lane` simulates 75.5 ns at each corner. The logic bridge takes the logic through its reset and the word
domain's release in the first 200 ps, the first clk_ser edge takes the first word, and 127 symbols per lane are
compared from 11 ns (22 UI). The start state fixes the state of every clock divider, the package inductors and
every channel inductor, so the far end starts settled. The deck runs at ngspice's default truncation tolerance
(`set xtrtol=7`, which ngspice otherwise cuts to 1 for a deck with XSPICE devices) with a 20 ps step ceiling, and
its bench clock is a tanh of a sine, which crosses and slews like the 50 ps PULSE edges it replaces but has no
breakpoints. Device bypass is off. Row `lane_iterations` holds the Newton iterations at tt to 20,000.

The settings were compared on whole lane runs at tt, each a copy of the lane deck of the clean-clone run on
commit 3d35cd1 with one change (88.5 ns with the old 48 UI preamble), on the schematic with the extracted stack.
CPU seconds are ngspice's analysis time with two to eight runs side by side on the shared machine, so only the
iterations compare exactly. The rms column is the far end's PAM4 difference from the reference run over the
compared window, after the best time shift (given in brackets).

| deck | iterations | time points | rejected | CPU s | NRZ eye mV | PAM4 eye mV | RLM | VM mean mV | energy pJ/bit | settle_final % | rms mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| before: tolerance cut to 1, PULSE clock | 41,864 | 8,507 | 2,027 | 592 | 635.0 | 141.9 | 0.963 | -0.24 | 8.17 | 48.0 | 2.3 (-3 ps) |
| `xtrtol=7` | 25,752 | 5,487 | 42 | 434 | 631.6 | 147.7 | 0.955 | -0.26 | 8.18 | 47.6 | 6.6 (3 ps) |
| `xtrtol=7`, sine clock | 22,359 | 4,527 | 28 | 376 | 631.2 | 147.3 | 0.955 | -0.26 | 8.19 | 47.9 | 6.9 (12 ps) |
| `xtrtol=7`, bypass | 25,708 | 5,476 | 42 | 374 | 629.3 | 147.0 | 0.951 | +4.65 | 8.49 | 47.5 | 6.7 (3 ps) |
| `xtrtol=7`, sine clock, bypass | 22,355 | 4,525 | 24 | 322 | 628.8 | 146.5 | 0.953 | +5.53 | 8.35 | 48.0 | 7.0 (12 ps) |
| sine clock alone | 38,652 | 7,408 | 2,095 | 645 | 634.5 | 141.1 | 0.967 | -0.25 | 8.17 | 48.1 | 2.7 (4 ps) |
| `xtrtol=7`, sine clock, 10 ps ceiling | 36,551 | 8,936 | 0 | 611 | 635.5 | 144.7 | 0.963 | -0.24 | 8.17 | 47.8 | 1.5 (2 ps) |
| tolerance 1, default reltol and chgtol, PULSE clock | 74,204 | 14,977 | 5,314 | 1215 | 636.7 | 147.4 | 0.961 | -0.24 | 8.16 | 47.8 | 0.5 (-6 ps) |
| reference: as above with the sine clock and a 10 ps ceiling | 69,250 | 13,945 | 4,773 | 1136 | 637.0 | 147.4 | 0.961 | -0.24 | 8.17 | 47.8 | 0 |
| kept: `xtrtol=7`, sine clock, start after release, 75.5 ns | 19,607 | 3,991 | 24 | 358 | 630.8 | 147.0 | 0.955 | -0.26 | 8.18 | 47.9 | 6.9 (12 ps) |

- With the default tolerance the step sits at its 20 ps ceiling almost everywhere (about 52 points per ns), so
  the iterations halve. The far end then lies 6.6 to 6.9 mV rms from the reference and 12 ps later. The PAM4 eye
  moves by +3.6% and RLM by -0.008 against the old deck, more than the 1% and 0.003 aimed at. The PAM4 eye rests
  on one symbol of the upper eye and moves by several mV with any change of the step sequence: the old deck
  itself read 3.7% below the reference. RLM reads 0.006 below the reference, and the same tolerance with a 10 ps
  ceiling reads 0.963, so the 20 ps step sets that bias. A 10 ps ceiling would cost most of the gain, so it was
  not kept, and RLM is read with that bias in mind.
- Device bypass moves VM's mean by 5 mV and the energy by 2 to 4%, so it is off.
- The start after release keeps the figures of the same settings within 0.3%, and the far end lies 1.6 mV rms
  from the 88.5 ns run.

At ss_cold the kept settings were run as a whole lane against the clean-clone run on 3d35cd1. With the old start
the window began at the fifth PRBS7 symbol, and now it begins at the seventh at every corner, as it already did at
tt. Judged on the same symbols the PAM4 eye reads 119.8 against 123.5 mV (-3.0%), RLM 0.938 against 0.930, the
NRZ eye 596.2 against 595.1 mV, VM's mean -0.90 against -0.89 mV and the energy 7.734 against 7.735 pJ/bit, and
the settling margins move by 0.4 points or less. On its own window the row reads 133.2 mV and RLM 0.946, because
the first symbols no longer follow the reset symbols so closely.

Bench `serialiser` (clocks, both serialiser trees and the pre-drivers, fed by the logic, not part of the sign-off)
also runs at the default tolerance with the sine clock, under its own 5 ps step ceiling. With `signoff sim` at tt on
commit be76fec against commit 344662a, its settling and hold margins moved by 0.04 points or less, the final stage's
skew by 0.03 ps, ckf's duty cycle by 0.04 points and its power by 0.4%, and it took 626 against 639 CPU s.

Bench `zq` runs its calibration deck at a truncation tolerance of 2 with a 4 ns step ceiling, starts the
impedance deck's operating points from the parked deck's pass gates, and no longer solves an operating point that
the ac sweeps after it solve again. On whole runs of the bench at tt against the clean-clone run on 3d35cd1, every
code, status bit, parked resistor and return-loss figure is unchanged, the impedance errors move by 0.0004 points
or less and the calibration's wake time by 0.08%.

| calibration deck at tt | iterations | time points | rejected | codes |
|---|---|---|---|---|
| before: tolerance 1, 2 ns ceiling | 38,971 | 11,377 | 2,156 | as calibrated |
| `xtrtol=7` | 28,085 | 7,102 | 874 | four codes moved |
| `xtrtol=7`, bypass | 26,858 | 6,648 | 779 | two codes moved |
| `xtrtol=3` | 29,685 | 7,687 | 1,145 | lsd_snk moved |
| kept: `xtrtol=2`, 4 ns ceiling | 30,335 | 7,615 | 1,487 | as calibrated |

At tolerance 7 the comparator's latch decided against its input at 3.6 to 10 mV, so row
`zq_calibration_iterations` (at most 27,000) stays open in `signoff/pending` with the records of its attempts in
`signoff/attempts`. The impedance deck went from 12,653 iterations and 145 CPU s to 878 and 54 s at tt. At ss_hot
and ff_cold its operating points still fall back on gmin stepping.

Bench `wake` ran with device bypass. On a whole run at tt without it (a copy of the wake deck of the clean-clone
run on eeb81f4), `stack_wake` read 919.5 against 918.8 ns with 43,749 against 44,712 iterations, and the rails'
final levels moved by about 1 mV, so its transient no longer uses bypass. Each wake run now takes about 20% more
CPU time (277 to 336 s against 235 to 266 s in the run on 3d35cd1), because bypass had saved device evaluations.

The whole sign-off in the clean-clone `.ci/run` on commit abc9112 took 1739 s of wall time on 8 cores (1945 s on
303cc31, 3694 s on 0690eb3), of which `signoff run` on `signoff/mobstak.toml` took 1369 s for its rows and 282 s
for its faults. Held to two cores (`taskset -c 0,1 bash .ci/run` in a clean clone of commit be76fec, which changes
only documents and the text of the open items against abc9112) it took 5406 s, with every figure the same to four
digits and the same verdicts. The benches of the 8-core run took the times below. CPU seconds are those each bench
prints: the lane counts its two start decks and its transient, and the calibration on the model that runs before
them is given apart. The plain decks print no CPU time, so only their wall time is given, taken from the file times
of each run folder with up to eight runs side by side.

| bench | runs | CPU s per run | model calibration CPU s | wall s per run |
|---|---|---|---|---|
| lane | 7 | 352 to 420 | 129 to 179 | 509 to 630 |
| zq | 13 | 109 to 332 |  | 109 to 354 |
| wake | 4 | 277 to 336 |  | 305 to 362 |
| blocks | 4 | 157 to 214 |  | 159 to 226 |
| flow | 1 | 710 |  | 429 |
| logic | 1 | 30 |  | 31 |
| tb_comparator | 24 |  |  | 16 to 21 |
| tb_park | 4 |  |  | 82 to 88 |
| tb_predrv | 4 |  |  | 67 to 88 |
| tb_powerup | 4 |  |  | 6 to 12 |
| tb_supply | 4 |  |  | 0 to 1 |
| tb_vreg_mid | 4 |  |  | 16 to 18 |
| tb_vreg_src | 4 |  |  | 7 to 8 |
| tb_vreg_snk | 4 |  |  | 8 |
| tb_zq_bias | 4 |  |  | 9 to 12 |

Bench `lane` at tt took 373 CPU s with 19,607 iterations, and the seven lanes 352 to 420 s (617 to 681 s in the run
on 3d35cd1). Bench `zq` at tt took 109 CPU s (172 s before), but its 13 runs took about as long as before in all
(2,522 against 2,539 CPU s). At ff_cold the calibration makes 84 comparator decisions against 38 at tt and takes
78,000 to 85,000 iterations, and the impedance deck's operating points fall back on gmin stepping there and at
ss_hot, so the ff_cold runs took 272 to 332 s against 238 to 249 s and the ss_hot runs 157 to 259 s against 175 to
193 s. The tt and ss_cold runs took 109 to 168 s against 172 to 195 s. In four of the twelve mismatch samples one
calibrated code ended one step from the run on 3d35cd1 (hsd_up 11 against 12 in the first and second ss_cold samples,
lsd_src 10 against 9 in the third, nrz_dn 12 against 11 in the second ss_hot sample), each from a decision within a
few mV of its trip. Row `impedance` still reads 4.67% at
worst (tt sample 3), and every status bit is clear.

## Design

The logic (`rtl/`) runs on the word clock and hands eight symbols per lane to the transistors on each 250 MHz cycle.
It launches on the inverted 250 MHz clock, and the 8:4 stage captures a full cycle later, so the routed logic has
4 ns less its clock-to-output time. Each latch-mux stage captures on the falling edge of its own clock. The 4:2 and
final stage clocks pass two and four copies of the clock receiver, so each stage captures near the middle of its
data at every corner. The one-hot encoder sits at quarter rate between the 8:4 and 4:2 stages, so the six PAM4 lines
pass identical 4:2 and final stages.

Every leaf cell is an xschem schematic in `cells/`, with the reason for each size beside the device. Some are written
by the scripts in `cells/gen/`, and those schematics say so. The levels above them are SPICE in `spice/`, with
estimated wire loads as named capacitors. The output stack is drawn by `layout/stack.tcl` in Magic (see
`doc/layout.rst`), and every bench simulates its extracted netlist, so the stack's own wiring is no longer estimated. Benches are in `benches/`, the measurements and the lane bench in
`mobstak/`.

| cell | function |
|---|---|
| ck_rx, div2, ckbuf | clock receiver, static dividers, one complementary buffer per serialiser stage |
| latch_mux, onehot, mux_final | serialiser stages and the quarter-rate Gray to one-hot encoder |
| predrv_p, predrv_n | tapered pre-drivers with 4-bit segment gating |
| stack | NRZ legs, PAM4 HSD and LSD legs, S1 and S2, each segment a switch on its rail and a res_high_po resistor on the pin |
| ladder, bias | reference ladder with a 3-bit midpoint code, bias mirrors from the 10 uA reference |
| vreg_mid, vreg_src, vreg_snk | VM, VR1 and VR2 regulators with their decoupling, VR1 and VR2 with a fast proportional path beside the integrating loop |
| decap | VDD decoupling, MOS with MIM above, and a bank behind res_high_po that damps the package resonance |
| zq_bias, zq_replica, comparator | calibration: pin amplifier and current feeds, quarter-scale leg replicas with their taps, double-tail comparator with input swap |

The logic holds the register block (`regs`) and the calibration sequencer (`zq_seq`). Each lane sends user words or
PRBS7 or PRBS31 as the mode register selects. A disabled lane parks on a constant symbol (NRZ 1, PAM4 +3) with its legs
conducting, so the other lane keeps VM.

The logic's stack_en output stays low through reset and for 8 word clocks after the logic's release, until the
reset symbols have reached the final stage, and is then high while either lane is enabled. Whenever it rises, both
lanes stay parked for 256 word clocks (2.048 us) and resume on a word boundary. In `mobstak_tx` the driver's
stack_en is tied to vdd, so the stack conducts whenever VDD is up and the logic's stack_en output is not connected.
Without a clock the serialiser latches can turn a pin's up and down legs on together, and with both lanes disabled
the parked legs still draw their current. Row `powerup_leg_current` is the driver alone with stack_en driven low.
Row `stack_wake` is the driver alone with stack_en driven from low to high, where VR1 and VR2 take up their load
within the 256-word park because each keeps a standing current with the stack off.

Each lane's current is its rails' difference over two 50 ohm legs and the 100 ohm far end. S1 and S2 hold every
rail's current the same for every PAM4 symbol, so vreg_mid only sources what the PAM4 lane draws beyond the NRZ
lane's current, about the LSD current.

| current | path | design | bench `blocks` at tt in the results table's run (mA) |
|---|---|---|---|
| NRZ lane | VDD to VM through the pins | VDD/2 over 200 ohm, 4.5 mA | 4.42 (the stack's 5.84 from VDD and VM less vreg_mid's share) |
| PAM4 HSD path (outer symbols) | VM to VSS through the pins | VDD/2 over 200 ohm, 4.5 mA | |
| S2 (inner symbols) | VM to VSS, a copy of the whole HSD path | 4.5 mA | |
| PAM4 LSD path (inner symbols) | VR1 to VR2 through the pins | VDD/6 over 200 ohm, 1.5 mA | 1.47 to 1.48 from VR1 on every symbol, LSD path or S1 |
| S1 (outer symbols) | VR1 to VR2, a copy of the LSD path | 1.5 mA | |
| sourced by vreg_mid | VM, through VR1's follower into the LSD path or S1 | about 1.5 mA | 1.39 to 1.45 on every symbol |
| standing currents | VR1 to VSS and VDD to VR2 | about 80 and 100 uA | vreg_snk's adds 0.101 (bench `tb_vreg_snk`, 0.219 in the results table's run against 0.118 in `signoff sim` on commit 0690eb3) |

| address | register | contents | reset |
|---|---|---|---|
| 0 | mode | lane enables, user or PRBS data, PRBS7 or PRBS31, per lane | both lanes on, PRBS7 |
| 1 | load_current | read and write only, no effect (S1 and S2 copy the paths they stand in for) | 5 |
| 2 | midpoint | VM code, VDD/2 at 4 | 4 |
| 3 to 8 | zq_code_* | nrz_up, nrz_dn, hsd_up, hsd_dn, lsd_src, lsd_snk codes | 8 |
| 9 | zq_ctrl | start, calibrate once after reset | auto |
| 10 | zq_status | done, busy, reference low (open or too large), reference high (short), time-out | 0 |
| 11 | zq_end | a search of that leg type ended at code 0 or 15 | 0 |

Calibration takes the six leg types in turn. The mirrored zq current (a third of it for the LSD legs) flows through
the quarter-scale replica of the leg, whose node is compared with a quarter tap across the leg's own rails. Every
step is decided twice with the comparator inputs swapped, and the code is the centre of the band where the two
decisions disagree. The reference is checked first against a window scaled from zq_iref, zq_bias's own 10 uA
reference, which must not be shared with iref. A failed check, a step that never decides or the overall time-out
writes no codes and only sets its status bit, so the lanes keep the codes they had, and the reset codes come from
reset alone. A search that ends at code 0 or 15 keeps that code, the nearest the leg can reach, and flags it in
zq_end. zq_bias and the replicas are powered only while the sequencer is busy, which first waits 256 word clocks for
them to settle. A calibration that does not end with done alone and no end bit is a failed calibration. Bench `zq`
counts its flags for rows `calibration_status` and `calibration_status_typical`, bench `blocks` counts the model's
for row `model_calibration_status` and gives no model eye for that corner, and bench `lane` stops, so no lane is
judged at codes that a failed calibration left.

A recalibration can run in service, started by software through zq_ctrl while the lanes send data. Both lanes park
on a word boundary, the registers take the new codes one word clock before busy falls while the lanes are still
parked, and the lanes resume on a word boundary.

The real-number model (`model/`, see its README) wraps the real logic and maps each symbol to driver levels from the
legs' resistance against code, the regulators' droop and each lane's pulse response. Its parameters come from
block simulations that bench `blocks` makes at the same corner in the same run. Each lane's pulse and the charge that
every transition draws from VM, VR1 and VR2 come from a deck of the final stage's cells, the pre-drivers and the
extracted stack driving the channels at the calibrated codes. The real sequencer calibrates on its
replicas and comparator, and bench `lane` runs the transistor lane with the codes found there.

## Set-up and use

The project needs the tools of this machine: ngspice, xschem, Icarus Verilog, Verilator, Yosys, OpenROAD with the
stock flow under `$FLOW_HOME`, Magic, netgen, KLayout and the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the
sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off.
A run that ends `SIGNOFF OPEN` has every failure on the list in `signoff/pending`. The Makefile installs the Python
packages of `requirements.txt` itself.

| command | what it does |
|---|---|
| `make lane` | builds everything, runs the lane at tt without mismatch samples (about 8 CPU minutes on one core, its stages with their CPU time at the end) and writes `build/lane/results.md` and the eye plots |
| `make check` | builds everything, runs the tests and the whole sign-off of every configuration in `signoff/` (`.ci/run` calls it) |
| `make layout` | draws the output stack in Magic (`build/layout/stack.gds`) and writes its extracted netlist |
| `make test` | builds the netlists and the stack's layout, then the measurement, channel, model, device-list and logic tests, the reset test, lint, synthesis and the generated-schematic check |
| `make lane-corners` | the lane at the four corners without mismatch samples, two at a time |
| `make corners` | each block's shortest bench once at the four crossed corners (`corners/crossed.toml`), figures in `build/corners/` |
| `make budget` | the numpy power and swing budget |
| `make logic-bench` | the self-checking logic bench around the model and the reset test |
| `make bathtub` | bench blocks at ss_hot and the model's BER against sampling phase, to `doc/img/bathtub.png` |
| `make return-loss-plot` | bench zq at tt and every level's return loss against frequency, to `doc/img/return_loss.png` |
| `make flow` | the logic through the kit's stock OpenROAD flow into `build/flow`, about 10 minutes on two cores |

One bench at one corner runs with `signoff sim signoff/mobstak.toml BENCH --corner tt`.
