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
- the source rail on met2, then one drain rail per group;
- the drain channel, five met3 tracks, one per segment, labelled with the schematic's drain net names;
- the resistor row, one column per unit, switch end at the bottom;
- the pin rail on met2 over the resistors' far ends.

Each segment is split into halves on both sides of segment 1, in the order 4, 3, 2, base, 1, base, 2, 3, 4, so
every segment's centroid is the row's. The resistor row keeps the same order. A dummy of two fingers, gate tied to
its source, ends each switch row, and a shorted dummy resistor column hung on the pin rail ends each resistor row.
Drains reach their track on met2 from below and the resistors on met4 from above, so the two sides never cross.

The generator's own finger pitch (0.48 um at L = 0.15 um) alternates the gate contacts top and bottom, which
would leave the drains no way out of the row. We pass ``min_effl 0.245`` and ``min_allc 0``, which gives a
0.54 um pitch with every gate contact at the bottom and every source and drain strap leaving at the top.

S1 and S2 use the same block with their resistors in series in each column, joined head to head on met1.
hsd_up and lsd_src of one pin share one block, so they sit in one isolated p-well on that pin.

Floorplan
---------

Blocks stand side by side in bands, from the bottom up:

.. list-table::
   :header-rows: 1

   * - Band
     - Blocks
     - Well
   * - 1
     - nrz_dn_p
     - p-well on VM in deep n-well
   * - 2
     - nrz_up_p, nrz_up_n
     - n-well on VDD
   * - 3
     - nrz_dn_n
     - p-well on VM in deep n-well
   * - 4
     - hsd_dn_p
     - substrate
   * - 5
     - hsd_up_p with lsd_src_p, S2
     - p-well on txp_p in deep n-well, substrate
   * - 6
     - lsd_snk_p, lsd_snk_n, s1_snk
     - substrate
   * - 7
     - hsd_up_n with lsd_src_n, s1_src
     - p-well on txp_n in deep n-well, p-well on s1_mid in deep n-well
   * - 8
     - hsd_dn_n
     - substrate

Each pin's legs are stacked with their resistors, S2 stands by the HSD legs of txp_p, S1 stands by the LSD legs,
and the two lsd_snk legs stand against each other.

- Every switch row has a closed tap ring: a p-tap on VSS on the substrate, an n-tap on VDD around the PMOS, and a
  p-tap on the body net inside each isolated p-well.
- Each isolated p-well sits in its own deep n-well, closed by an n-well ring with an n-tap on VDD. The ring overlaps
  the deep n-well by 1.2 um inside and 0.6 um outside.
- VSS is the only substrate tie. Every resistor sits on the substrate, so its body is VSS as in the schematic.

Wiring and electromigration
---------------------------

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
     - met2, 2.2 um
     - 6.2 mA
   * - Drain rail of half a segment
     - met2, 0.8 um, 2 vias per drain strap
     - 2.2 mA (half the base carries 1.7 mA)
   * - Drain stubs and their landings
     - met2 or met4, 0.9 um, 4 cuts at each end
     - 1.9 mA
   * - Drain channel
     - met3, 1.0 um
     - 6.8 mA (the base carries 3.3 mA)
   * - Block columns and band feeders
     - met4 and met5, 3.4 um, 4 via4 cuts at each crossing
     - 10 mA
   * - Resistor ends
     - 8 vias each
     - 2.3 mA (a unit carries 0.18 mA)

The gate tracks are 0.4 um of met2 with one via at each group. The gate charge reverses at every edge, so the
average limits do not bind there.

Each block brings its source, pin and ring nets to met4 columns at its right end. The columns reach one met5
feeder per net over the band, and the feeders end on one met4 bus per net at the cell's right edge, where the
supply and pin ports are labelled.

Results
-------

These checks were run with ``signoff run signoff/stack.toml --only drc,lvs,pex`` and
``signoff sim signoff/stack.toml tb_stack --corner tt``.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, Magic full rules and the kit's KLayout deck
     - no error
   * - LVS, netgen against ``build/sch/stack.spice``
     - match, 84 ports
   * - Area (``stack.area_um2``)
     - 85,297 um2, 287.7 um by 296.4 um
   * - Extracted devices
     - 2300 nfet, 272 pfet and 688 res_high_po lines, 2034 capacitors
   * - Wiring capacitance of txn_p, txn_n
     - 99 fF, 77 fF
   * - Wiring capacitance of txp_p, txp_n
     - 388 fF, 364 fF, of which 145 fF is each p-well against its deep n-well
   * - Wiring capacitance of a gate
     - 5 fF to 81 fF, 19 fF in the middle (hsd_up_p_g3)

Magic extracts one device per finger, and signoff's extraction does not merge parallel devices, so the netlist holds
2572 transistor lines (2520 fingers and 52 dummy fingers) against 75 in the schematic. Magic's
``ext2spice merge conservative`` gives 84 transistor lines from the same layout. It does not merge resistors, so
the 652 units and 36 dummy resistors stay.

The isolated p-wells of hsd_up and lsd_src are on the pin, so their junction to the deep n-well loads each PAM4
pin with about 145 fF that the schematic does not hold.

Not done
--------

- Antenna and density rules were not run.
- Wire resistance was not extracted (capacitance only).
- The resistor rows have no guard ring of their own.
- The lane was not simulated on the extracted netlist.
