Design review
=============

Before any design work, the plan went through one design review, which showed each finding
with a schematic ngspice or OpenSTA run on the kit's models. This table keeps
each finding with the test or run that covers it in this project. A covering
run that does not exist yet has a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 18 30 7 22 18

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - entry input untimed
     - cmos2dr_1's input changing 40 ps into evaluate left the wrong sign at
       the exit, and 90 ps in left the old value; OpenSTA saw no path from
       the input
     - high
     - the input is launched on the falling clock edge, and ``block/sta.tcl``
       puts setup and hold data checks on every DCML input that cmos2dr_1
       drives
     - ``block-timing-late-input`` in ``tests/block_timing.test`` runs
       ``block/sta.tcl`` with D 90 ps into evaluate and sees the entry setup
       fail in every lane at tt and ss; ``make block-spice-late`` with the input
       90 ps into evaluate reads 72 of 80 samples wrong at tt and 68 at ss
   * - R2
     - clock phase stated two ways
     - the sense flip-flop sampled at the start of evaluate while STA
       reported setup and hold met
     - high
     - one clocking table states each clock net, its inversions and what its
       rising edge means
     - ``make block-sim`` (32 random cycles, no mismatch; the same testbench
       with clk_sense forced in phase with the port must fail, and gives 122
       mismatches of 256) and ``make block-spice`` (no wrong sample of
       80 at tt and ss)
   * - R3
     - DCML data arcs unphysical and untimed
     - with the function written on ``A_N`` rising, STA timed only the last
       stage (0.13 ns against a 0.28 ns ripple), and signoff never simulates
       these arcs
     - high
     - the function is written on the input that falls, with falling arcs
       from a both-high start
     - ``make ripple`` against extracted chains at tt and ss, made one-sided
       by R10 and measured between differential events since R15; its
       misses are the ``plan:ripple`` rows
   * - R4
     - sense flip-flop fed below threshold
     - a third DCML stage's high side at ss (0.41 V) is below the NMOS
       threshold (0.447 V), so the sense pair integrates for about 0.7 ns
       while its driver precharges 0.1 ns after the sample
     - medium
     - dr2cmos_1 is always fed from an LDCML stage
     - the exit row (``benches/exit.sp``): extracted DDDL chain, clock
       inverters and dr2cmos_1 at tt and ss, 500 MHz, 32 random cycles, 0
       errors, least input at the sample 0.702 V for a 1 and 0.890 V for a
       0 at ss (``make exit-early``); no offset was added at the sense
       inputs, which mismatch runs of the next release take up
   * - R5
     - planted faults that cannot be caught
     - a check name that does not exist, a tail cut that reaches both views,
       a fault without a build step
     - medium
     - each fault patches one file, has a build step and names CHECK:ITEM
     - ``signoff run signoff/ibcel.toml --only faults``: the three dcml_buf_1
       faults are caught by ``logic:dcml_buf_1/tt/verilog/Y``,
       ``lvs:dcml_buf_1`` and ``lvs:dcml_buf_1/port_order`` (pending:
       ``plan:fault:dcml_mux2_1/swapped_select``)
   * - R6
     - CI budget does not close
     - one DCML table on the kit's load index took 34 s at ss, bringing CI to
       about 66 min on 2 cores
     - high
     - a DCML load index, runs that stop after the last edge, 4 by 4
       constraint tables, three activities for the clocked chains, stage
       times printed by ``.ci/run``
     - a full ``.ci/run`` with its stage times and ``nproc`` in each closing
       note, the characterisation of each corner among them; the study
       stages are pending (``plan:study:energy``)
   * - R7
     - kit load range beyond DCML drive
     - at ss a 0.5 um tail gives 15.2 ns at 300 fF against a 1 ns evaluate
       phase
     - medium
     - DCML load index 1 to 16 fF, slews to 1.5 ns, ``max_capacitance``
       16 fF, narrowed to 8 fF by R14
     - ``make lib CORNER=ss``: the largest delay of any dcml_buf_1 table is
       0.657 ns and of any ldcml_buf_1 table 0.677 ns; ``make
       block-timing`` on the routed block: the largest current-mode load is
       2.20 of 8 fF
   * - R8
     - energy figure ambiguous, clock term can read as zero
     - integrating the clock source over whole cycles gave -0.016 fJ per
       stage, because gate charge returns
     - medium
     - measured stages, load stage and clock driver each on their own
       supply, the clock term taken from the driver's supply, a wiring
       budget per net
     - ``make energy-check`` (the bench on stand-in cells, each term within
       2 % of C V squared), then ``signoff run``: 8.32 fJ (dcml_buf_1) and
       9.84 fJ (ldcml_buf_1) per stage at tt
   * - R9
     - pSD band over tap_1 removes its NWell tie
     - a band from edge to edge turns the N+ NWell tie into P+, and a notch
       leaves slivers below pSD.a
     - medium
     - the band step takes a per-cell exclusion, and tap_1's substrate tie
       gets a pSD island of at least 0.31 um and 0.25 um2
     - signoff drc and lvs of tap_1 and abutment of tap_1 with inv_1 and
       itself in every flip; ``bands-tap-exclusion`` in the unit tests

Second review, before the current-mode cells
--------------------------------------------

A second round of the design review took the steps that draw the
current-mode cells, characterise them and check chains. Each finding was shown with a schematic run at
tt and ss or by reading the generator and the kit's technology LEF.

.. list-table::
   :header-rows: 1
   :widths: 5 18 30 7 22 18

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R10
     - DCML data arcs cannot add up to a chain
     - in a four-stage chain the falling outputs crossed 50 % 90 to 109 ps
       after the clock at tt, while the arcs add up to 190 ps, so a check
       within 10 % fails by design
     - high
     - a one-sided ripple check: STA's arrival no earlier than the extracted
       chain's 0.30 VDD point, depths 1 to 7, tt and ss, negative table
       values written as measured
     - ``make ripple`` at both corners, with unit cases just past the bound
       and the worst depth in both orders; since R15 it gates the depths that
       the depth rule allows and reports two past it (see R15)
   * - R11
     - the A/A_N fault changes only the schematic
     - the generator draws from coordinates and terminal boxes, so swapping
       the gate nets of N1 and N2 alone changes the CDL and not the layout
     - medium
     - the patch exchanges the two nets in the device gates and in the
       contact, poly and pin lines of dcml_buf_1's layout procedure
     - on a patched copy, ``signoff run --only lvs,logic`` passed lvs (six
       devices, eight ports) and failed logic at tt and ss (16 of 48 steps
       on Y and on Y_N); ``--only faults`` then caught it by
       ``logic:dcml_buf_1/tt/verilog/Y``
   * - R12
     - the energy hand check exercises only the clock term
     - with the measured supply's sign left as ngspice reports it, 3.8 - 3.5
       fJ = 0.3 fJ per stage still meets the 10 fJ row
     - medium
     - the hand check runs the bench's own arithmetic with unequal
       capacitors on the measured supply and on the clock driver, and an
       own-test fault flips the sign
     - ``make energy-check`` and its own-test fault ``energy_supply_sign``,
       which ``signoff run --only faults`` catches by the check's failure
   * - R13
     - Metal2 track offset differs between template and router
     - the technology LEF puts Metal2 tracks at x = 0.48 k, every ibcel pin
       lands on x = 0.24 + 0.48 k
     - medium
     - ``block/pnr.tcl`` makes Metal2 tracks at ``-x_offset 0.24 -x_pitch
       0.48`` from ``platform/ibcel/platform.tcl``, and the core starts
       five sites from the die origin
     - ``tests/block.test`` (the platform's tracks and the core origin
       against ``tcl/ibcel/template.tcl``, and a misaligned case of each),
       and signoff's routed check
   * - R14
     - the 16 fF DCML index exceeds the evaluate phase
     - at ss dcml_buf_1 took 0.95 ns at 16 fF, and a chain with 12 fF on
       every output kept 0.33 VDD at its fourth stage
     - medium
     - load index 1 to 8 fF with ``max_capacitance`` 8 fF, CLK slew to
       0.3 ns, new locked rows with 8 fF on every output
     - ``signoff run signoff/ibcel.toml``: swing_loaded_dcml_buf_1 and
       swing_loaded_ldcml_buf_1 pass at tt and ss on the extracted cells,
       and ``make lib CORNER=ss`` keeps every delay of both cells under
       0.68 ns on the 1 to 8 fF index

Cases from a second review
--------------------------

A second reading of the plan raised two cases about depth in one evaluate
phase. Both were simulated on schematic netlists at tt and ss, 500 MHz and
VBIAS = 0.7 V, with ``studies/review/run.sh``; the circuits and every figure
are in ``reports/review_cases.md``. S1 stands in ``signoff/pending`` with the
rule below, which the tree gates must keep when they are built. S2 has been
run again on extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 5 22 33 40

   * - case
     - finding
     - what the schematic run showed
     - rule for the part, and what covers it
   * - S1
     - dcml_nand2_1 fed from precharged stages pulls the wrong output
       first
     - holds: with A = B = 1 and every input coming from a DCML chain, Y_N
       falls first by 157 to 220 mV and Y has the right sign only from 111
       to 258 ps into evaluate. The swing the case predicted (at most
       0.21 VDD) was not seen: the worst tree (four buffers on each input)
       kept 0.37 VDD at tt and 0.40 VDD at ss. Its high side ends at 0.44 V
       at ss, below the 0.447 V NMOS threshold.
     - every tree gate gets a bench that drives each input pair from
       precharged stages, for all input values at both corners, against
       0.30 VDD after extraction, and its tree is sized or its depth limited
       from that bench (pending: ``plan:review:S1``)
   * - S2
     - an LDCML stage does not reset the droop of the DCML stages after it
     - holds: after an LDCML that resolves at 146 ps (tt) and 194 ps (ss),
       the next three DCML stages keep a high side of only 0.44 to 0.51 V.
       On schematic cells with a static input the limits were 8, 7 and 8
       stages for three, two and one DCML before each LDCML. On the
       extracted cells, fed like a precharged stage, they are 6, 6 and 6 at
       tt and 5, 6 and 5 at ss (``make depth``, ``reports/depth.md``).
     - at most 5 stages, DCML and LDCML together, in one evaluate phase, with
       at most three DCML before each LDCML, and the LDCML that feeds
       dr2cmos_1 at depth 4 or less (4 stages and depth 3 since the sized
       defaults, ``char/depth_rule.txt``, pending ``plan:depth:rule``), where every mix kept its high side at
       least 0.95 VDD and its low side at most 0.08 V at both corners. Deep
       chains lose their sign for a 1 (A_N falling) first; chains whose
       cells have their wiring capacitors removed are symmetric again, so
       the layouts' unequal Y and Y_N wiring sets the limit (pending:
       ``plan:depth:balance``)

Third review, before sizing, the entry and exit cells and the block
-------------------------------------------------------------------

A second simulation of the landed Liberty, with decks of its own on the
extracted netlists, agreed within 1 % at every evaluate, precharge, inv_1
and pin-capacitance point it tried, and showed R15. One reviewer then read
the next steps (sizing, cmos2dr_1 and dr2cmos_1, the block and the block in
ngspice) and showed R16 to R20 with short OpenSTA, OpenROAD and ngspice
probes on the extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 5 18 30 7 22 18

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R15
     - data arcs describe the bench, not the cell
     - the A ramp began where the CLK ramp ended and the table moved one for
       one with that choice; Y falls with A held high; STA was early on
       chains from depth 2 (down to 0.57) and the arrival stopped growing
       with depth
     - high
     - data arcs run from the input pair's difference reaching 0.30 VDD to
       the output pair's, with the table load on both outputs; a point that
       does not resolve within the evaluate phase stops the characteriser
     - ``make ripple`` on the Liberty of ``make lib``: at the depths that
       the depth rule allows (1 to 5) the least pessimism went from 0.72 to
       0.92 at tt and from 0.64 to 0.76 at ss. STA is still early at depth 5
       for a 1 in DDLDDLD at tt and ss and in LLLLLLL at ss, listed as
       ``plan:ripple:tt/DDLDDLD/5``, ``plan:ripple:ss/DDLDDLD/5`` and
       ``plan:ripple:ss/LLLLLLL/5``. Every point of the data tables resolved
       within 1 ns at both corners, so ``max_transition`` of A and A_N stays
       0.65 ns and ``max_capacitance`` 8 fF; the unit tests
       ``differential-inside``, ``differential-late``, ``differential-never``,
       ``data-table-unresolved`` and ``data-deck-both-high`` cover the
       measurement
   * - R16
     - entry check pairs the wrong edges and ignores the DCML clock delay
     - a plain ``set_data_check`` gave setup -0.91 ns on a correct input and
       a hold that could never fail; paired right, an input launched at the
       port's falling edge failed hold by 0.12 to 0.29 ns
     - high
     - edges paired explicitly (multicycle 1 and -1), every entry time taken
       from the DCML clock's arrival at its pins, an input window stated by
       the block
     - ``tests/block_timing.test``: ``block-timing-entry-setup-evaluate``
       and ``block-timing-entry-hold-precharge`` fail each check in every
       lane, ``block-timing-plain-setup``, ``block-timing-plain-hold`` and
       ``block-timing-setup-pairing-only`` show the unpaired checks, and
       ``block-timing-late-input``; the window is in
       ``reports/block_timing.md``; the late-input run of
       ``make block-spice-late`` in ``reports/block_spice.md``
   * - R17
     - unequal routing of Y and Y_N is never bounded
     - 2 fF more on the falling-side output of every stage of a DDDL lane
       made the depth-4 LDCML latch the wrong sign at tt and ss
     - high
     - the cells of a lane are placed together, ``block/sta.tcl`` reports
       each Y/Y_N pair's difference against a bound proven by a DDDL run,
       and the block in ngspice carries each routed net's capacitance
     - each lane fills one row with its cells abutted (``block/floorplan.tcl``,
       ``tests/block.test``), ``make imbalance`` (``reports/imbalance.md``:
       0.15 fF on every stage held at ss, bound 0.113 fF) and the pair
       table of ``make block-timing`` on the routed block's SPEF; ``make block-spice``
       with each routed net's capacitance; pending: ``plan:block:imbalance``
   * - R18
     - NWell islands without a tap in the first block
     - without fill_1, placement left gaps of 2 to 21 sites and 10 to 15
       NWell islands per block, most without a tap
     - high
     - ``klayout/merge_gds.py`` paints the NWell and pSD bands across every
       gap until fill_1 exists, and tap_1 columns start at every row's
       beginning, at most 38.4 um apart
     - signoff's routed check (LU.a, LU.b and each transistor's body in
       LVS); without the painted bands it fails LU.a 30 times
   * - R19
     - sizing margin ignores the clock's max_transition
     - a 0.3 ns clock edge lowered the loaded swing at ss by 0.08 to 0.12
       VDD (ldcml_buf_1 0.421 to 0.331)
     - medium
     - each sizing candidate also keeps 0.30 VDD on the loaded rows at ss
       with the clock at ``max_transition``, or ``max_transition`` is
       lowered to what it holds
     - ``make sizing`` (``studies/sizing/sweep.tcl``), which runs the loaded
       rows at ss with the clock at 0.3 ns from 20 % to 80 % beside the
       bench's own edge and passes over a point under 0.30 VDD there; the
       unit test ``sizing-slow-clock-missed`` refuses 0.2999 VDD
   * - R20
     - the early-sense run cannot fail
     - the depth-4 LDCML of a DDDL lane reaches 0.30 VDD 303 to 333 ps after
       CLK at ss and sits at the rails 20 ps before CLK falls, so a sample
       100 ps before the end of evaluate counts no error
     - medium
     - the early sample is placed before the driving stage's measured 0.30
       VDD time at each corner
     - ``make exit-early`` (``studies/exit/run.sh``) on the extracted
       cells: no errors with the sense edge 50 to 200 ps before the 0.30 VDD
       time at tt, and errors only with the edge 69 ps (1 of 32) and 19 ps
       (18 of 32) after the DCML clock at ss, because the StrongARM latch
       keeps integrating after its edge (pending: ``plan:review:R20``)

Found in the block
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 18 30 7 22 18

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - dr2cmos_1 drops its sample with Q loaded
     - Q was the latch's node: 64.8 fF needed 1563 ps of CLK at ss, the
       Liberty 373
     - high
     - an inverter drives Q
     - ``make exit-pulse``, every Q load, tt and ss
