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

Every length is ``-l`` (0.13 um). The layout takes widths from 0.30 to
0.50 um, because its chains share contacts at the pitch of undogboned devices
and the NMOS row sits at the bottom of its row to leave five Metal1 levels in
the band. The cell is 16 sites wide (25.8048 um2).

The Verilog model is a plain register on the rising edge of ``CLK``
(``Q <= A``). It holds for legal pairs only, and the description has no
timing arcs yet.

Status
------

The layout is not finished. The cross-coupling of ``S_N`` and ``R_N`` to the
latch gates (NL1, NL2, PL1, PL2) and to the set-reset latch, and the gate
contacts of ``Q`` and ``QB`` in the set-reset latch, are not wired, so LVS
fails. The schematic run below is of the CDL, not of an extracted netlist.

.. list-table::
   :header-rows: 1

   * - run (``build/exit/sim/schematic.sp``, tt, 1.2 V, 2 fF on Q)
     - value
   * - CLK rising to Q rising
     - 148 ps and 147 ps
   * - CLK rising to Q falling
     - 197 ps
   * - Q high through precharge, lowest
     - 1.172 V
   * - Q low through precharge, highest
     - 0.016 V
