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
     - output delay -max 1.8 ns, -min -0.4 ns
     - The lane's window for the routed clock-to-output, at most 2.2 ns at the slow corner and at least 0.4 ns at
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

Crossings between the clocks
----------------------------

``clk_word`` rises 2 ns after every second edge of ``clk_ser``. A path from one clock to the other that had to
close in 2 ns loses the 0.4 ns by which the word clock's tree is later than the serial clock's (1.1 and 0.65 ns at
the slow corner, and the flow does not balance the trees of two clocks), so the logic crosses in 6 ns wherever
it can, and the SDC says so with a multicycle path beside a comment on why it is true.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Timed as
     - Why it holds
   * - Words and park requests into the gearboxes' ``upper`` and ``symbols`` registers
     - two ``clk_ser`` cycles (6 ns), hold against the take before
     - The gearboxes take only on the ``clk_ser`` edge that leads a ``clk_word`` edge by 2 ns, every second edge
       from the release, so a word is taken 6 ns after the edge that launched it.
   * - Word domain release (``rst_word_n``, ``rst_control_n``) into the word registers
     - two ``clk_ser`` cycles (6 ns)
     - The release registers are set only on a ``clk_ser`` edge that leads a ``clk_word`` edge by 6 ns, and hold
       that value until reset.
   * - ``ser_phase`` into ``word_seen``
     - one cycle, 2 ns
     - A plain sample of the serial clock's toggle; the word clock's later tree lengthens it.
   * - ``word_seen`` and ``word_started`` into the release registers
     - two ``clk_ser`` cycles
     - Both change only at the first ``clk_word`` edge after reset. If either arrives late, the release waits
       for the next word and still falls on an edge that leads a ``clk_word`` edge by 6 ns.

The release uses a toggle of the serial clock that the word clock samples: ``word_seen`` then holds one value for
good, the toggle's value between an edge that leads a word edge by 2 ns and the next one, so the serial clock
finds its phase by comparing its own toggle with a constant. A toggle of the word clock sampled on the serial
clock, the first version of this change, needs a 2 ns path from the word clock that cannot be late, because a
late sample shifts the phase by one edge. That version missed setup at the slow corner by 0.05 ns on those paths
and on the park synchronisers. Reset to the first symbol now takes 4 or 5 ``clk_ser`` edges after ``rst_n``
rises, against 3 before, and a parked or resumed lane changes on a word boundary.

Results
-------

The figures come from ``signoff sim signoff/mobstak.toml flow`` on the tree of commit 2f04c14, which ran the flow
with two threads on a shared machine in 397 s. The paths and clock latencies below were read from the same run's
final database with OpenSTA, and the typical figure with the kit's ``tt_025C_1v80`` Liberty and no derate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
     - Row
   * - Worst setup slack
     - 0.09 ns
     - 1.38 ns
     - setup_slack, met
   * - Worst hold slack
     - 0.08 ns
     - 0.13 ns
     - hold_slack, met
   * - Router violations
     - 0
     -
     - route_violations, met

.. list-table::
   :header-rows: 1

   * - Layout figure
     - Value
   * - Standard cells without fill and taps
     - 1930, of which 348 registers, 66 clock buffers and inverters and 97 repair buffers
   * - Cell area with taps
     - 20,087 um2, 57% of the core
   * - Die
     - 200 um by 200 um
   * - Wire length
     - 48.3 mm
   * - Clock tree latency at the slow corner
     - ``clk_ser`` 0.24 to 0.65 ns, ``clk_word`` 0.40 to 1.12 ns

The worst paths at each corner:

.. list-table::
   :header-rows: 1

   * - Path
     - Corner
     - Slack
   * - Symbol outputs, clock-to-output 1.98 to 2.01 ns against 2.2 ns less 0.1 ns of uncertainty
     - slow
     - 0.09 ns
   * - ``clk_word`` registers into the word ports and the register read-back
     - slow
     - 0.20 ns
   * - ``ser_phase`` into ``word_seen``, 2 ns
     - slow
     - 1.08 ns
   * - Words into the gearboxes, 6 ns
     - slow
     - 1.73 ns
   * - Hold inside ``clk_word``
     - slow
     - 0.08 ns
   * - Symbol outputs, clock-to-output 0.58 ns against 0.4 ns and 0.05 ns of uncertainty
     - fast
     - 0.13 ns

At the typical corner the symbol outputs take 0.92 to 1.03 ns, beside the lane's 1.0 ns.

The lane's window
-----------------

The cells' delay changes by a factor of about 3.2 between the slow and the fast Liberty corner, for the clock
trees, the ``dfrtp_1`` registers and the output buffers alike, so no window narrower than that ratio can hold
both ends. The window that the lane and bench ``serialiser`` apply is 2.2 ns at ss and 0.4 ns at ff, with 1.0 ns at
tt. At ss the 8:4 stage then settles 46 to 47% of its 4 ns period before capture (row ``settle_84``, 25%), and at
ff_cold bench ``serialiser`` keeps 7.9% of the period (0.32 ns) from the capturing edge to the next data change;
the routed logic's own 0.58 ns at the fast corner leaves about 0.5 ns there. The earlier window of 1.6 and 0.7 ns
came from the plan before any layout and allowed a ratio of 1.8 with the derates and the uncertainty.

Tried
-----

One run repaired hold on the symbol outputs with setup violations allowed and kept the hold buffers from later
resizing. It used an earlier SDC with a ``buf_2`` driving the clock ports. Hold then met at both corners (worst
0.11 ns), but each output gained a ``dlygate4sd3_1`` of 1.34 ns at the slow corner against 0.37 ns at the fast one.
The outputs reached 3.38 ns at the slow corner (setup slack -1.88 ns), leaving the 8:4 stage 0.6 ns, so the hook
was not kept.

The first routed logic, with the gearboxes comparing a word clock toggle on the serial clock at every edge and the
word domain released on any serial clock edge, missed setup at the slow corner by 1.32 ns (gearbox take, fanned
out to 48 registers in 2 ns) and 0.61 ns (reset release into the word registers), and hold at the fast corner by
0.21 ns (symbol outputs at 0.54 to 0.59 ns against 0.7 ns). With takes and release moved to 6 ns paths and the
window set again, the sequencer's search step missed by 0.28 ns: the comparator's vote ran through the centre's
adder into the codes in 8 ns. With the step worked out for each vote count, the version that sampled a word
clock toggle on the serial clock missed by 0.05 to 0.06 ns on its own 2 ns paths and on the park synchronisers,
which the version above removes.

Not run
-------

The lane and bench ``serialiser`` run with the window's ends, not with each output's own routed delay. The typical
corner was timed once by hand on this run, not by the bench. The flow's own LVS does not work as installed, so the
logic's layout has had no LVS or DRC beyond the router's own checks.
