Current-mode cells
==================

dcml_buf_1 and ldcml_buf_1 are drawn by two layout procedures in
``tcl/ibcel/current_mode.tcl``, which the descriptions in ``cells/`` call from
their ``geometry`` script. Both cells precharge Y and Y_N high while CLK is low
and, while CLK is high, let the input that falls pull its output down through
the tail.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - pin
   * - A, A_N
     - input
     - Metal1, each on its own Metal2 track
   * - CLK
     - input, clock
     - Metal1
   * - VBIAS
     - input
     - Metal2 on its own track, joined to the bias devices by one Via1
   * - Y, Y_N
     - output
     - Metal1
   * - VDD, VSS
     - power, ground
     - the rails

.. list-table::
   :header-rows: 1

   * - device
     - gate
     - between
     - default W/L (um)
   * - P1, P2
     - CLK
     - VDD and Y_N, VDD and Y
     - ``-wp`` 0.15 / ``-l`` 0.13
   * - P3, P4 (ldcml_buf_1 only)
     - Y, Y_N
     - VDD and Y_N, VDD and Y
     - 0.15 / 0.13, fixed
   * - N1, N2
     - A, A_N
     - Y_N and TAIL, Y and TAIL
     - ``-wn`` 0.15 / 0.13
   * - NB1 to NBs
     - VBIAS
     - in series from TAIL, ``-stack`` s (1)
     - ``-wtail`` 0.50 (ldcml_buf_1 0.60) / 0.13
   * - NF
     - CLK
     - the bottom of the stack and VSS
     - ``-wfoot`` 0.15, or a given ``-wtail`` / 0.13

The defaults are the least-energy points of ``make sizing``
(``reports/sizing.md``), and the README gives their figures.

The bias devices and NF form one chain of shared diffusion. A tail wider
than one finger (0.79 um) is drawn as a second copy of the whole chain,
mirrored so that the two copies share their VSS contact, and the inner nodes
of the copies are joined by nested Metal1 bars (``ibcel::chain``). The
chain takes as many fingers as the wider of ``-wtail`` and ``-wfoot`` needs.

The foot carries no bias, so it may be narrower than the bias device. Two
neighbours of unequal width share a contact only where the narrower one is
under 0.30 um, because its dogbone then keeps its gate 0.07 um from the
wider diffusion (Gat.d). Such a chain is drawn with the bottoms of its
devices aligned. Any other pair of unequal widths, such as a 0.50 um foot
under a 0.60 um bias device, gets a FOOT contact each, one diffusion gap
(0.21 um) apart, joined by Metal1 along the bottom of the shorter contact.

dcml_buf_1
----------

The cell is mirror-symmetric about the middle of the tail chain. P1 and P2
share their VDD contact over the chain, and the outputs run up the two ends
of the cell and turn inwards to them above the contact band::

    PMOS                       P1 [Y_N CLK VDD] P2 [VDD CLK Y]
    NMOS   N1 [Y_N A TAIL]  chain [TAIL VBIAS .. FOOT CLK VSS]  N2 [TAIL A_N Y]

From the NMOS row upwards lie the TAIL bar, which crosses the chain just
over its contacts, the band of the A, VBIAS and A_N contacts, and the poly
bridge of the two clock gates under the PMOS row. NF's gate rises straight
into that bridge, so the clock is about 2 um of poly in all. The CLK
contact sits under the bridge, clear of the band, unless that would put it
under the Y jog (a foot with its own contact). The A and A_N contacts
mirror each other, and A_N's pin reaches a little nearer the CLK pin than
the mirror of A's, because the CLK pin faces it over only part of its
height while the bias contact faces A over all of it.

.. list-table::
   :header-rows: 1

   * - limit
     - value
     - reason
   * - ``-wp``
     - at most 0.76 um
     - the PMOS row over the clock bridge
   * - tail and foot
     - one or two fingers
     - a tail of two fingers is drawn as before, with P1 and P2 over the
       two ends of the pair and the clock bridge over the PMOS row
       (``-wp`` at most 1.02 um there)

The cell takes 8 sites with the defaults and with a foot that shares its
contact, and 9 sites with a foot of its own contact. With a foot of its own
contact TAIL crosses FOOT twice, so the input contacts move up under the
output jogs, which keeps TAIL under 0.93 fF at the cost of about 0.1 fF on
each output.

ldcml_buf_1
-----------

P3 and P4 share their contacts with P1 and P2 in one PMOS strip. A 0.15 um
device can share a contact with a wider one because its dogbone keeps its
gate 0.07 um from the wider diffusion (Gat.d). The outputs then sit near the
middle of the cell, and TAIL runs under the NMOS row::

    PMOS   P1 [VDD CLK Y_N]  P3 [Y_N Y VDD]  P4 [VDD Y_N Y]  P2 [Y CLK VDD]
    NMOS   chain [VSS CLK FOOT .. VBIAS TAIL]  N1 [TAIL A Y_N]  N2 [Y A_N TAIL]

The gate of P3 is contacted straight below it and joined to Y on the band
under the strip; the gate of P4 is contacted one band lower and joined to
Y_N on the band of the Y_N jog. The two poly pads then keep 0.18 um apart.
The strip sits at one height for every ``-wp``, the lowest that clears the
latch gate contacts, so that the latch gates end 0.18 um under the clock
bridge over the strip even when P1 and P2 are as narrow as the latch. The
cell takes 9 sites with the defaults. It draws one tail finger, a pair of at
most 0.45 um (TAIL needs the room under the NMOS row) and a PMOS of at most
0.57 um.

A precharge device narrower than 0.30 um shares an output contact with a
latch device only when it is as narrow as the latch (0.15 um), because two
dogbones of unequal width would bring the narrower gate too near the wider
diffusion (Gat.d). Any other width, such as ``-wp 0.20``, gives P1 and P2
output contacts of their own, one diffusion gap (0.21 um) from the latch's
and joined to them by Metal1 along the contacts. The strip then moves one
Metal2 track to the left where NF's gate leaves room for it, and the cell
takes 10 sites.

A cross-coupled pair needs one crossing of a Y wire and a Y_N wire. Here
the two latch gate connections run side by side instead, Y on the upper
band and Y_N on the lower, 0.18 um apart (M1.b) over about 0.75 um, and
that run, with the two gate pads beside each other, sets the coupling
between Y and Y_N (0.41 fF extracted). The smallest the rules allow is one
poly lead under a Metal1 wire, 0.13 by 0.16 um. This layout has not been
reworked for energy yet: its clock still takes a poly bridge under the VDD
rail from NF, at the left end, to P2, and Y and Y_N, and A and A_N, are
not balanced.

Both layouts keep every P+ active above y = 2.725 um and every N+ active below
y = 0.695 um at least 0.18 um from the sides, so that they abut tap_1 (Row
template, Taps).

Wiring
------

``make wiring`` extracts both cells with ``signoff extract`` and writes the
wiring capacitance of each net to ``reports/wiring.md``. Each femtofarad on
every output costs about 1.8 fJ per stage and cycle, and on the clock about
1.4 fJ, against the 10 fJ energy row. The goals of the layout are under
0.5 fF on the clock, under 0.93 fF on TAIL, and Y and Y_N, and A and A_N,
within 5 % of each other.

.. list-table::
   :header-rows: 1

   * - net (fF)
     - dcml_buf_1 before
     - dcml_buf_1 now
     - ldcml_buf_1 before
     - ldcml_buf_1 now
   * - CLK
     - 0.859
     - 0.435
     - 0.897
     - 0.908
   * - Y, Y_N
     - 0.364, 0.340
     - 0.471, 0.467
     - 1.044, 0.927
     - 1.052, 0.923
   * - A, A_N
     - 0.280, 0.483
     - 0.447, 0.444
     - 0.337, 0.304
     - 0.337, 0.305
   * - TAIL
     - 0.932
     - 0.831
     - 0.764
     - 0.764

The figures are those of ``make wiring`` at wn 0.30, wp 0.50 and wtail
0.50 um, the defaults before sizing, before and after the symmetric DCML
layout. At the sized defaults ``make wiring`` gives CLK 0.422 fF, Y and Y_N
0.403 and 0.404 fF, A and A_N 0.290 and 0.288 fF and TAIL 0.619 fF in
dcml_buf_1, and CLK 0.933 fF, Y and Y_N 0.966 and 0.919 fF, A and A_N 0.386
and 0.294 fF and TAIL 0.781 fF in ldcml_buf_1. In dcml_buf_1 the clock is now mostly the poly
of NF's gate lead and the short bridge over the NWell, and its coupling to
the bias contact beside it.
