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
- the source rail, then one drain rail per group;
- the drain channel, five met3 tracks, one per segment, labelled with the schematic's drain net names;
- the resistor row, one column per unit, switch end at the bottom;
- the pin rail over the resistors' far ends.

Each segment is split into halves on both sides of segment 1, in the order 4, 3, 2, base, 1, base, 2, 3, 4, so
every segment's centroid is the row's. Each resistor group stands over its own finger group, so the drain channel
only joins the two halves and carries almost no current. A dummy of two fingers, gate tied to its source, ends
each switch row, and a shorted dummy resistor column hung on the pin rail ends each resistor row. Drains reach
their track on met2 from below and the resistors on met4 from above, so the two sides never cross.

The generator's own finger pitch (0.48 um at L = 0.15 um) alternates the gate contacts top and bottom, which
would leave the drains no way out of the row. We pass ``min_effl 0.245`` and ``min_allc 0``, which gives a
0.54 um pitch with every gate contact at the bottom and every source and drain strap leaving at the top.

S1 and S2 use the same block with their resistors in series in each column, joined head to head on met1.
hsd_up and lsd_src of one pin share one block, so they sit in one isolated p-well on that pin.

Floorplan
---------

One met4 bus per net runs up a trunk in the middle of the cell. Blocks stand left and right of it, and the four
long legs are split around it after segment 1. The bands, from the bottom up:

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
     - hsd_up_p with lsd_src_p
     - hsd_up_n with lsd_src_n
   * - 6
     - s1_snk, lsd_snk_p
     - lsd_snk_n, s1_src
   * - 7
     - S2
     -
   * - 8
     - hsd_dn_n, split
     - hsd_dn_n, split

The two lsd_snk legs face each other across the trunk with the halves of S1 outside them, and S2 stands
between the LSD legs and hsd_dn_n.

- Every switch row has a closed tap ring: a p-tap on VSS on the substrate, an n-tap on VDD around the PMOS, and a
  p-tap on the body net inside each isolated p-well.
- Each isolated p-well (VM under nrz_dn, txp_p or txp_n under hsd_up and lsd_src, s1_mid under s1_src) sits in
  its own deep n-well, closed by an n-well ring with an n-tap on VDD. The ring overlaps the deep n-well by 1.2 um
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
     - met4, 1.2 um, at least 2 via4 cuts
     - 5 mA each
   * - Source feeders, pin feeders
     - met5, up to 12 um under the source rails, 7 um over the pin rails
     - 71 mA or more
   * - Buses in the trunk
     - met4, 6 um
     - 41 mA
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

A 50 ohm leg has no room for metal resistance, so the rails, feeders and buses are sized for it as well. From
the sheet resistances (met2 0.125, met3 and met4 0.047, met5 0.029 ohm per square) and the cut counts, each leg
adds an estimated 0.19 to 0.54 ohm (0.4% to 1.1%) between its devices and its two buses. The split long legs are
the lowest and the shared hsd_up and lsd_src blocks the highest. The buses then add up to 1.2 ohm between a
band and the port label in the middle of the trunk, so the top level must feed each bus along its length or
near the bands that it serves. Magic's resistance extraction takes every via array as a single cut and gives
about 6 ohm per via stack, so it was not used for these figures.

Results
-------

``signoff run signoff/stack.toml`` checks the layout: DRC in Magic's full rules and the kit's KLayout deck, LVS by
netgen against ``build/sch/stack.spice``, the extraction, row ``leg_linearity`` on ``tb_stack`` at the four locked
corners, and the layout fault (a met2 bar that shorts two resistor groups, which LVS must catch).

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, Magic full rules and the kit's KLayout deck
     - no error
   * - LVS, netgen against ``build/sch/stack.spice``
     - 175 devices and 84 ports match
   * - Area (``stack.area_um2``)
     - 118,198 um2, 343.2 um by 344.4 um
   * - Wiring capacitance of txn_p, txn_n
     - 195 fF, 193 fF
   * - Wiring capacitance of txp_p, txp_n
     - 480 fF, 450 fF, of which 142 fF is each p-well against its deep n-well
   * - Wiring capacitance of a gate
     - 5.3 fF to 95.9 fF, 20.4 fF median
   * - tb_stack at tt, r_small_vs_vi_pct
     - 0.91% (hsd_up at code 15), as on the schematic (limit 3%)

Magic extracts one device per finger, 2572 transistor lines (2520 fingers and 52 dummy fingers) against 75 in the
schematic, and it writes no diffusion squares (``nrd``, ``nrs``), which the kit's models use for the source and
drain resistance. With Magic's netlist as it stands, ``tb_stack`` takes 17 minutes instead of 17 s, and the code 8
leg resistances read 0.25 to 2.42% below the schematic's. The netlist that every bench simulates is therefore
``build/layout/stack.spice``, which ``make layout`` writes with ``layout/extract.tcl``: the same flat extraction
with ``ext2spice merge conservative``, which leaves one line per finger size (84 transistor lines and the 688
resistors, which Magic does not merge), and with ``nrd`` and ``nrs`` of 0.29 um over each finger's width as in the
schematic. signoff checks that it matches the schematic and holds the capacitance that Magic finds. ``tb_stack`` on
it gives the schematic's leg resistances to six digits.

The largest gate loads are the base segments of nrz_dn and hsd_dn (95 and 77 fF), most of it the field poly of
their many short fingers against the well under them. The isolated p-wells of hsd_up and lsd_src are on the pin,
so their junction to the deep n-well loads each PAM4 pin with about 140 fF that the schematic does not hold.

Not done
--------

- Antenna and density rules were not run.
- Wire resistance was not extracted (capacitance only). The series resistance above is estimated by hand.
- The resistor rows have no guard ring of their own.
- Area was not optimised. S2 stands alone in one band, and the trunk is 66 um wide.
