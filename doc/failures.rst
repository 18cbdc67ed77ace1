Design failures
===============

Each note gives what failed, its cause and its fix. Items still open are marked as such and stand in
``signoff/pending`` where a row or part depends on them. Every figure comes from schematic simulation unless it
says model: a block's figures from its own bench in ``signoff/mobstak.toml``, run with ``signoff sim`` at the corner
named while the block was designed, and lane figures from bench ``lane``. The first lane's figures come from the
whole sign-off run of 2026-12-19, later ones from the run that the README's results table names.

Output stage
------------

NRZ pull-down switch too weak
   With its n-well on VDD the pull-down PMOS kept about 0.02 V of overdrive at ss_cold, because the body effect puts
   pfet_01v8's threshold near 1.0 V with the source at 1.07 V. Each pin's pull-down legs now sit in an n-well tied
   to that pin, with 0.5 um fingers for a lower narrow-width threshold. That leaves 0.22 V of overdrive and needs
   2080 um of switch per group, which sets most of the pre-driver power.

Small-signal impedance below V/I on pin-sourced switches
   On nrz_dn, hsd_up and lsd_src the switch sat between its resistor and the pin, so the pin was the switch's source
   and the leg worked as a source follower. Small-signal, the resistor then only counts as R gds / (gm + gmb + gds),
   so a larger resistor share does not help. Bench ``tb_stack`` at ss_cold gave -16.6% on nrz_dn and -16.3% on
   hsd_up. Every switch now sits on its rail with the resistor on the pin. nrz_dn became an NMOS with source and
   isolated p-well on VM, because a PMOS on VM has only VDD/2 of gate drive at ss_cold (121 ohm at code 0). hsd_up and
   lsd_src have their isolated p-well on the pin, which moves the body against the source and cancels the rest to
   about 1%. With the body on VSS instead, hsd_up on the rail side was still 20.8% low at ss_cold. Bench ``blocks``
   now gives 1.45% or less at the locked and the crossed corners (row ``leg_linearity``).

LSB larger than planned
   The resistor corners and the switches give a leg resistance ratio of 1.40 to 1.50 between ss and ff_cold. With the
   base at 56 ohm or more at ff_cold and code 15 at 45 ohm or less at ss, only 16 to 18 base units fit, so the LSB is
   about 4.2% of the nominal conductance and half an LSB is 2.1% against the 1.75% in the calibration budget.

VM current changes with the symbol at corners
   S1 and S2 were plain resistors while the legs are calibrated, so at ss_hot and ff_cold the current drawn from VM
   moved by 0.7 to 0.9 mA between inner and outer symbols. S2 is now a sixth-scale copy of the hsd_dn leg on the
   hsd_dn code (two thirds of I_HSD, which is I_HSD - I_LSD with calibrated legs) beside I_ADD units equal to S1's.
   Bench ``blocks`` gave a step of 0.07 mA or less at every corner (row ``vm_current_step``). S2 is now a
   quarter-switch copy of the whole HSD path on the hsd_dn code (see the source and sink ripple below).

Pre-driver edges and delay
   The first pre-drivers gave 113 ps edges at tt with too high a fan-out per stage, and predrv_p and predrv_n
   differed by 64 ps. Resizing brought the edges to 48 ps, and three input inverters on predrv_n match its delay to
   predrv_p within 7 ps.

Serialiser and clocks
---------------------

Latch keepers fought the transmission gates
   A 0.42 by 0.5 um keeper held a latch node at 0.66 V against a minimum transmission gate, so the latches were made
   dynamic. That left their storage nodes undefined whenever the clock stops (see the regulator start below). Each
   latch now holds through a minimum clocked inverter that is off while the latch is open, so it never fights the
   write. It costs about 5 ps of clock to q.

Latch-mux clock to q
   With a clocked-inverter selection the clock to q was 226 ps at tt. Transmission-gate selection brought it to
   132 ps, and a second selection for qb avoids the 181 ps of an inverter after q. The aims of 80 ps for latch_mux
   and 120 ps at ss_cold for mux_final are still missed, so the stage clocks are delayed instead (see the settling
   margins below).

One-hot encoder
   NOR2 outputs with two series PMOS took 262 ps into 11 fF. A NAND and an inverter per line take 172 ps at tt.

Divider clock to q
   The first divider took 181 ps with 27 ps of q to qb skew, because 1 um slave gates from 0.84 um inverters gave
   100 ps edges. Wider slave gates and inverters brought it to 91 ps at tt and 116 ps at ss_cold. One more buffer
   stage made it slower (168 ps). The 80 ps aim at tt is still missed.

Clock buffer edges
   A two-stage ckbuf gave 77 ps edges. A three-stage taper gives 48 ps, at the cost of 182 ps of delay at tt.

Clock receiver skew
   A receiver output with a P/N ratio of 2.9 gave 34 ps of skew at ss_cold. A ratio of 1.75 gives 3 ps.

References and regulators
-------------------------

Ladder tap mismatch
   Units of one short res_high_po_5p73 gave up to 0.18% of tap error, because the heads were about 20% of a unit's
   resistance. Each unit is now three parallel devices at L = 15 um, which gives 0.06% worst over three samples.

Class-AB control of vreg_mid did not fit the supply
   A folded cascode with the usual floating class-AB control needs two stacked PMOS gate voltages, about 2.2 V. The
   regulator now uses two loops on one 100 pF capacitor (a PMOS source device and an NMOS sink device, each with
   its own amplifier), the sink loop set 12 mV above the source loop by a finger imbalance, and a 150 uA bleed.

vreg_mid stability
   An amplifier with high gain driving the pass gate put the loop crossover far above the gate pole. A series
   lag network (4.9 kohm and 16 pF) on each gate gives high gain at DC and a gain of about 2.5 near crossover. With
   the amplifier of the crossed-corner repair below, the phase margin is 48 to 67 degrees over load and corner.

vreg_mid hand-off between its loops
   When the load swapped between sourcing and sinking, the idle loop had to slew its lag capacitor before its
   device conducted, so VM moved by 0.3 to 0.8 V for a 1 mA swap. The sink loop is gone. One PMOS source loop works
   against a fixed 2.8 mA sink mirrored from the bias (class A), so nothing hands over. A first class-A version with a
   40 uA amplifier tail moved VM by 41 mV at tt, and a 160 uA tail left the input pair short of headroom at ss (88 mV
   at ss_cold). An 80 uA tail with a 7.3 pF lag capacitor gave 22.7 to 28.3 mV at the locked corners (row
   ``vm_handoff``, bench ``tb_vreg_mid``) and 32.4 mV at ss_hot_passives_low, which the next note closes. The fixed
   sink costs about 5 mW.

vreg_mid load swap at the crossed corners
   At ss_hot_passives_low the low resistor corner lowers the amplifier's gain above the lag zero and the low MIM
   corner takes about 11% off the MIM decoupling, so with the load sunk the loop crossed over at only 13 MHz and the
   swap moved VM by 32.4 mV. A larger tail alone does not help, because the W 10 mirror load then pulls the pair's
   drains down. With a 160 uA tail they sat at 0.19 V at ss_cold, 27 mV above the tail, and VM ended 39 mV high. The
   tail now carries 200 uA with the mirror load at W 25, which keeps the drains at 0.31 V, and the lag resistor is
   3.9 kohm so that the gate pole stays above the faster crossover. A loop break at the pass gate, in a deck that is
   not kept as a bench, gave 8 to 55 MHz of crossover and 48 to 67 degrees over -2.5 to +2.5 mA at the locked and
   crossed corners. Bench ``tb_vreg_mid``
   gives 13.7 to 20.1 mV through the swap at all eight corners. The tail adds about 0.2 mW.

vreg_src at ss_cold
   At ss_cold the PMOS pass fed from VM (0.855 V) stayed in weak inversion even with its gate at 0 V, so VR1 ended
   24 mV low at 1.5 mA and 43 mV low at 2 mA. The pass is now an NMOS follower from VM with its body on VR1 in a deep
   n-well and an 80 uA bleed. Its gate sits at 1.41 V at 2 mA at ss_cold. With the gate that high the old 8 um mirror
   of the output stage went into triode and left VR1 5 to 7 mV low, so the mirror grew to W 64u L 4u and one extra
   finger on the input device takes out the rest. Bench ``tb_vreg_src`` gives -1.1 to +0.7 mV at 2 mA at every
   locked and crossed corner (row ``vr1_error_2ma``).

Source and sink amplifiers
   A five-transistor amplifier gave 8 to 12 mV of systematic offset, and a two-stage version had three low poles
   and negative phase margin. A single-stage symmetrical amplifier with Miller compensation across the pass device
   gives 73 to 83 degrees and under 1.5 mV of offset.

Output impedance of vreg_src and vreg_snk
   Above the loops' 1.3 MHz crossover each regulator's output rested on 1/gm of its pass device until the 100 pF of
   decoupling took over near 30 MHz. Bench ``tb_vreg_src`` read a peak of 47.4 ohm at tt and 53.1 ohm at ss_hot,
   ``tb_vreg_snk`` 45.0 and 50.3 ohm, and bench ``zq`` gave the inner levels 10.0 dB of return loss at 4 MHz at tt.
   A loop that integrates peaks at 1/gm whatever its crossover, because the gate then moves in quadrature with the
   output, so a faster or less compensated loop alone does not lower it. Each regulator now has a fast path beside
   its amplifier. A 40 uA PMOS pair compares the sense input with the reference, a half-scale NMOS mirror and a
   resistor load give it a flat gain of 2.6 (vreg_src) or 3.9 (vreg_snk) to about 300 MHz, and a 40 uA PMOS
   follower drives the pass gate through the 9 pF capacitor. That capacitor keeps the pair's DC and offset off the
   gate and stays the slow loop's integrator. vreg_snk lost its Miller capacitor, its pass device went from W 300u
   to W 150u to lighten the follower's load, and it gained a sense input, tied to VR2 in the regulators' netlist,
   so that its bench breaks the loop as ``tb_vreg_src`` does. Both paths read the sense input, so the margin is that
   of the whole loop. The MOS decoupling under each output's MIM grew from 58 to 124 pF in the same footprint, which
   holds the fast crossover to about 100 MHz. The peak is now 9.9 to 14.1 ohm (vreg_src) and 10.1 to 14.7 ohm
   (vreg_snk) at the locked corners, with at least 83.8 and 58.0 degrees over 0.25 to 2 mA (rows
   ``vr1_phase_margin`` and ``vr2_phase_margin``), and bench ``zq`` gives 13.0 and 13.8 ohm at tt and 18.8 dB of
   inner-level return loss at 4 MHz. Each regulator draws 78 uA more from VDD. At ss_hot_passives_low the low
   resistor corner lowers the fast gain, and vreg_snk reads 19.6 ohm.

Fast path, first versions
   - A pair whose load resistor drove the coupling capacitor directly saw the pass gate and the amplifier's output
     devices, about 0.26 pF, so its pole sat near 100 MHz with only 6 kohm of load. The deck of bench
     ``tb_vreg_src`` on trial netlists gave 22.7 to 26.8 ohm at tt, and 19.8 ohm needed about 180 pF of
     decoupling.
   - A resistor load alone has to carry half the tail, and the follower's headroom allows about 0.5 V across it at
     ss_cold. A 31 kohm load, which the sink's gain needed, put 0.65 V there and the follower's current source in
     triode at ss_cold. The half-scale mirror adds half the other side's signal and takes half the DC off the
     resistor, so the same gain needs two thirds of the resistance and a third of the drop.
   - At L 0.35 um the source regulator's pair needed 0.99 V of source-gate voltage at ss_cold with its inputs at
     VDD/3 and left its tail in triode. L 0.18 um lowers the threshold enough.
   - With the original 100 pF on each output the sink's fast loop crossed over near 150 MHz at ss_cold and kept
     39.6 degrees there.
   - A wider sink pass device for more gm loaded the follower. From W 600u to W 900u the margin fell by 5 to 8
     degrees and the peak did not fall, while W 200u instead of W 300u gained 5 to 9 degrees for about 1 ohm of
     peak, which a larger load resistor won back.

VR2 with the stack off
   vreg_snk had no current of its own, so with both lanes disabled its pass device went off and VR2 fell to the
   leakage of the stack. Bench ``tb_powerup`` at tt read VR2 at 47 mV (253 mV below VDD/6) with stack_en low. When
   the stack came on, the pass gate had to rise from 0 V to about 0.79 V, and only the 10 uA integrator could move
   it (about 1.1 V/us into the 9 pF capacitor). Bench ``wake`` at tt on a copy of the netlist without the fix, not
   kept, put VR2's one-period average 204 mV above VDD/6 at 106 ns and took 1647 ns to stay within 5 mV. vreg_snk
   now takes about 100 uA from VDD into VR2 through res_high_po (L 14 um), so its pass device keeps conducting and
   its gate only moves from 0.64 to 0.80 V. ``tb_vreg_snk`` reads 101 uA more from VDD at tt (219 uA in all).
   Bench ``wake`` gave 961, 1174, 983 and 768 ns at tt, ss_hot, ss_cold and ff_cold in ``signoff sim`` on the
   stack before the specification's devices, and 921, 1136, 965 and 800 ns in the clean-clone run on commit 303cc31
   (row ``stack_wake``), with VR2 the slowest rail at each. VR1 and VR2 move by up to 44 mV in their one-period
   averages.

Channel, logic and benches
--------------------------

Channel loss first missed
   The first trace model lost 2.84 dB at 1 GHz, because the hand estimate left out the internal inductance of the
   skin network. The skin resistance was set to 316 ohm/m, which gives 3.00 dB.

Gearbox phase taken from reset
   The first testbench did not catch a gearbox that took its half from the time of reset release, because either
   edge keeps the bit order in a zero-delay run. The testbench now checks which edge launches the first half.

Bridge bit order
   The first cosimulation showed no PRBS, because the Verilator shim maps the first node of each list to the top bit
   of the vector. The node lists now run from the top bit down.

vlnggen reports success on failure
   vlnggen exits 0 when Verilator fails, so a stale object could be used. The build deletes the object first and
   checks for it after.

Latency off by one with errors present
   One wrong symbol closes the labelled eye at every phase, so the measured centre moved and the latency came out one
   UI late. The centre is now taken from the UIs that were decided right.

Truncated raw file read as good
   An ASCII raw file cut inside its last number still parsed. The reader now requires the data to end with a line.

Regulators started at the wrong load
   With dynamic latches the operating point put every serialiser line high, so every leg and both load switches
   conducted together. The regulators solved their operating point for that load, and a few nanoseconds later the
   first real symbol took it away. Their loops cross over near 1 MHz, so VR2 rose 0.36 V during the run and the PAM4
   inner levels collapsed. The latches are now static, the lane holds each latch's node pair at the state of the
   logic's reset output (NRZ 0, PAM4 -3) during the operating point, and VM, VR1 and VR2 start within 1 mV of their
   stated values.

Regulator outputs held during the operating point
   Holding VM, VR1 and VR2 with initial conditions left the forcing source to carry the load, so each regulator's
   loop was open at DC and its pass device started at an arbitrary point. The outputs now get their stated values as
   nodesets, which the operating point is free to move.

Logic start-up
   The logic sent its first PRBS symbol about 12 cycles of the 250 MHz clock after reset, through a three-flop chain,
   two word-clock flops and a gearbox that took each word on the second edge. The lane allows 40 UI before the compared
   symbols. The word domain now leaves reset one 250 MHz cycle after the serial domain, the generator resets to its
   first word, and the gearbox takes the word held through reset on the third edge. PRBS now leaves on the third
   250 MHz edge after reset for either phase of the word clock.

Stack on before the serialisers held a symbol
   stack_en reset to 1 and the serialiser latches have no reset, so at power-up with no clock the final stages could
   hold d = db = 1 or h3 = h0 = 1, with both legs of a pin on, for as long as the clock was missing. The register
   port that turns the stack off runs on that clock. Enabling a lane with both lanes off also put about 1.5 mA into
   VR2 at once, and the inner levels were wrong for 1 to 2 us. The logic's stack_en now resets to 0 and rises 8 word
   clocks after the word domain's release, once the reset symbols have reached the final stage, and both lanes stay
   parked for 256 word clocks after every rise. The lane's cosimulation and the model that is compared with it keep
   the stack on from reset without a wake, as the lane's settled start needs. With every final-stage line high, no
   clock and stack_en low, bench ``tb_powerup`` reads at most 0.44 uA at tt and 1.23 uA at ss_hot into the driver,
   almost all of it the pre-drivers' leakage on VDD and VSS, against 30.6 mA with stack_en high in a copy of the
   deck. The fix acts only where the driver's stack_en is driven. mobstak_tx ties it to vdd and leaves the logic's
   output unconnected, so in the transmitter a stopped clock can still hold both legs of a pin on. That stays open,
   and the README and datasheet say so.

NRZ eye width at ss and ff_cold
   The NRZ eye read 0.56 to 0.59 UI wide at ss_cold, ss_hot and ff_cold against 0.84 at tt. The eye was not that
   narrow. The measurement folded the waveform on 32 phases fixed from the start of the compared window and let the
   open span wrap from the last phase to the first of the same row, where each row holds the next symbol, so an eye
   centred near the grid's edge was cut there. The eye is now folded at 128 points per UI between two mean crossings
   of the middle threshold, with the UI either side tried as well, and the span never wraps. On the first lane's
   netlists bench ``lane`` then gave 0.766 UI at ss_cold, 0.797 at ss_hot and 0.891 at ff_cold.

Package resonance on the die supplies
   The 1 nH and 0.1 ohm of package on each rail resonated with the on-die decoupling near 230 MHz with a Q of 13.5
   (bench ``tb_supply`` with the first decap cell: 39.8 ohm peak), so the die's own VDD-VSS moved by 170 to 200 mV
   under PRBS7. The regulators hold their outputs against the die's own VSS, so bench ``lane`` takes their ripple
   and VM's mean against it. A damped bank of 490 pF behind 2.4 ohm of res_high_po brought the Q to 1.2 to 1.4, but
   the lane still gave 78 to 91 mV. Ammeters on every block's supply in a lane run at tt, a copy of the deck that is
   not kept, put 80 of the 88 mV that the package and decoupling predict from the measured currents on the
   pre-drivers, whose current follows the PRBS7 transitions. The clock tree accounted for 3.4 mV and the stack for
   5.9. The ripple lay in the 100 to 400 MHz band around the resonance (66 mV) and in the pre-driver edges above
   400 MHz (52 mV), with no start transient and only 5 mV below 40 MHz. The decap cell then had 720 MOS units
   undamped and 1440 behind 1.2 ohm, with two MIM layers stacked over each bank, about 0.7 nF and 1.4 nF. Its MOS
   area grew from 0.072 to 0.173 mm2. Bench ``tb_supply`` gave a Q of 1.10 to 1.45 over the locked and crossed
   corners (row ``supply_q``), and the lane 35 to 43 mV (row ``die_supply_ripple``). The next note replaces the
   second MIM layer.

Second MIM layer on the die decoupling
   The banks above met the die supply ripple with 324 pF of cap_mim_m3_2 stacked over the cap_mim_m3_1 plates, 108 pF
   on the undamped bank and 216 pF on the damped one. That layer needs a mask that the specification's devices
   (nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1) do not, so it was taken out. Without it the die's supply
   impedance seen through the package rose by 11 to 19% from 100 MHz up at tt, in an AC deck on the cell that is
   not kept as a bench.

   The 8 um gates were a second problem. The kit's BSIM4 cards are quasi-static, so every bench sees a MOS capacitor
   without its channel resistance. A copy of the nfet_01v8 card with acnqsmod set gives a 10 x 8 um unit 326 ohm in
   series at ss_hot (232 at tt), so the undamped bank's 0.45 ohm exceeded its 0.35 ohm of reactance at 1 GHz. For
   the same charge that resistance falls with the square of the gate length.

   The undamped bank now has 3600 units of 10 x 2 um under 80 cap_mim_m3_1 plates, about 0.72 nF at tt, and its RC
   corner moved from 0.8 to about 12 GHz at ss_hot. The damped bank has 3600 units of 10 x 4 um under 160 plates,
   about 1.43 nF, whose channel adds 0.05 ohm to R1 at ss_hot where 8 um gates of the same area would add 0.18. The
   banks held 0.67 and 1.35 nF before, and R1 is unchanged. Every bank's MIM plates cover no more than its gate area.

   .. list-table::
      :header-rows: 1

      * - Area
        - Before
        - Now
      * - MOS gate area (mm2)
        - 0.173
        - 0.216
      * - cap_mim_m3_1 plates (mm2)
        - 0.162
        - 0.216
      * - Second MIM layer plates (mm2)
        - 0.162
        - none

   The shorter gates need more contacted diffusion between fingers, so the drawn footprint grows more than the gate
   area, to about 0.24 mm2 against 0.18 mm2 with 0.4 um of diffusion a finger. That is an estimate, because the cell
   is not drawn.

   In the AC deck the new cell's impedance lies 1.5 to 8% below the old one's from 80 MHz to 3 GHz at all four
   locked corners, and up to 1.9% above it from 40 to 80 MHz, because the resonance moved 1.4 to 2.8% lower. With the
   channel resistance of the acnqsmod copy in both cells the new one is 16 to 56% lower from 1 to 3 GHz, and up to
   3.2% higher from 40 to 130 MHz, because the old 8 um bank's channel resistance had damped the resonance (peak
   1.76 against 1.73 ohm at ss_hot). Bench ``tb_supply`` gives a peak of 1.76 to 1.88 ohm and a Q of 1.09 to 1.39
   over the locked and crossed corners, against 1.81 to 1.99 ohm at the locked corners and a Q of 1.10 to 1.45
   before. Bench ``lane`` at ss_hot gives 44.2 mV of die supply ripple against 45.8 in the run that the README's
   results table names (row ``die_supply_ripple``, at most 50 mV). Its other figures stay where they were: PAM4 eye
   127 mV, source and sink ripple 14.0 and 12.8 mV, VM ripple 15.5 mV. These benches ran with ``signoff sim`` on
   commit ae45396, the lane on the schematic with the extracted stack. The lane was not run at the other corners,
   where the impedance above 80 MHz fell by as much as at ss_hot or more.

Lane run time
   The lane was over the 8 CPU minutes planned. About 2900 BSIM4 devices are evaluated about five times per time
   point, and the step and the simulated time set the rest.

   - Solver and start: the default solver took about 36 CPU seconds per simulated nanosecond and KLU about a third
     of that. The operating point needed six CPU minutes of gmin stepping, so the lane solves the analog operating
     point and a 2 ns run of the clocks and serialisers first and starts from both with uic.
   - Tolerances: a relative tolerance of 0.2% and a charge tolerance of 0.1 pC halve the time points (73 against
     152 CPU seconds on a 10 ns slice at tt). The far end moved by 2.7 mV rms after a 3 ps shift.
   - A truncation tolerance of 20 instead of 7 left every time point unchanged, because the XSPICE devices make
     ngspice cut it to 1 whatever the deck sets. Only ``set xtrtol`` reaches it.
   - Solver options one at a time: vntol of 1e-4 saved 5.6% and moved the far end 3.1 mV, abstol changed no step,
     Gear took 24% more iterations and moved the far end by up to 40 mV, and xmu below 0.5 saved up to 13% but
     moved it by 14 to 69 mV because both damp the channel ladders' ringing. None was taken.
   - Device bypass saved 14% of the CPU time per iteration but moved VM's mean from -0.24 to +4.7 mV and the energy
     per bit by 3.9% over the whole run at tt, because it skips the regulators' slowly moving amplifiers. It was
     not taken.

   What was taken, on whole runs at tt with the deck otherwise unchanged: ``set xtrtol=7`` took the Newton
   iterations from 41,864 to 25,752 and the rejected points from 2,027 to 42, because the step then sits at its
   20 ps ceiling. A bench clock built from a tanh of a sine took them to 22,359, because each corner of the PULSE
   clock was a breakpoint. Starting after the word domain's release took 13 ns of idle preamble off the 88.5 ns
   run, and the lane at tt now takes 19,607 iterations over 75.5 ns. The README's run-time section gives the
   figures of each step against the old settings and a reference run at tighter tolerances.

Start after release at ss_cold
   The first lane that started after the word domain's release did so at tt, where the dividers left their
   2 ns settling run with clk_ser falling and clk_word rising. At ss_cold the same run left clk_ser high, so the
   bridge's release pulses ended with a clk_ser edge the logic did not expect, no PRBS7 alignment was found and
   381 symbols were in error. The dividers had started from 0 V and settled to a state of their own at each
   corner (at ss_cold one divider output stood at 0.53 V after 2 ns). Every divider and the clock receiver's
   outputs now start at a stated state that the settling run holds, and the four locked corners end it in the same
   state. The first clk_ser rise then comes 0.5 to 0.7 ns after the start and takes the first word.

Serialiser settling at ss
   The 4:2 stage's inputs move one divider, one latch-mux and (on the PAM4 path) one one-hot delay after the edge
   that launched them, and the final stage's one divider and one latch-mux delay, while each captures a fixed half
   period later. At ss that left 20.9% and 17.7% of the period before capture. The capturing clocks are now delayed
   instead of the data: ck2s passes two extra copies of the clock receiver and ckf four. Copies of the latch-mux were
   tried first, but both of their outputs stay high for about 56% of the period, which cut the final clock's duty
   cycle to 47.9% at ss_cold, while receiver copies keep it at 49.6%. Bench ``serialiser`` at ss_cold gives 61.1,
   35.1 and 43.3% for the 8:4, 4:2 and final stages, and the clocks and serialisers draw about 1.2 mW more.

Settling margin read the start-up glitch
   With the lane started from initial conditions, the logic's output buffers glitch high for a few tens of
   picoseconds, and the settling measurement took that as the first data crossing (settle_84 38.9% against 76.3%).
   The margins are now taken over the compared window only.

Pre-driver skew after the NRZ pull-down moved to NMOS
   nrz_dn needs active-high gates, so it is driven by predrv_n while nrz_up keeps predrv_p. The first pairing gave
   61 ps of skew at tt (bench ``tb_predrv``), because predrv_n had two extra front inverters and a NOR too weak for
   the 0.6 pF nrz_dn load. Both cells were resized for their own loads, which gives 6 to 14 ps.

Multiplier ignored on fixed-width poly resistors
   ``mult`` on res_high_po_5p73 and the other fixed-width wrappers does not reach the resistor inside the kit's
   wrapper subcircuit, so 25 parallel units simulated as one (129 ohm both ways, operating point at tt). The generic
   res_high_po with W and mult scales correctly, and the damping resistor of the decap cell uses it. The ladder draws
   its parallel devices one by one for the same reason.

Calibration awake all the time
   zq_bias drew about 4.9 mA whenever the IP was powered, although calibration runs only at start-up and on request.
   The sequencer now drives zq_en, high only while it is busy, and waits 256 word clocks (2.05 us) after it rises
   before its first decision, about twice the 1.02 us that zq_bias takes to settle from power-down at any locked or
   crossed corner. With zq_en low every bias line of zq_bias goes to its off rail, the iref diode and its mirrors
   share one foot switch so that their ratio stays, the amplifier has a foot switch of its own, the VDD/8 divider
   opens at its top, and each replica tap divider opens in its middle. The first replica tap switches (8 um NMOS,
   64 um PMOS) moved the quarter taps by 0.10% of their span, so they were widened to 32 um and 256 um for 0.03%. With
   PMOS switches at 0.15 um the crossed corner ff_hot_passives_high leaked 5.1 uA, because a 0.15 um PMOS leaks about
   20 nA/um at ff and 85 C against 3 pA/um at 0.25 um, so every PMOS switch and pull-up is 0.25 um long. Bench
   ``tb_zq_bias`` gives 0.8 to 34 nA at the locked corners and 1.7 uA at ff_hot_passives_high (row
   ``zq_off_current``).

zq_bias's reference shared with the bias
   zq_bias and the bias each take their 10 uA into a mirror's diode, so one 10 uA source feeding both is split
   between them. The pin check scales its window from zq_bias's share. By the schematic's ratios zq_high stands at
   1.35 mA of pin current for a full 10 uA, so with less than about 8.3 uA the 1.125 mA of the 200 ohm reference
   lies above it. No simulation of the shared source is kept. The check then flags reference high, the calibration
   writes no codes and the lanes stay at the reset codes. Every bench gives zq_bias a source of its own, so none met
   the shared case. The datasheet's pin table now names that reference (zq_iref), and the README and datasheet say
   that it must not be shared with iref.

Calibration bench on ideal rails and blind to a failed calibration
   Bench ``zq`` drove VM, VR1 and VR2 from sources at their targets and judged only the impedance, while the
   sequencer restores code 8 after a flag or a time-out and code 8 reads 46.8 to 47.9 ohm at tt, so a calibration
   that timed out passed. Both decks now hold the package supply, ladder, bias, the three regulators and the
   decoupling, with both lanes parked on the calibration's rails, and rows on the calibration's status count every
   flag. A first version stopped the bench instead, but a bench that stops gives its rows no value, which the
   sign-off's fault check does not count as a catch, so the planted time-out slipped through. On the real rails the codes at ss_hot moved by one step on four
   leg types (10/12/12/10/12/12 against 10/11/11/10/11/11), and tt's error went from 1.49 to 2.37%. The first deck
   took 372 CPU seconds at tt against 75 before, because each clock and address edge of the bench's pulse sources
   set a cluster of small time steps (21,016 time points) in a matrix four times larger. A digital clock and
   address from XSPICE's d_osc oscillators, tried next, gave one run that never strobed the comparator and, with
   looser tolerances, one that ended early with wrong codes. We did not find why, so they were dropped. The clock
   and the register address now come from a d_source pattern of timed events, which cut the deck to 11,754 time
   points and the bench to 163 CPU seconds at tt with the same codes and status as the deck with pulse sources.
   In a whole sign-off run the thirteen runs of bench ``zq`` still took 4,474 CPU seconds (240 to 551 each) against
   about 1,300 before, and ``.ci/run`` took 2771 s (commit 8ee0c5f). The parked stack alone doubled the calibration deck (136
   against 66 s at tt), so it now stands as a resistor for each conducting path, of its own V/I from an operating
   point of the extracted stack on the same rails. A relative tolerance of 0.2%, which halves the lane's steps,
   cut the deck's time points by 56% but moved four codes at tt, so it was not taken. With the resistors the thirteen
   runs took 2,509 CPU seconds (161 to 264 each) on commit 4df52e1.

Impedance deck out of memory
   The first impedance deck on the IP's rails held six transmitters and kept every node's vector of every analysis,
   about 2.3 GB, and with seven lanes of 2.4 GB each beside it the machine's 24 GB ran out and lanes were killed. It
   now keeps only the currents and voltages that its runs read (about 1.1 GB for the bench's largest process).

Calibration deck tolerances that moved decisions
   The XSPICE devices of the calibration deck make ngspice cut its truncation tolerance to 1, and at tt the deck
   took 38,971 Newton iterations and 11,377 time points. Back at the default of 7 it took 28,085, but the
   comparator's latch then decided wrongly at up to 10 mV of input, so lsd_src ended at code 12 and nrz_dn, hsd_dn
   and lsd_snk one code off (8, 6 and 9 against 7, 7 and 8). At 3 the pair of decisions of lsd_snk at 0.4 to 0.6 mV of
   input turned and left code 7. Device bypass, which skips a device whose voltages have hardly moved, moved hsd_dn to
   code 6 on its own and took 7% more iterations, and with a tolerance of 7 it still moved two codes, so it was
   not taken. The deck now runs at a tolerance of 2 with a 4 ns step ceiling, which takes all 38 decisions of the
   tt run as before in 30,335 iterations. A decision within a few mV of a trip still depends on the tolerance, so
   a code next to such a trip is good to one step. In the second ss_hot mismatch sample nrz_dn now ends at code 12
   against 11, from a decision at 2.4 mV of input that the deck at a tolerance of 1 took against the input's sign.
   Figures from scratch copies of the deck on the schematic with the extracted stack.

Impedance deck operating points
   Every ac analysis of the impedance deck solves its operating point again from scratch, and at tt each of the
   thirteen (an op and six ac runs at the calibration temperature, an op and two ac runs at each shifted one) fell
   back on gmin stepping, about 1000 Newton iterations and 10 CPU seconds apiece, 145 CPU seconds for the deck. The
   ops at the shifted temperatures are gone, because the ac runs after them solve their own. Node sets on the three
   pass gates of each level, from the parked deck's operating point, let every operating point at tt converge
   directly in 60 to 124 iterations with a first attempt of 300 instead of 100, and the deck took 54 CPU seconds
   with every figure within 0.02%. The same node sets do not help everywhere. Every operating point of the first
   ss_hot mismatch sample converged directly, two of nine of the second, and none at ss_hot without mismatch, even
   with 1000 iterations, and each that falls back now costs 200 iterations more.
   Node sets on all 34 nodes of the bias block and regulators converged in about 30 iterations at tt and at ss_hot
   without mismatch, but in no operating point of either ss_hot mismatch sample, because each regulator instance
   draws its own mismatch and the amplifiers' inner nodes then differ between the parked deck and the levels, so
   only the pass gates were kept.

Calibrated band and temperature
   With ideal rails the calibrated errors of every level, corner and sample lay from -5.1 to +6.9% around a mean of
   +0.8% (whole sign-off run on commit bef9e6d), and the largest error of each run was positive in 12 of 13 runs. On
   the IP's own rails they lay from -3.6 to +4.1% around -0.3% (commit 8ee0c5f), and with the stack's metal from
   -4.8 to +5.1% around +0.1% (commit 4df52e1), so no term of the calibration was changed to centre the band. Over -20 to 85 C
   the legs drift by 0.060 to 0.097% per degree at fixed codes (``make impedance-temperature``), and every level
   stays within 6.43% of 50 ohm 30 C from its calibration (row ``impedance_drift``).

Comparator standby read at its metastable point
   The first off-current operating point read 82 uA, because the comparator's output latch rested at its metastable
   middle in the DC solution. Its standby current is now measured in a transient after one decision
   (``tb_comparator``), and with Gear integration, because under the trapezoidal rule the few nanoamperes rang by
   31 uA either way.

vreg_src loop-gain bench stiff
   A second regulator with an open loop for the loop-gain sweep shared the reference step and stalled ngspice at
   ss_cold. The bench now breaks the loop of its only regulator with an inductor and capacitor whose values are
   altered for the AC sweep and put back afterwards.

Comparator offset at high common mode
   The first comparator sizing gave offsets up to 14 mV at VDD less 0.14 V (bench ``tb_comparator``, mismatch
   samples at tt), because a wide NMOS tail put the pair in strong inversion and the first stage had little gain over
   the latch's mismatch. Starved tails, latch and relay devices at L 1 to 2 um and 96 um2 pairs brought the sigma of
   20 samples to 0.88, 0.91 and 1.34 mV at 0.45 V, 0.2 V and VDD less 0.14 V. With the PMOS pair's body on its tail
   the PMOS stage was too slow to decide at 0.2 V common mode, so its body is on VDD.

Calibrated codes off by several codes
   The first calibration at tt gave lsd_src code 12 where a DC sweep of its replica put the trip at 7.3 (bench
   ``zq``). The comparator's dynamic pairs kick their gates in common mode, and the quarter tap follows the kick
   while the replica node does not, so the kick became an offset that the swap could not cancel. Each replica node
   now reaches the comparator through a copy of the tap's Thevenin resistance and capacitance.

Calibrated legs one LSB low
   The sequencer settles on the first code at or past the trip, so with the filters in the V/I of four legs came out
   3.4 to 4.7% low at tt. Each replica now carries an always-on half-LSB segment, which puts V/I within 1.1% at tt.

d_cosim outputs above 32 bits
   ngspice's Verilator shim tests output bits with an int mask, so bit 32 and up alias the low bits, and a second
   d_cosim instance of the same model crashed ngspice. Bench ``zq`` uses an 18-bit output and reads codes and status
   through the register port after done.

Codes written after done
   The sequencer first set done on the same edge that the register block took the codes, so a read at done still
   saw the old codes (``tb_zq_seq``). The codes are now written one clock before busy falls. A code write on the clock
   after a start was also taken, because busy follows the start by a clock, so the register block treats a pending
   start as busy.

Logic library not loaded from a path with capitals
   ngspice lower-cases the string parameter that gives d_cosim its library, so in a checkout whose path held capitals
   the lane ran with its logic missing and only printed a message, and the lane then failed later on its
   measurements. The run now fails on that message, and the build stops in a checkout path with capitals.

Serialiser bench behind the driver's ports
   When the pre-drivers took stack_en, the deck of bench ``serialiser`` kept the driver's old port list, so ngspice
   refused it at every corner. It now ties stack_en high as the transmitter does, and a test checks every instance
   of that deck against its subcircuit's port count.

Final stage bit order sampled on an edge
   ``tb_mux_final`` sampled each half of q at a fixed time after the clock, which at ss_hot and ss_cold (189 and
   200 ps clock to q) fell on the edge after the clock's fall and printed a wrong bit order. Each half is now sampled
   at its middle plus the slowest clock to q, and the order is right at every corner.

Model too slow in Icarus
   The model's pulse-response convolution ran at about 0.3 million multiply-adds per second in Icarus, so 6 us of
   model time took 141 s. The model and its benches are built with Verilator, which compiles in about 22 s and runs
   the same in 0.4 s.

Model receiver strobe stretched every UI
   The model's sampling strobe was a 1 ps pulse made with a delay inside the symbol loop, so every UI lasted 501 ps
   and the far end never aligned with PRBS7. The strobe is now set and cleared at step boundaries.

Source and sink regulator ripple at ss
   The first lane met rows ``source_ripple`` and ``sink_ripple`` (22.3 and 23.6 mV worst, ff_cold). With the legs
   calibrated on the model, S2 following the hsd_dn code and vreg_src a follower, the lane gave 29.5 and 28.6 mV at
   ss_hot and 26.8 and 25.2 mV at ss_cold. S1 followed only the load-current code while the LSD legs follow their
   calibrated codes, so VR1 and VR2 carried 0.27 mA less on outer symbols than on inner ones at ss_hot and 0.24 mA
   more at ff_cold (bench ``tb_stack``). S1 is now a copy of the LSD path. Half-switch lsd_src and lsd_snk units sit
   in series, each group on its own code, and each unit's second resistor stands for half the far end and the
   channel's copper. Two groups in series follow both codes without a product of codes. S2 became a quarter-switch
   copy of the whole HSD path on the hsd_dn code, and the load-current code no longer reaches the stack. Bench
   ``blocks`` gives a VR1 and VR2 step of 0.014 mA or less at the locked and crossed corners (row
   ``source_sink_current_step``). The lane then gave 23.2 and 25.4 mV at ss_hot, because what remained was the
   charge that each transition draws from VR1 and VR2 to move the pins (54 to 366 fC), which S1 does not copy and
   which the 51 pF on each output carried alone above the loops' 1 MHz crossover. Both regulators now have 102 pF
   (MIM over MOS in accumulation), with phase margin still 67.6 degrees or more at every locked and crossed corner
   (bench ``tb_vreg_src``), and the lane gives 15.3 and 17.0 mV at ss_hot, 14.8 and 15.4 at ss_cold, 14.6 and 14.8 at tt and 14.7 and 14.2 at
   ff_cold.

Phase margin sweeps dropped a failed load
   ``tb_vreg_src`` and ``tb_vreg_snk`` took each load's phase margin with ``meas`` in a loop and printed the
   smallest. After a new analysis a failed ``meas`` leaves no vector, so the list of margins lost that load and the
   row judged the others. Both benches now count the loads measured against the loads swept and quit with an error
   when one is missing, so the row gets no figure. A copy of ``tb_vreg_snk`` whose sweep started at 30 MHz, not
   kept, measured 2 of 4 loads and exited 1. Each sweep now includes a load of 0, where only the bleed (vreg_src)
   or the standing current (vreg_snk) flows.

Wake bench operating point and run time
   The first deck of bench ``wake`` started from the operating point with no nodesets. At ss_hot, and at tt
   before the nodesets on VM, VR1 and VR2, KLU's dynamic gmin stepping failed and true gmin stepping ended on a
   state with every pre-driver half on and the die's VSS 43 mV above the board. Nodesets on the die's VDD and VSS
   helped only with the lane's looser tolerances. The default solver finds the right state from the rail nodesets,
   so the bench now solves the operating point in a deck of its own without KLU and gives the transient deck every
   node of it but the two pass gates as nodesets. In 40 ns trial runs at tt, not kept, the transient took 25 to
   33 Newton iterations per time point with the stack off against about 4 with it on, and the channels' RLGC
   ladders set about 130 time points per symbol edge against 47 with their DC resistance alone. The symbols now
   start with stack_en, each far end is the channel's DC resistance behind the near pads, and the symbols run at
   50 MBd.

Wake bench tolerances
   The first wake deck took the lane's reltol of 2e-3 and chgtol of 0.1 pC with a 2 ns step ceiling. In trial runs
   at tt, not kept, VM's one-period average ended 0.1 mV, 10.2 mV and 6.3 mV below VDD/2 with ceilings of 2, 0.5
   and 0.2 ns, still drifting at the end of the two finer runs, and VM's settling time read 0, 726 and 0 ns. VM
   follows the midpoint reference, whose 400 kohm and 3.6 pF filter (1.44 us) sums a small charge from every edge,
   so the error of each edge accumulates. With the default tolerances VM ended 1.7 and 2.0 mV above VDD/2 with
   ceilings of 2 and 0.5 ns, and the wake read 957 and 946 ns (VR2 in both). The deck now keeps the default
   tolerances with a 0.5 ns ceiling, which took fewer iterations than the 2 ns one.

Wake bench stalled without the driver's ammeters
   The first wake bench read the stack's rails through zero-volt sources inside the driver's SPICE level. An ideal
   source has no place in a level of the IP, and the device-list test rejects one, so they were removed. In the
   clean-clone run on commit 6ae5bae bench ``wake`` then had not finished at any corner after its 30 minutes. With the driver on the rails
   directly, KLU took about 30 Newton iterations a step with the stack off (49,683 iterations for the first 40 ns
   at tt, 150 CPU seconds), and the default solver or a zero-volt source between each rail and the driver's port
   each brought a 10 ns slice from 411 time points to 34. The bench now has those sources of its own, and takes 225
   to 281 CPU seconds at the locked corners.

VM rises with the symbol rate after a wake (open)
   Bench ``wake`` runs its symbols at 50 MBd. The same deck at tt with 200 MBd symbols, run once and not kept, took
   546 CPU seconds and read 952 ns for VR1, 1065 ns for VR2 and 1393 ns for VM, which then ended 8.9 mV above
   VDD/2 against 1.8 mV at 50 MBd. In the 50 MBd trial runs VM followed the midpoint reference, which rose by
   2.3 mV over the run while the die's VDD less VSS moved by less than 1 mV. A trial deck of the ladder alone, whose
   supply dipped by 40 mV for 2 ns every 5 ns, moved the reference only by half the drop of the supply's mean. The
   cause is not found yet, and at 2 GBd the rise may be larger than the wake allows.

Model eye against the transistors
   The model's smallest PAM4 eye lay 23 to 25% above the transistors' at ss_hot and ss_cold. At ss_hot, comparing
   with the lane's waveforms split the 30 mV as follows. About 14 mV came from the lane's window, which opens five
   PRBS7 symbols after a run of about 35 UI of the reset symbol, so the channel's slow tail of that run still sits
   under the first compared symbols. About 11 mV came from VR1 - VR2, which fell by 13.5 mV under PRBS7 because the
   source and sink loops (lower corner near 1.3 MHz) had not yet taken up the step in their mean load. About 2 mV
   came from edge skew: the final stage rises 37 ps before it falls, so each PAM4 transition shifts by -28 to
   +23 ps. Die supply ripple moved the PAM4 levels by less than 1 mV. The model now takes each regulator's output
   impedance as a band-pass whose lower corner comes from the same AC sweep, restarts the logic from reset at the
   calibrated codes as bench lane does, and is measured over the same 127 symbols. Row ``model_agreement`` reads
   8.4 to 10.2% over the corners of the whole run and 6.1 to 7.9% after the regulators' decoupling doubled. Edge
   skew is still left out of the model (the drawn stack's note below brings it in).

Layout
------

PMOS placed off its grid
   The kit's generator ends a PMOS's bounding box at its n-well, 0.31 um beyond the diffusion, and an NMOS's at its
   poly. Placing both by the same offset left every PMOS 0.18 um off, which failed DRC and LVS. The script now takes
   the offset for each device type.

Tap ring corners and wide met4
   Local interconnect only as wide as the contacts failed li.5 at the tap ring corners, and met4 columns wider than
   3 um failed met4.5b at 0.3 um spacing. The ring now has local interconnect over the whole tap strip, and wide met4
   columns stand 0.4 um apart.

Via cuts for the service current
   The first drain landings had one via2 and one via3 cut each, against 1.7 mA in half a base segment and 0.48 mA per
   cut. Every landing now has four cuts, and via4 regions are at least 3.4 um so that two by two cuts fit.

Floating dummy resistors
   The shorted dummy resistor columns at the ends of each row had no other connection, so every operating point of
   ``tb_stack`` on the extracted stack hit a singular matrix and the bench ran into its 30 minute time-out. The
   dummies now hang on the pin rail.

Rail resistance of the first floorplan
   met2 rails fed from one end, with the buses along the right edge, added an estimated 4 to 9% to a 50 ohm leg.
   The rails are now met2 and met3, strapped every 5 um to met5 feeders, each resistor group stands over its own
   finger group, and the buses run up a trunk in the middle of the cell. This grew the cell from 85,297 to
   118,198 um2 and the NRZ pin's wiring capacitance from 99 to 195 fF.

One device per finger, and no diffusion squares
   Magic writes one line per finger, 2572 transistor lines against 75 in the schematic, which would nearly double
   the lane's device count and its run time, and it writes no ``nrd`` or ``nrs``. The kit's models take the source
   and drain resistance from those, so the code 8 leg resistances read 0.25 to 2.42% below the schematic's. The
   netlist that every bench simulates is now our own extraction of the same layout (``layout/extract.tcl``): the
   fingers of each size merged with ``ext2spice merge conservative``, and each finger's squares set to 0.29 um over
   its width as in the schematic. It passes LVS against the schematic, and ``tb_stack`` on it gives the schematic's
   leg resistances to six digits.

PAM4 eye and model agreement on the drawn stack
   On the extracted stack the lane still meets every row, with less margin: the PAM4 eye at tt fell from 152 to
   131 mV (101 mV at ss_hot), its width from 0.72 to 0.54 UI, and source and sink ripple rose from 15 to 22 mV
   (24.7 mV at ss_hot against 25). The model's parameters came from DC leg tables, DC symbol currents, the
   regulators' AC sweeps and the channel's pulse from an ideal 50 ohm source, none of which the layout's capacitance
   moves, so its PAM4 eye stayed at 164 mV and row ``model_agreement`` read 24 to 41% against 20. Lane runs at tt
   with parts of the extracted capacitance left out (``signoff sim`` on copies of the netlist, not kept) gave a PAM4
   eye of 142.5 mV and 17 mV of ripple without the capacitance of the legs' inner nodes (the drains between switch
   and resistor, up to 188 fF on a base segment), 137.6 mV without the pins' capacitance and 133.3 mV without the
   gates'. Adding each PAM4 pin's 0.48 pF at the source of the channel's pulse response moved the peak-distortion
   eye by only 1.6 mV, so the pins alone do not explain it.

   The model now takes each lane's pulse from a block deck of the pre-drivers and the extracted stack driving the
   channels at the calibrated codes (``mobstak.driver_pulse``), and the charge that each transition draws from VM,
   VR1 and VR2 from the same deck. Three versions were run with ``signoff sim`` on bench ``lane``:

   * Pulses fitted to the deck with ideal symbol lines (100 ps ramps) and the rails held. At tt the deck's far end
     differed from the ideal-source prediction by up to 26 mV at the eye centre and 19 mV rms, and by 2.4 mV rms
     after the fit. The model's PAM4 eye over the lane's window fell from 164 to 140.5 mV at tt.
   * The same with the transition charges. The model's VR1 - VR2 then moves by 48 mV peak to peak at the lane's
     sampling instants at tt, against 38 mV on the transistors, with a correlation of 0.72. Row
     ``model_agreement`` read 8.6, 15.2, 11.7 and 7.9% at tt, ss_hot, ss_cold and ff_cold (model PAM4 eye 142.6,
     116.5, 119.1 and 137.4 mV against 131.3, 101.1, 106.6 and 127.3 mV).
   * The same with the final stage's own cells driving the symbol lines from a clock pair, so that rising and
     falling line edges differ as in the lane. At ss_hot the model's PAM4 eye fell to 114.2 mV and its RLM from
     0.935 to 0.915, against the transistors' 0.918. This version is the one kept. In the run that the README's
     results table names, row ``model_agreement`` reads 9.0, 12.9, 8.4 and 6.0% at tt, ss_hot, ss_cold and
     ff_cold.

   What remains at ss_hot is spread on the inner levels (29.7 to 30.8 mV rms on the transistors against 25 to 27 mV
   in the model, over the 127 compared symbols). The difference of each sample from the model's has 5 to 6 mV rms on
   the inner levels and a correlation of 0.45 with the transistors' VR1 - VR2. The deck adds about 50 CPU s to every blocks and lane run at ss_hot with ideal lines, and
   about 77 s with the final stage's cells.

PAM4 pins slowed by a lumped diffusion area in the extraction
   Magic lumps the diffusion of a source net that no finger claims onto one device of that net, whatever well that
   device stands in. When hsd_up and lsd_src moved into blocks of their own, the VM lump (945 um2 on a line of four
   devices) left an nrz_dn dummy in the VM well for an hsd_up dummy in the txp_n p-well. The junction slowed the
   PAM4 pins' edges at the near end from 10.3 to 6.9 V/ns, and bench ``blocks`` at tt gave a model PAM4 eye of
   38.7 mV against 123.6 mV before. ``layout/extract.tcl`` now gives a terminal whose area exceeds twice the
   device's width the figures of its other terminal. That also removes the VR1 lump (189 um2 on a line of two) that
   the earlier layout had on an lsd_src dummy in the txp_p p-well, and the VR2 lump (182 um2 on a line of twelve)
   on an lsd_snk dummy on the substrate. On the earlier layout the fix alone moves the model PAM4 eye at tt from
   123.6 to 129.6 mV.

Source islands on the dummy fingers
   The first source bar under the redrawn drain rails had a met2 island at every source strap. A dummy's straps
   stand one finger pitch (0.54 um) apart, so the islands of each dummy touched: 60 met2 spacing errors in the
   kit's KLayout deck and 1560 in Magic's. The islands now stand at least 1 um apart and 0.9 um clear of every
   drain stub.

HSD up well off the pin
   Moving the isolated p-well of hsd_up from the pin to VR1 takes 138 fF off each PAM4 pin, but with a standard
   switch and its body fixed the pin's movement reaches the switch's threshold. tb_stack read hsd_up's small-signal
   resistance 2.2% under its V/I at tt, 4.1% at ss_hot and 7.0% at ss_cold, against 3% for row
   ``leg_linearity``. The same move passes on lsd_src (0.13 to 0.15%), whose switch carries less of its leg and
   runs at lower current. A low-threshold switch (nfet_01v8_lvt) in the VR1 well then read 1.79% at ss_cold, but
   the specification allows only nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, and a low-threshold device
   takes a mask that the IP's users have not paid for.

   A wider standard switch in the VR1 well was sized on the extracted stack with the switches' width and resistors'
   length edited in the netlist (runs not kept). At ss_cold 1.9 times the width read 2.76%, 2.4 times 2.08%, 2.8
   times 1.67% and 3.2 times 1.38%. We drew 48 um (8 fingers of 6 um, the NRZ pull-down's unit) with 1.95 um
   resistors and ran it through ``signoff run signoff/stack.toml``, which passed: 0.46% at tt, 0.97% at ss_hot,
   2.21% at ss_cold and 0.44% at ff_cold, code 0 at 57.0 ohm at ff_cold and code 15 at 41.8 ohm at ss_cold. The
   row of 248 fingers pushed the cell to 279.8 um by 418.2 um (117,021 um2), and the extraction put 312 and 320 fF
   on the PAM4 pins but 422 fF on the inner nodes of one HSD up leg, against 218 fF, each seen through its
   segment's resistor. ``signoff sim`` of bench ``zq`` at tt gave 12.8 dB and 8.42 dB of return loss below and
   above 500 MHz, and bench ``blocks`` at ss_cold a model PAM4 eye of 119.0 mV. Those two runs still had the pins'
   and replicas' metal of the low-threshold layout, which is 0.01 ohm less on each PAM4 pin and 0.06 ohm less on an
   HSD up leg than the estimate of the wider switch's layout.

   The HSD up legs are now back on the standard switch of 20 um with 1.74 um resistors and their p-well on the
   pin, as before the move. ``signoff run signoff/stack.toml`` on commit 528fc5b passed with hsd_up at 0.90% at tt,
   0.65% at ss_hot, 0.59% at ss_cold and 0.85% at ff_cold (the row's worst at ss_cold, 1.06%, is nrz_dn), code 0
   at 57.6 ohm at ff_cold and code 15 at 44.5 ohm at ss_hot. The pins carry 429 and 441 fF and one leg's inner
   nodes 224 fF. ``signoff sim`` of bench ``zq`` with this extracted stack gave 14.2 and 9.31 dB of return loss at
   tt, 14.0 and 9.11 dB at ss_cold and 14.3 and 9.49 dB at ff_cold without mismatch, and 13.9 and 9.07 dB at ss_hot
   in the worst of three mismatch samples (sample 3, impedance within 4.1%). Bench ``blocks`` gave a model PAM4 eye of
   140.3 mV at tt and 129.9 mV at ss_cold, with 1.06% on ``leg_linearity``. Against the low-threshold layout in
   the clean-clone CI run on commit d0c05c3 (15.6 and 10.8 dB at tt, 15.4 and 10.6 dB at ss_hot sample 3, 132 mV
   at ss_cold) that is about 1.5 dB of return loss and 2 mV of eye, less than the wider switch gives up.

Logic flow
----------

Logic timing through the stock flow
   The first routed logic met the router (no violation) but missed setup at the slow Liberty corner by 1.32 ns and
   hold at the fast one by 0.21 ns (bench ``flow``). The gearbox compared its word-clock toggle with its own on
   the serial clock and fanned the result out to 48 registers, 2.8 ns of path against the 2 ns that the clocks'
   phase leaves, and the reset release into the word registers took 2.8 ns against 2.2 ns. The symbol outputs
   took 1.76 to 1.88 ns at the slow corner and 0.54 to 0.59 ns at the fast one, against the lane's window of 1.6
   and 0.7 ns, because the cells' delay changes by a factor of 3.2 between the corners and that window allowed
   1.8. Hold buffers that met the fast corner put the outputs at 3.38 ns at the slow one. Three changes closed it.
   The gearboxes now take only on the serial clock edge that leads a word clock edge by 2 ns, and the word domain
   is released on the edge that leads one by 6 ns, so both crossings are 6 ns paths. The serial clock finds that
   phase from a toggle of its own that the word clock samples, which holds one value for good. A first version
   sampled a word clock toggle on the serial clock instead; its 2 ns paths and the park synchronisers missed by
   0.05 ns at the slow corner, because the word clock's tree is 0.4 ns later than the serial clock's and a late
   sample there would have shifted the phase. Park requests are now taken with each word, on a word boundary. The
   sequencer's search step was worked out once from the comparator's vote through the centre's adder, 0.28 ns
   over its 8 ns at the slow corner; it is now worked out for each of the three vote counts from registers alone and the votes
   pick one at the end, with the same decisions on every clock. The lane's window became 2.2 ns at ss and 0.4 ns
   at ff, the cells' own spread with margin, and 1.0 ns at tt, where the routed logic gives 0.92 to 1.03 ns. The
   8:4 stage still settles 46 to 47% of its period before capture at ss (row ``settle_84``), and bench
   ``serialiser`` at ff_cold keeps 7.9% of the period (0.32 ns) between the capture edge and the next data change
   with the outputs 0.4 ns after the clock. The first symbol now reaches the far end 41 to 44 UI after reset,
   about 8 UI later than before, and the lane's compared window starts at 48 UI instead of 40. The figures are in
   the note on the logic through the stock flow.
