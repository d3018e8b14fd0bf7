Exit cell
=========

dr2cmos_1 is a sense-amplifier flip-flop. A StrongARM latch resolves the sign
of ``A - A_N`` at the rising edge of ``CLK``, and a NAND set-reset latch holds
``Q`` while the StrongARM precharges. The latch outputs ``S_N`` and ``R_N``
are precharged high while ``CLK`` is low, together with the inner nodes ``SX``
and ``RX`` of the input pair. When ``A`` is above ``A_N``, ``S_N`` falls and
sets ``Q``.

.. list-table::
   :header-rows: 1

   * - port
     - kind
     - use
   * - A, A_N
     - input
     - dual-rail pair from an LDCML stage, at the rails
   * - CLK
     - clock
     - samples at the rising edge
   * - Q
     - output
     - takes ``A`` at the rising edge, held through precharge
   * - VDD, VSS
     - power, ground
     -

.. list-table::
   :header-rows: 1

   * - devices
     - role
     - option (default, um)
   * - N1, N2 on A, A_N; NL1, NL2 cross-coupled; NF, the foot in two fingers of ``-wn``
     - StrongARM NMOS
     - ``-wn`` (0.30)
   * - PL1, PL2 cross-coupled; PC1 to PC4 precharge on CLK
     - StrongARM PMOS
     - ``-wp`` (0.30)
   * - NS1 to NS4
     - set-reset latch NMOS
     - ``-wsn`` (0.30)
   * - PS1 to PS4
     - set-reset latch PMOS
     - ``-wsp`` (0.30)

Every length is ``-l`` (0.13 um). The cell is 16 sites wide (25.8048 um2).
Its chains share contacts at the pitch of undogboned devices, so every width
is at least 0.30 um, and the NMOS row sits at the bottom of its row to leave
the band between the rows for wiring. The band bounds each width from above:

.. list-table::
   :header-rows: 1

   * - option
     - widest (um)
     - bound
   * - ``-wn``
     - 0.30
     - the tail bar passes 0.18 um over the foot's VSS contacts
   * - ``-wp``
     - 0.35
     - the gate contact of NL1/PL1 keeps 0.14 um from the PMOS active
   * - ``-wsn``
     - 0.50
     -
   * - ``-wsp``
     - 0.45
     - the gate contact of NS3/PS3 keeps 0.14 um from the PMOS active

Each gate of a cross-coupled pair lies between the two contacts of the net
that it does not carry, so one of the two wires leaves on Metal2 or through a
spare Metal1 column beside the row. ``S_N`` runs on Metal2 up the cell's left
side and over the PMOS row to the gates of NL2/PL2 and NS1/PS1. ``R_N`` leaves
the gate of NL1/PL1 on Metal2 just under the PMOS row and crosses the
set-reset latch on Metal2 to NS4/PS4, and ``QB`` reaches PS3 and the gate of
NS2/PS2 on Metal2 over the PMOS row. The pins of A, A_N, CLK and Q keep a
Via1 landing with their Metal2 track free below them, so the router reaches
them from below. ``S_N`` and ``R_N`` carry 2.90 and 3.08 fF of wiring (6 %
apart), and CLK 1.14 fF.

The Verilog model is a register on the rising edge of ``CLK`` (``Q <= A``),
with an edge-sensitive path from ``CLK`` to ``Q`` and a ``$setuphold`` on
each input from the typical Liberty. It holds for legal pairs only.
