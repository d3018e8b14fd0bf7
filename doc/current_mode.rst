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
     - ``-wp`` 0.50 / ``-l`` 0.13
   * - P3, P4 (ldcml_buf_1 only)
     - Y, Y_N
     - VDD and Y_N, VDD and Y
     - 0.15 / 0.13, fixed
   * - N1, N2
     - A, A_N
     - Y_N and TAIL, Y and TAIL
     - ``-wn`` 0.30 / 0.13
   * - NB1 to NBs
     - VBIAS
     - in series from TAIL, ``-stack`` s (1)
     - ``-wtail`` 0.50 / 0.13
   * - NF
     - CLK
     - the bottom of the stack and VSS
     - ``-wtail`` 0.50 / 0.13

The bias devices and NF form one chain of shared diffusion. A tail wider
than one finger (0.79 um) is drawn as a second copy of the whole chain,
mirrored so that the two copies share their VSS contact, and the inner nodes
of the copies are joined by nested Metal1 bars (``ibcel::chain``).

dcml_buf_1
----------

The outputs run up the two ends of the cell, so that TAIL, the gate contacts
and the clock stay between them::

    PMOS   P1 [Y_N CLK VDD]                                       P2 [VDD CLK Y]
    NMOS   N1 [Y_N A TAIL]   chain [TAIL VBIAS .. FOOT CLK VSS]   N2 [TAIL A_N Y]

Three Metal1 bands lie between the rows: the A and A_N contacts, the TAIL bar
from the chain to N2, and the VBIAS and CLK contacts. The gates of P1, P2 and
NF meet on a poly bridge just over the PMOS row. The cell takes 8 sites with
the defaults. It draws one or two tail fingers and a PMOS of at most
1.02 um, whose gates then keep 0.18 um from the A contact.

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
The cell takes 9 sites with the defaults. It draws one tail finger, a pair
of at most 0.45 um (TAIL needs the room under the NMOS row) and a PMOS of at
most 0.57 um.

Both layouts keep every P+ active above y = 2.725 um and every N+ active below
y = 0.695 um at least 0.18 um from the sides, so that they abut tap_1 (Row
template, Taps).

Wiring
------

``make wiring`` extracts both cells with ``signoff extract`` and writes the
wiring capacitance of each net to ``reports/wiring.md``. Each femtofarad on
every output costs about 1.8 fJ per stage and cycle, and on the clock about
1.4 fJ, against the 10 fJ energy row. The clock's wiring is mostly the poly of
its bridge and gate leads over the NWell.
