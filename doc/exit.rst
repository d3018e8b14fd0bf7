Exit cell
=========

dr2cmos_1 is a sense-amplifier flip-flop. A StrongARM latch resolves the sign
of ``A - A_N`` at the rising edge of ``CLK``, a NAND set-reset latch holds the
result while the StrongARM precharges, and an inverter drives ``Q`` from the
set-reset latch's node ``LATCH_N``. The latch outputs ``S_N`` and ``R_N`` are
precharged high while ``CLK`` is low, together with the inner nodes ``SX`` and
``RX`` of the input pair. When ``A`` is above ``A_N``, ``S_N`` falls, sets
``LATCH`` and clears ``LATCH_N``, and ``Q`` rises.

The set-reset latch must flip while ``S_N`` or ``R_N`` is low, that is while
``CLK`` is high. Its nodes stay inside the cell, so the load on ``Q`` does not
slow that flip, and the least high pulse of ``CLK`` holds at every load up to
``max_capacitance``.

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
   * - NO, PO on LATCH_N
     - output inverter
     - ``-wqn`` (0.74), ``-wqp`` (1.12), the sizes of inv_1

Every length is ``-l`` (0.13 um). The cell is 18 sites wide (29.0304 um2),
two sites over its goal of 16, which stands in ``signoff/pending``. The
latches' chains share contacts at the pitch of undogboned devices, so each of
their widths is at least 0.30 um, and the NMOS row sits at the bottom of its
row to leave the band between the rows for wiring. The output inverter has
diffusions of its own beyond ``LATCH_N``'s column, because the set-reset
latch's NMOS chain ends on ``LATCH_N``. The band bounds each width from above:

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
   * - ``-wqn``, ``-wqp``
     - 0.79, 1.20
     - the NMOS and PMOS rows

One build at the widest value of every option, and one with ``-wqn 0.20
-wqp 0.20``, passed signoff's drc, lvs, lef and abutment in a scratch copy
of the project. CI builds the defaults only.

Each gate of a cross-coupled pair lies between the two contacts of the net
that it does not carry, so one of the two wires leaves on Metal2 or through a
spare Metal1 column beside the row. ``S_N`` runs on Metal2 up the cell's left
side and over the PMOS row to the gates of NL2/PL2 and NS1/PS1. ``R_N`` leaves
the gate of NL1/PL1 on Metal2 just under the PMOS row and crosses the
set-reset latch on Metal2 to NS4/PS4, and ``LATCH_N`` reaches PS3 and the
gate of NS2/PS2 on Metal2 over the PMOS row. ``LATCH_N`` also leaves its
column on Metal1 at 1.475 um for the output inverter's gate contact, which
sits over the inverter's supply column. The pins of A, A_N, CLK and Q keep a
Via1 landing with their Metal2 track free below them, so the router reaches
them from below. In the netlist of ``signoff extract``, ``S_N`` and ``R_N``
carry 2.90 and 3.07 fF of wiring (6 % apart), ``LATCH`` and ``LATCH_N`` 1.45
and 1.91 fF and CLK 1.14 fF, out of 10.73 fF in all.

The Verilog model is a register on the rising edge of ``CLK`` (``Q <= A``),
with an edge-sensitive path from ``CLK`` to ``Q`` and a ``$setuphold`` on
each input from the typical Liberty. It holds for legal pairs only.

Timing
------

The Liberty describes the cell as an edge-triggered flip-flop (``ff`` group,
``next_state : "A"``). Its constraints are found by bisection to 1 ps, with
the pair moving together as a legal pair does (see the README). The table
below gives the corner points of each table at the fastest edges (18.6 ps on
both pins) and, after the slash, at the slowest (0.7 ns on the data pair,
0.3 ns on CLK), from the committed Liberty.

.. list-table::
   :header-rows: 1

   * - figure (ps)
     - tt, 1.20 V, 25 C
     - ss, 1.08 V, 125 C
   * - setup of A rising / falling
     - -64 / -294, -70 / -306
     - -85 / -406, -99 / -426
   * - hold of A rising / falling
     - 93 / 328, 92 / 330
     - 175 / 491, 172 / 492
   * - least high pulse of CLK
     - 250 / 309
     - 432 / 495
   * - least low pulse of CLK
     - 69 / 229
     - 115 / 344
   * - CLK rising to Q rising, 1 fF / 64.8 fF
     - 337 / 532
     - 577 / 885
   * - CLK rising to Q falling, 1 fF / 64.8 fF
     - 274 / 441
     - 465 / 741

Setup is negative because the StrongARM latch takes its decision some tens of
picoseconds after the clock edge, and the hold that follows is the same
decision seen from the other side. The hold is the figure that matters in the
block, because the stage that drives the flip-flop precharges one inverter
delay after the sense clock rises. The Liberty's hold is that of a reversal
of the pair, while a precharging driver only brings its low side back up, so
the block's check against it is pessimistic.

Q rises one NAND delay later than it falls, because the inverter reads
``LATCH_N``, which falls only once ``LATCH`` has risen. Each pulse is searched
for a 1 and for a 0, and the Liberty takes the longer, which for the high
pulse is that of a 0. signoff's arcs check re-simulates one point of each
table with 1 fF on Q. ``make exit-pulse`` runs the high pulse at every Q load
of the table up to ``max_capacitance`` at both corners, and the Liberty's
pulse keeps both values at each of them (``reports/exit_pulse.md``).
