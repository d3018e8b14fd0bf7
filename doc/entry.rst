Single-rail entry
=================

cmos2dr_1 turns a CMOS signal into a static, full-swing dual-rail pair. A
first inverter drives two paths of one stage each: a second inverter gives
``Y = A``, and an always-on transmission gate gives ``Y_N = !A``. The gate
stands in for the second inverter's delay, so that the pair changes at about
the same time and spends little time in an illegal state. The two paths are
not matched yet (see Delay). Its input must change only while the
DCML stages precharge.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - A
     - input
     -
   * - Y
     - output
     - ``Y = A``
   * - Y_N
     - output
     - ``Y_N = !A``
   * - VDD, VSS
     - supply
     -

Devices
-------

The gate's NMOS is held on by HI and its PMOS by LO. Each is driven through a
tie device, never straight from a rail, and the two tie devices are
cross-coupled. Leakage of both drains pulls the pair towards its only stable
state, so it needs no start-up path.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - drain, gate, source
     - default size (W/L um)
   * - N1, P1
     - sg13_lv_nmos, sg13_lv_pmos
     - X, A, VSS and VDD
     - wn = 0.30, wp = 0.50 / 0.13
   * - N2, P2
     - sg13_lv_nmos, sg13_lv_pmos
     - Y, X, VSS and VDD
     - wn, wp / l
   * - NG, PG
     - sg13_lv_nmos, sg13_lv_pmos
     - Y_N, HI and LO, X
     - wn, wp / l
   * - NT
     - sg13_lv_nmos
     - LO, HI, VSS
     - 0.30 / l
   * - PT
     - sg13_lv_pmos
     - HI, LO, VDD
     - 0.30 / l

The options ``-wn`` and ``-wp`` set both inverters and the gate together,
because the three devices of each row share contacts. A width from 0.30 to
0.79 um of NMOS and 0.30 to 0.57 um of PMOS is drawn. A narrower device would
take the dogbone's pitch, and a wider PMOS would reach into the band of gate
contacts, so both are refused with the limit. ``-l`` moves every column with
the gate pitch, and 0.20 um takes eight sites.

Layout
------

The cell is seven sites wide (11.29 um2). The inverters and the gate form one
strip of three devices in each row, and the tie devices a strip of one at the
right::

   PMOS row   Y [P2 X] VDD [P1 A] X [PG LO] Y_N     HI [PT LO] VDD
   NMOS row   Y [N2 X] VSS [N1 A] X [NG HI] Y_N    VSS [NT HI] LO

The PMOS row starts at y = 2.42 um, so the band between the rows holds three
levels of Metal1. The low level carries X's first gate contact and the HI
poly bar, the middle one the A, Y and Y_N pins, and the high one X's second
gate contact and the LO poly bar. X's NMOS and PMOS contacts are joined only
through the poly column of N2 and P2, which leaves the middle of the band to
A's pin. Y runs up a thin line 0.13 um from the left side.

.. list-table::
   :header-rows: 1

   * - pin
     - Metal2 track (x, um)
   * - A
     - 0.72
   * - Y
     - 0.24
   * - Y_N
     - 2.16

The strip of three devices keeps 0.18 um from the left side, where its P+
reaches above y = 2.725 um. The tie devices sit at the top of the NMOS row
and the bottom of the PMOS row, so they may come within 0.105 um of the right
side.

The area goal was five sites. The NMOS row needs two strips, because three
devices (N1, N2 and NT) have their source on VSS and a strip passes any contact
at most once. The two strips take 2.85 um of active with the gap between them,
and with the sides that is seven sites.

Delay
-----

A scratch ngspice run of the extracted cell, made while the cell was drawn and
not kept as a make target (tt, a 50 ps input edge, the same load on both
outputs), gave these delays at 50 %, in ps.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - A rising to Y
     - A rising to Y_N
     - A falling to Y
     - A falling to Y_N
   * - 1
     - 75.8
     - 61.6
     - 81.4
     - 63.8
   * - 8
     - 160.9
     - 121.8
     - 172.9
     - 133.0

Y_N leads Y by 14 to 18 ps at 1 fF and by 39 to 40 ps at 8 fF, so the
defaults do not match the two paths yet.

The Liberty loads one output at a time and leaves the other open. At 18.6 ps
of input slew it gives Y 7 to 19 ps after Y_N at 1 and 2 fF and 7 to 24 ps
before it at 8 fF, at tt and ss. With both outputs loaded, Y_N's load also
loads the node that drives Y through the gate, so Y is slower than its table
says (161 against 113 ps rising at 8 fF and tt). Both points stand in
``signoff/pending``.
