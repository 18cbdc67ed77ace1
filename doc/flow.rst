Logic through the stock flow
============================

The product logic (top module ``tx_logic`` with ``prbs_gen``, ``gearbox``, ``regs`` and ``zq_seq``) goes through
the kit's OpenROAD flow for sky130hd as it is installed, from synthesis to a routed and filled layout.
``flow/run.sh`` calls the flow with the design's own ``flow/config.mk`` and ``flow/constraint.sdc``, and keeps
results, logs and reports in a work folder of its own. ``make flow`` writes to ``build/flow``, and bench ``flow``
runs the same script in its own folder and prints the figures below.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - RTL frontend
     - slang (``SYNTH_HDL_FRONTEND``)
     - The Verilog frontend of Yosys cannot parse the functions of ``prbs_gen``.
   * - Slow corner
     - ``sky130_fd_sc_hd__ss_100C_1v60``
     - Slower than the lane's ss corners at 1.71 V, so it bounds them.
   * - Fast corner
     - ``sky130_fd_sc_hd__ff_n40C_1v95``
     - Faster than the lane's ff corner at 1.89 V and -20 C.
   * - Derate
     - 5% early and late, in the SDC
     - The platform has no derate of its own.
   * - Clock uncertainty
     - 0.1 ns setup, 0.05 ns hold
     - Jitter and duty error of the divider chain.
   * - Floorplan
     - 200 um by 200 um die, core 5.5 um inside, placement density 0.6
     - With the core edge there, the last power stripe stays clear of the pins. On a die of 207 um, 12
       spacing violations between edge pins and a stripe outlasted 16 router iterations.
   * - Repair margins
     - 0.05 ns for setup and for hold
     - Routing moves the slack by a few tens of picoseconds.

The flow's own reports give the worst slack over both corners together. A hook after the final report
(``flow/report.tcl``) writes each corner's worst setup and hold slack to ``6_corners.rpt``, which the bench reads.

Constraints
-----------

Both clocks are ports of ``tx_logic`` driven by the analog divider chain. ``clk_ser`` at the logic is the inverted
250 MHz clock and rises 2 ns before ``clk_word``, so the SDC gives ``clk_ser`` the waveform {0 2} with a 4 ns period
and ``clk_word`` the waveform {2 6} with an 8 ns period. The clock ports get a 0.2 ns slew and no driving cell,
because the lane counts the logic's clock-to-output from the clock's edge at the port.

.. list-table::
   :header-rows: 1

   * - Ports
     - Clock
     - Budget
     - Reason
   * - ``nrz``, ``pam_msb``, ``pam_lsb``
     - ``clk_ser``
     - output delay -max 2.4 ns, -min -0.7 ns
     - The lane's window for the routed clock-to-output, at most 1.6 ns at the slow corner and at least 0.7 ns at
       the fast one
   * - register read data, ``zq_*``, codes, ``load_code``, ``mid_code``, ``stack_en``
     - ``clk_word``
     - output delay -max 2.4 ns, -min 0 ns
     - 30% of the period
   * - user words, register port, ``zq_out``, ``zq_ready``
     - ``clk_word``
     - input delay -max 2.4 ns, -min 0.8 ns
     - 30% of the period for setup and 10% for hold
   * - ``rst_n``
     - none
     - max delay 4 ns, no hold check
     - Asynchronous assertion into the reset synchroniser

The gearboxes launch their symbols on the rising edge of ``clk_ser`` at the logic's port, which is the falling
edge of the 250 MHz clock, and the 8:4 stage captures them on the next one, 4 ns later. The output delays are
therefore set against the rising edge of ``clk_ser``. ``stack_en`` is a register of the word clock in ``regs``,
not of the gearboxes, so it is timed with the word clock's outputs. ``zq_out`` and ``zq_ready`` are asynchronous
and pass two-flop synchronisers, so their budget only keeps the first flop's input short.

Results
-------

The figures come from ``signoff sim signoff/mobstak.toml flow`` on commit f71a7e0, which ran the flow with two
threads on a shared machine in 468 s. The whole sign-off run of the clean-clone ``.ci/run`` on commit e31490a gave
the same slack, violations, cells and area.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
     - Row
   * - Worst setup slack
     - -1.32 ns
     - 0.80 ns
     - setup_slack, not met
   * - Worst hold slack
     - 0.08 ns
     - -0.21 ns
     - hold_slack, not met
   * - Router violations
     - 0
     -
     - route_violations, met

.. list-table::
   :header-rows: 1

   * - Layout figure
     - Value
   * - Standard cells without fill and taps
     - 2103, of which 353 registers, 80 clock buffers and inverters and 381 repair buffers and inverters
   * - Cell area with taps
     - 24,350 um2, 69% of the core
   * - Die
     - 200 um by 200 um
   * - Wire length
     - 52.7 mm
   * - Setup and hold endpoints that fail
     - 252 setup at the slow corner, 24 hold at the fast corner

Every other check group meets its slack at both corners except those below. Slew, capacitance and fanout have
no violation.

.. list-table::
   :header-rows: 1

   * - Path
     - Corner
     - Slack
   * - ``clk_word`` to ``clk_ser`` in the gearboxes, toggle compare to the symbol and upper registers
     - slow
     - -1.32 ns
   * - Reset release from ``clk_ser`` into the word registers' synchronous resets
     - slow
     - -0.61 ns
   * - Symbol outputs, clock-to-output 1.76 to 1.88 ns against 1.6 ns
     - slow
     - -0.26 to -0.38 ns
   * - Reset release into the word registers' asynchronous resets (recovery)
     - slow
     - -0.08 ns
   * - Symbol outputs, clock-to-output 0.54 to 0.59 ns against 0.7 ns
     - fast
     - -0.16 to -0.21 ns

Why the timing rows stay open
-----------------------------

The lane's window for the symbol outputs does not fit the cells' spread between the corners. It allows a slow
clock-to-output 2.3 times the fast one, or 1.8 times with the derates and the uncertainty. The routed path (clock
tree, ``dfrtp_1`` and the output buffer) is 3.2 times slower at the slow corner than at the fast one, and every
delay cell has about the same ratio. A hold buffer that brings the fast corner to 0.75 ns therefore pushes the
slow corner well past 1.6 ns, and the flow's hold repair, which keeps setup, leaves these outputs alone. The window needs to be
set again from the 8:4 stage at each corner and checked on bench ``serialiser`` and the lane. This layout would
hold a window of about 2.1 ns at ss and 0.45 ns at ff with its derates and uncertainty.

The logic crosses between its two clocks in 2 ns in both directions, as the gearbox and the reset release are
written. At the slow corner the gearbox's toggle compare fans out to 48 registers and takes 2.8 ns from clock
pin to setup, against 1.5 ns left of the 2 ns by the clock trees and the uncertainty. The released reset reaches
about 290 word clock registers and takes 2.8 ns against 2.2 ns. The word clock's tree is 0.35 ns later than the
serial clock's (1.0 and 0.65 ns), and the flow does not balance trees of different clocks. Both crossings need a
change in the RTL, such as a take decision registered on the serial clock and a released reset that is
registered again on the word clock before it fans out.

Tried
-----

One run repaired hold on the symbol outputs with setup violations allowed and kept the hold buffers from later
resizing. It used an earlier SDC with a ``buf_2`` driving the clock ports. Hold then met at both corners (worst
0.11 ns), but each output gained a ``dlygate4sd3_1`` of 1.34 ns at the slow corner against 0.37 ns at the fast one.
The outputs reached 3.38 ns at the slow corner (setup slack -1.88 ns), leaving the 8:4 stage 0.6 ns, so the hook
was not kept.

Not run
-------

The lane and bench ``serialiser`` still run with their own clock-to-output figures (1.0 ns at tt, 1.6 ns at ss and
0.7 ns at ff), not with the routed logic's. No typical corner was timed, and the flow's own LVS does not work as
installed, so the logic's layout has had no LVS or DRC beyond the router's own checks.
