Row template
============

Every ibcel cell sits in one row of 3.36 um, eight Metal1 tracks of 0.42 um,
and is a whole number of sites of 0.48 um. Rows are flipped in turn, so each
rail is shared with the row above or below. The numbers below are held once
in ``tcl/ibcel/template.tcl``, which the generator and the site LEF read. The
band step gets its bands from the generator.

.. list-table::
   :header-rows: 1

   * - item
     - value
     - bound by
   * - site
     - ``ibcel_site``, 0.48 um by 3.36 um, CLASS CORE, SYMMETRY Y
     -
   * - rails
     - Metal1, 0.44 um wide, centred on the cell edges: VSS at y = -0.22 to
       0.22 um, VDD at y = 3.14 to 3.58 um, full cell width
     - M1.e next to them (0.22 um)
   * - signal pins
     - Metal1, each reachable by Via1 from a Metal2 track at
       x = 0.24 + 0.48 k um
     - V1.c (0.01 um, 0.05 um on the ends)
   * - VBIAS
     - its own Metal2 shape on one Metal2 track, never joined to a rail
     -
   * - NWell band
     - y = 1.475 to 3.75 um, from edge to edge
     - NW.b, NW.c, NW.d
   * - pSD band
     - y = 1.475 to 3.36 um, from edge to edge
     - pSD.b, pSD.c
   * - NMOS row
     - active from y = 0.37 to 1.165 um, so at most 0.79 um of NMOS on the
       10 nm size grid
     - NW.d (0.31 um from the well edge), M1.e from the drain contact to VSS
   * - PMOS row
     - active from y = 1.785 to 2.99 um, so at most 1.20 um of PMOS
     - NW.c (0.31 um inside the well), M1.e from the drain contact to VDD
   * - sides
     - only rails, wells and implants reach the left and right edges, and
       active keeps 0.105 um from them
     - Act.b (0.21 um) to the neighbour

Bands
-----

Magic derives pSD from each device and keeps it inside the cell, so two
abutted cells would leave a gap in pSD below pSD.b. The generator therefore
lists the bands of each cell in ``build/mag/CELL.bands``, and
``klayout/template.py`` paints them from edge to edge of the cell outline
(189/4) over the GDS that Magic wrote. The result, ``build/gds/CELL.gds``, is
the layout that signoff judges. The GDS has no nSD layer: N+ is active with no
pSD over it, and the band step relies on that.

The NMOS row sits exactly at NW.d and the PMOS row exactly at NW.c, so the
well edge has no slack. Every filler must carry the NWell band, because a
one-site gap (0.48 um) is below NW.b.

Taps
----

tap_1 is two sites wide and ties the NWell to VDD and the substrate to VSS.
All other cells except fillers are tapless, so tap_1 columns must stand no
more than 38.4 um apart, which keeps every device within 20 um of a tie (LU.a,
LU.b). A cell halfway between two columns is 19.2 um from a tie.

.. list-table::
   :header-rows: 1

   * - tap_1 part
     - shape
   * - NWell tie
     - N+ active x = 0.24 to 0.72 um, y = 2.06 to 2.38 um, in the PMOS half,
       with Metal1 up to the VDD rail
   * - substrate tie
     - P+ active x = 0.24 to 0.72 um, y = 0.185 to 0.485 um, under the VSS rail
   * - pSD band
     - y = 1.475 to 1.88 um and 2.56 to 3.36 um, a hole 0.18 um above and
       below the NWell tie, because a band over it would turn it into P+
   * - pSD island
     - x = 0 to 0.96 um, y = 0.155 to 0.515 um, over the substrate tie
       (pSD.a, pSD.k)

The NWell tie first sat under the VDD rail, with the band ending below it.
Two taps in flipped rows that met corner to corner then left the pSD of their
neighbours touching at one point on the rows' edge, which abutment reported
as pSD.a and pSD.b once dr2cmos_1 joined the library. The hole in the middle
of the band keeps its edges 0.80 um and more from the rows' edges,
so the flipped row's band runs unbroken over the edge. A notch in the band
cannot replace the hole, because the slivers left beside a 0.30 um tie in a
0.48 um cell are below pSD.a.

A cell that abuts a tap must keep its P+ active 0.18 um from its side (pSD.c,
beside the hole) and its N+ active within 0.18 um of its side above
y = 0.695 um (pSD.d to the island).
