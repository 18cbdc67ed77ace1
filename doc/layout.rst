Output stack layout
===================

The cell ``stack`` holds the NRZ legs, the PAM4 HSD and LSD legs and the load switches S1 and S2 with their
res_high_po resistors. It is drawn by one Magic script, ``layout/stack.tcl``, which places devices from the kit's
own generators (``sky130::sky130_fd_pr__nfet_01v8_draw``, ``..._pfet_01v8_draw`` and the res_high_po generator)
and wires them with plain rectangles. ``make layout`` runs it in batch mode and writes ``build/layout/stack.gds``.
The layout matches the schematic netlist ``build/sch/stack.spice`` without any change of size.

.. image:: img/stack_layout.png
   :width: 100%

The plot is written by ``layout/plot.py`` (``make layout-plot``) from the GDS. Blue is diffusion, orange the
resistor implant, pink met2, cyan met3, olive met4 and grey met5.

Leg block
---------

Every leg is one block, drawn from the bottom up:

- the five gate tracks on met2, labelled with the gate ports at the block's left edge;
- the switch row, one generator device per group of fingers, with all gate contacts at the bottom and its tap ring;
- one drain rail per group on met2, just over the fingers;
- the source rail, a met1 bar under a met3 rail;
- the drain channel, five met3 tracks, one per segment, labelled with the schematic's drain net names;
- the resistor row, one column per unit, switch end at the bottom;
- the pin rail over the resistors' far ends.

Each segment is split into halves on both sides of segment 1, in the order 4, 3, 2, base, 1, base, 2, 3, 4, so
every segment's centroid is the row's. Each resistor group stands over its own finger group, so the drain channel
only joins the two halves and carries almost no current. A dummy of two fingers, gate tied to its source, ends
each switch row, and a shorted dummy resistor column hung on the pin rail ends each resistor row. Drains reach
their track on met2 from below and the resistors on met4 from above, so the two sides never cross.

The drain straps end at the drain rails, 0.25 um over the fingers, so each drain net carries little met1. The
source straps pass under the drain rails on met1 and end in the source bar, whose met2 islands join it to the met3
rail wherever no drain stub passes. The drain stubs rise on met2 between the islands, over the bar and under the
met3 rail. A block has a single source rail.

The generator's own finger pitch (0.48 um at L = 0.15 um) alternates the gate contacts top and bottom, which
would leave the drains no way out of the row. We pass ``min_effl 0.245`` and ``min_allc 0``, which gives a
0.54 um pitch with every gate contact at the bottom and every source and drain strap leaving at the top.

S1 and S2 use the same block with their resistors in series in each column, joined head to head on met1.

Floorplan
---------

One met4 bus per net runs up a trunk in the middle of the cell. Every feeder that meets its own bus there
carries a port label of its net on met5, so the level above feeds each band where it meets the trunk and the bus
only joins the bands. The labels of one net make one port in the extraction and in LVS. Blocks stand left and
right of the trunk, and the four long legs are split around it after segment 1. The bands, from the bottom up:

.. list-table::
   :header-rows: 1

   * - Band
     - Left of the trunk
     - Right of the trunk
   * - 1
     - nrz_dn_p, split
     - nrz_dn_p, split
   * - 2
     - nrz_up_p
     - nrz_up_n
   * - 3
     - nrz_dn_n, split
     - nrz_dn_n, split
   * - 4
     - hsd_dn_p, split
     - hsd_dn_p, split
   * - 5
     - hsd_up_p
     - lsd_src_p
   * - 6
     - hsd_up_n
     - lsd_src_n
   * - 7
     - lsd_snk_p
     - lsd_snk_n
   * - 8
     - s1_src
     - s1_snk
   * - 9
     - S2
     -
   * - 10
     - hsd_dn_n, split
     - hsd_dn_n, split

Every block stands next to the trunk, so no leg's current crosses another leg's block. The buses run from left to
right in the order txp_p, txn_p, vdd, vm, txp_n, vr1, vss, vr2, s1_mid, txn_n. txp_n sits near the middle,
because hsd_up_n reaches it from the left and the other legs on txp_n from the right. A net fed from the left
(vm in bands 5 and 6, vr1 in band 8) has its bus at least one bus left of the net fed from the right in the same
band, so that their source feeders stand side by side.

- Every switch row has a closed tap ring: a p-tap on VSS on the substrate, an n-tap on VDD around the PMOS, and a
  p-tap on the body net inside each isolated p-well.
- Each isolated p-well (VM under nrz_dn, txp_p or txp_n under hsd_up, VR1 under lsd_src and s1_src) sits
  in its own deep n-well, closed by an n-well ring with an n-tap on VDD. The ring overlaps the deep n-well by 1.2 um
  inside and 0.6 um outside.
- VSS is the only substrate tie. Every resistor sits on the substrate, so its body is VSS as in the schematic.

Wiring, electromigration and series resistance
----------------------------------------------

Every width comes from the kit's average current limits at Tj = 90 C (``DCCURRENTDENSITY`` of the sky130
technology LEF): met1 and met2 2.8 mA/um, met3 and met4 6.8 mA/um, met5 10.17 mA/um, and per cut 0.36 mA (mcon),
0.29 mA (via), 0.48 mA (via2, via3) and 2.49 mA (via4). Every output and rail path is sized for the 6 mA of
service current.

.. list-table::
   :header-rows: 1

   * - Path
     - Drawn
     - Limit
   * - Source and pin rails
     - met2 and met3, 2.2 um, strapped every 5 um
     - 21 mA
   * - Straps to the feeders
     - met4, 4.4 um, at least 3 via4 cuts
     - 7.4 mA each
   * - Source feeders, pin feeders
     - met5, from the band's foot past the source rails, 10 um or more over the pin rails
     - 101 mA or more
   * - Buses in the trunk
     - met4, 2 um, a port at every feeder
     - 13 mA
   * - Drain rail of half a segment
     - met2, 0.8 um, 2 vias per drain strap
     - 2.2 mA (half the base carries 1.7 mA)
   * - Drain stubs and their landings
     - met2 or met4, 0.9 um, 4 cuts at each end
     - 1.9 mA
   * - Drain channel
     - met3, 1.0 um
     - 6.8 mA (the base carries 3.3 mA)
   * - Resistor ends
     - 8 vias each
     - 2.3 mA (a unit carries 0.18 mA)

The gate tracks are 0.4 um of met2 with one via at each group. The gate charge reverses at every edge, so the
average limits do not bind there.

A 50 ohm leg has no room for metal resistance, so the rails, straps and feeders are sized for it as well. Each
leg's metal is estimated by hand, that is from the sheet resistances (met2 0.125, met3 and met4 0.047, met5 0.029 ohm
per square) and the cut counts (4.5 ohm per via, 3.41 ohm per via2 and via3, 0.38 ohm per via4), not by
extraction. ``layout/metal.py`` does the arithmetic on the geometry that ``make layout`` writes to
``build/layout/stack.log``:

- at code 8, each finger group's and resistor group's current spreads evenly over its span and goes to the straps
  within 2.5 um;
- each strap adds its via3 cuts, the met4 from its rail to its via4 cuts and those cuts;
- the current then runs along the met5 feeder to the port over its bus;
- each side's figure is the power-equivalent series resistance, so the source and pin sides add.

The figure counts from the cuts into the rails (via1 under the source straps and on the resistor heads) to the
port. The met1 straps from the fingers to the source rail are listed apart, and the metal between a leg's switches
and its resistors is not counted. Magic's resistance extraction takes every via array as a single cut and gives
about 6 ohm per via stack, so it was not used for these figures.

.. list-table::
   :header-rows: 1

   * - Leg
     - Before, to the buses (ohm)
     - Before, to the port (ohm)
     - Now, to the port (ohm)
     - Now, share of 50 ohm
     - met1 finger straps (ohm)
   * - nrz_up_p
     - 0.52
     - 1.32
     - 0.193
     - 0.39%
     - 0.023
   * - nrz_up_n
     - 0.53
     - 1.35
     - 0.221
     - 0.44%
     - 0.023
   * - nrz_dn_p
     - 0.36
     - 1.71
     - 0.124
     - 0.25%
     - 0.012
   * - nrz_dn_n
     - 0.36
     - 1.09
     - 0.124
     - 0.25%
     - 0.012
   * - hsd_up_p
     - 0.87
     - 0.93
     - 0.237
     - 0.47%
     - 0.025
   * - hsd_up_n
     - 0.54
     - 1.10
     - 0.256
     - 0.51%
     - 0.025
   * - hsd_dn_p
     - 0.38
     - 1.56
     - 0.118
     - 0.24%
     - 0.023
   * - hsd_dn_n
     - 0.38
     - 1.70
     - 0.118
     - 0.24%
     - 0.023
   * - lsd_src_p
     - 0.51
     - 0.79
     - 0.240
     - 0.48%
     - 0.046
   * - lsd_src_n
     - 0.96
     - 1.74
     - 0.220
     - 0.44%
     - 0.046
   * - lsd_snk_p
     - 0.62
     - 1.04
     - 0.206
     - 0.41%
     - 0.042
   * - lsd_snk_n
     - 0.47
     - 0.68
     - 0.209
     - 0.42%
     - 0.042
   * - s1_src
     - 1.06
     - 1.29
     - 0.309
     - 0.62%
     - 0.080
   * - s1_snk
     - 1.32
     - 1.32
     - 0.224
     - 0.45%
     - 0.080
   * - S2
     - 0.60
     - 2.17
     - 0.225
     - 0.45%
     - 0.080

Every figure in this table is an estimate by hand. The earlier layout had one port per net in the middle of its
bus, so a band's current ran along the bus to it, and its figures to the buses come out higher by this method than
the 0.19 to 0.54 ohm that this note gave for it before. Every leg now stays within 0.26 ohm (0.51% of 50 ohm),
through these changes:

- a port on every feeder over its bus, so no current runs along a bus;
- buses of 2 um instead of 6 um, which narrows the trunk from 66 um to 26 um;
- hsd_up and lsd_src on either side of the trunk instead of in one block, and every block next to the trunk;
- straps of 4.4 um instead of 1.2 um;
- feeders grown into the free met5 of each band, a third of it for the source feeders and the rest for the pin
  feeders of at least 10 um.

The load switches stay within 0.31 ohm, the most on s1_src, whose far end reaches s1_mid across the trunk.

``spice/stack_metal.sp`` holds ``stack`` with the metal on its four pins, and every bench that holds the
transmitter's stack instantiates it, while LVS still compares ``stack`` itself. A pin carries one conducting leg at
a time while a rail carries several, so each pin holds both sides of its legs' metal, met1 straps included, at the
mean of the legs on that pin (0.18 ohm on txn_p, 0.19 ohm on txn_n, 0.23 ohm on txp_p and txp_n). A leg's own
figure differs from its pin's by up to 0.12 ohm (hsd_dn on the txp pins). Each replica in ``zq_replica`` holds its
leg type's metal four times over, the mean of its p and n legs, between its rail and its switches. S1 and S2 have
no pin, so their metal is in no bench. The cuts, a quarter to 40% of each figure, are written as squares of the
metal above them. At the high resistance corner they therefore rise by that metal's 11 to 16% and not by the
kit's 1.9 to 2.6 times for cuts, so the benches read the metal low there by up to about 0.1 ohm per leg.

Results
-------

``signoff run signoff/stack.toml`` checks the layout: DRC in Magic's full rules and the kit's KLayout deck, LVS by
netgen against ``build/sch/stack.spice``, the extraction, row ``leg_linearity`` on ``tb_stack`` at the four locked
corners, and the layout fault (a met2 bar that shorts two resistor groups, which LVS must catch). The figures
below come from ``signoff run -j 3 signoff/stack.toml`` on commit 528fc5b, which ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, Magic full rules and the kit's KLayout deck
     - no error
   * - LVS, netgen against ``build/sch/stack.spice``
     - 175 devices and 84 ports match
   * - Area (``stack.area_um2``)
     - 88,594 um2, 212.9 um by 416.2 um (113,315 um2 before the redraw)
   * - Wiring capacitance, all nets (``stack.wiring_fF``)
     - 7450 fF
   * - tb_stack, r_small_vs_vi_pct with the metal on the pins
     - 0.90% tt, 0.65% ss_hot, 1.06% ss_cold, 0.85% ff_cold, worst over codes 0, 8 and 15 (limit 3%)
   * - Layout fault
     - caught by LVS

Capacitance
-----------

The PAM4 legs' inner nodes (the drains between switch and resistor) and the pins carry most of the wiring
capacitance that the channel sees. The table gives each net's total from the extraction (Magic's capacitance to
the substrate and to every other net), before the redraw (commit 5d84c9d) and now (commit 528fc5b). Each figure was
read from ``build/layout/stack.spice`` of that commit.

.. list-table::
   :header-rows: 1

   * - Net
     - Before (fF)
     - Now (fF)
   * - txp_p, txp_n
     - 599, 607
     - 429, 441
   * - txn_p, txn_n
     - 257, 240
     - 216, 196
   * - hsd_up base (hsd_up_p_m0), the largest PAM4 inner node now
     - 120
     - 91
   * - hsd_dn base (hsd_dn_p_m0), the largest PAM4 inner node before
     - 190
     - 84
   * - hsd_dn segment 4 (hsd_dn_p_m4)
     - 123
     - 56
   * - lsd_src base, lsd_snk base
     - 72, 62
     - 57, 54
   * - nrz_dn base, nrz_up base
     - 340, 109
     - 213, 91
   * - s1_mid
     - 150
     - 89
   * - a gate, smallest to largest (median)
     - 5.6 to 92.3 (15.6)
     - 5.6 to 72.8 (15.0)

Three changes made the difference:

- The HSD pull-down has 3 um fingers (4 per unit) instead of 1 um (12 per unit), S2 and its quarter replica one
  finger of 3 um, and the NRZ pull-down 6 um fingers (8 per unit) instead of 4 um (12 per unit). Fewer fingers
  carry fewer drain straps and shorter rows.
- The drain rails moved from above the source rail to just over the fingers, which shortened every drain strap by
  3.4 um on the substrate, 3.6 um in the n-wells and 5.6 um in the isolated p-wells.
- The LSD source legs and S1 have their isolated p-wells on VR1 instead of the pin. The switch's drain is on VR1,
  so the well is a few tens of millivolts from the source while the leg conducts.

While an LSD source leg conducts, its inner nodes sit at most a few tens of millivolts below VR1, but a leg that
does not conduct follows its pin, which can pull the inner nodes down to VDD/8. Their junctions to the VR1 well are
then forward biased by up to 0.39 V. In tb_stack at ss_hot (the run above) VR1 sources 0.71 uA more than VR2 sinks
in the outer symbols, against the 1.6 mA that they carry.

The HSD up legs keep their isolated p-wells on the pin, with a standard switch (nfet_01v8, 20 um in 4 fingers) and
1.74 um resistors. That well is the largest item left on a PAM4 pin, about 138 fF of each pin's 429 and 441 fF. On
VR1 its body would be fixed, and the pin's movement would reach the switch's threshold. Two ways of keeping a fixed
body were drawn and extracted, and both cost more than the well (see the design failure notes):

- A low-threshold switch (commit d0c05c3) held the leg within 1.79% of its V/I at ss_cold in tb_stack on its
  extraction, but it is not among the specification's devices.
- A standard switch of 48 um (8 fingers of 6 um) with 1.95 um resistors held it within 2.21% in tb_stack on its
  extraction (``signoff run signoff/stack.toml`` on a layout that was not committed). Its row no longer fits
  beside lsd_src, so the cell grew to 279.8 um by 418.2 um and the HSD up legs' metal to 0.33 and 0.35 ohm. The
  pins lost the well but gained about 30 fF of wiring (312 and 320 fF), and the inner nodes of each HSD up leg grew
  from 218 to 422 fF (184 fF on the base). The channel sees an inner node through its segment's resistor, about
  60 ohm on the base, so up to 1 GHz it counts nearly as much as the pin's own wiring.

The PAM4 pins end 11% and 8% below 480 fF, the figure that the redraw set out from, and the largest PAM4 inner node
52% below its 188 fF. Narrower pin feeders (6 um) and straps (2 um) would take another 35 to 40 fF off each PAM4
pin, but they raise the hsd_up legs' metal by about 0.05 ohm, so they were left as they were.

Magic extracts one device per finger, 2572 transistor lines (2520 fingers and 52 dummy fingers) against 75 in the
schematic, and it writes no diffusion squares (``nrd``, ``nrs``), which the kit's models use for the source and
drain resistance. With Magic's netlist as it stands, ``tb_stack`` takes 17 minutes instead of 17 s, and the code 8
leg resistances read 0.25 to 2.42% below the schematic's. The netlist that every bench simulates is therefore
``build/layout/stack.spice``, which ``make layout`` writes with ``layout/extract.tcl``: the same flat extraction
with ``ext2spice merge conservative``, which leaves one line per finger size (84 transistor lines and the 692
resistors, which Magic does not merge), and with ``nrd`` and ``nrs`` of 0.29 um over each finger's width as in the
schematic. Magic also lumps the diffusion of a source net that no finger claims onto one device of that net, in
whatever well that device stands, so a terminal area above twice the device's width takes the figures of its
other terminal. signoff checks that the netlist matches the schematic and holds the capacitance that Magic finds.
Without its metal it gives the schematic's leg resistances, to the five digits that tb_stack prints.

The largest gate load is the base segment of nrz_dn (73 fF), most of it the field poly of its fingers against the
well under them. The isolated p-wells of hsd_up are on the pin, so their junction to the deep n-well loads each
PAM4 pin with about 138 fF that the schematic does not hold.

Not done
--------

- Antenna and density rules were not run.
- Wire resistance was not extracted (capacitance only). The series resistance above is estimated by hand.
- The metal between a leg's switches and its resistors is not estimated, and the metal of S1 and S2 is in no bench.
- The resistor rows have no guard ring of their own.
- Area was not optimised. S2 stands alone in one band.
