Design failures
===============

Each note gives what failed, its cause and its fix. Items still open are marked as such and stand in
``signoff/pending`` where a row or part depends on them. Every figure comes from schematic simulation: a block's
figures from its own bench (``tb_<block>`` in ``signoff/mobstak.toml``, run with ``signoff sim`` at the corner named)
and lane figures from bench ``lane`` of the whole sign-off run of 2026-12-19.

Output stage
------------

NRZ pull-down switch too weak
   With its n-well on VDD the pull-down PMOS kept about 0.02 V of overdrive at ss_cold, because the body effect puts
   pfet_01v8's threshold near 1.0 V with the source at 1.07 V. Each pin's pull-down legs now sit in an n-well tied
   to that pin, with 0.5 um fingers for a lower narrow-width threshold. That leaves 0.22 V of overdrive and needs
   2080 um of switch per group, which sets most of the pre-driver power.

Small-signal impedance below V/I on pin-sourced switches (open)
   On nrz_dn, hsd_up and lsd_src the switch source sits at the pin, so its gm feedback acts on the whole leg. The
   small-signal resistance comes out 6 to 17% below V/I (worst nrz_dn and hsd_up at ss_cold) against the 3% that
   the impedance budget assumes. The 20% Vds-to-overdrive rule of the plan does not bound this case. Reaching 3%
   needs switches about six times larger, or a change of leg topology. This must be settled before calibration is
   built, because row ``impedance`` is measured small-signal.

LSB larger than planned
   The resistor corners and the switches give a leg resistance ratio of 1.40 to 1.50 between ss and ff_cold. With the
   base at 56 ohm or more at ff_cold and code 15 at 45 ohm or less at ss, only 16 to 18 base units fit, so the LSB is
   about 4.2% of the nominal conductance and half an LSB is 2.1% against the 1.75% in the calibration budget.

VM current changes with the symbol at corners (open)
   S1 and S2 are plain resistors while the legs are calibrated, so at ss_hot and ff_cold the current drawn from VM
   moves by 0.7 to 0.9 mA between inner and outer symbols. vreg_mid absorbs it at DC. Calibrated S1 and S2 units or
   a trim of the load-current code are the fix.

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
   and 120 ps at ss_cold for mux_final are still missed (open, see the settling margins of bench ``lane``).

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
   lag network (4.9 kohm and 16 pF) on each gate gives high gain at DC and a gain of about 2.5 near crossover. Phase
   margin is 52 to 78 degrees over load and corner.

vreg_mid hand-off between its loops (open)
   When the load swaps between sourcing and sinking, the idle loop has to slew its lag capacitor before its device
   conducts, so VM moves by 0.3 to 0.8 V for a 1 mA swap. The lane always sources, but the calibration step of the
   NRZ pull-down at the lowest I_ADD code will sink. Clamping each idle gate near its threshold, or slaving the sink
   device to the source current, are the fixes to try with bench ``zq``.

vreg_src at ss_cold (open)
   At ss_cold the PMOS pass fed from VM (0.855 V) stays in weak inversion even with its gate at 0 V, so VR1 ends
   24 mV low at 1.5 mA and 43 mV low at 2 mA. The plan's PMOS pass from VM has enough drive at tt, ss_hot and
   ff_cold only. A mild forward bias of its n-well (tied to VR1) or a pass device with more width are the fixes to
   try with the corner runs.

Source and sink amplifiers
   A five-transistor amplifier gave 8 to 12 mV of systematic offset, and a two-stage version had three low poles
   and negative phase margin. A single-stage symmetrical amplifier with Miller compensation across the pass device
   gives 73 to 83 degrees and under 1.5 mV of offset.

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

NRZ eye width at ss and ff_cold (open)
   The NRZ eye is 0.84 UI wide at tt but 0.56 to 0.59 UI at ss_cold, ss_hot and ff_cold, against 0.6. A lane run at
   ff_cold with the codes that give 50 ohm there (3 on every leg) still gave 0.594 UI and 30 mV of VM ripple, so the
   uncalibrated legs do not explain it at ff_cold. Late final-stage inputs at ss, the final mux's duty error and the
   die supply bounce are the causes still to separate.

Package resonance on the die supplies (open)
   The 1 nH and 0.1 ohm of package on each rail resonate with the on-die decoupling near 220 MHz with a Q of about 14,
   so the whole die moves by about 125 mV peak to peak against board ground under PRBS7. Measured against board
   ground, VM, VR1 and VR2 showed 124 to 137 mV of ripple, while the differences between them stayed near 20 mV. The
   regulators hold their outputs against the die's own VSS, so bench ``lane`` now takes their ripple and VM's mean
   against it, and prints the die's own supply ripple (``die_supply_ripple_mvpp``) beside them. A damping branch
   (decoupling with about 3 ohm of series resistance) is the fix to try for the bounce itself.

Lane run time (open)
   The lane took about 36 CPU seconds per simulated nanosecond with ngspice's default matrix solver. KLU runs it
   about three times faster. The operating point with the latches held needs ngspice's gmin stepping and takes about
   six CPU minutes, because the direct solution does not converge even with nodesets on every known net and 1000
   iterations. A lane at tt therefore takes about 20 CPU minutes against the 8 minutes planned.
