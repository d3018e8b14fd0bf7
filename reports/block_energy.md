# Block energy

Written by `make block-spice` from its run at tt (`tclsh block/spice.tcl`): the charge drawn from each group's own supply over cycles 2 to 10 of alternating data on every lane, times VDD, per cycle. The port clock and the D sources drive only gates, and their energy is not counted. The ss column is for comparison.

| group | cells | tt (fJ per cycle) | ss (fJ per cycle) |
|---|---:|---:|---:|
| clock trees | 9 | 197.1 | 158.0 |
| entry | 8 | 50.7 | 41.5 |
| exit | 8 | 208.1 | 166.9 |
| current-mode stages | 32 | 173.0 | 140.4 |
| whole block | 57 | 628.8 | 506.7 |

A hand calculation checks the clock trees: every node that an inv_1 drives is charged once per cycle, so their supply takes at least C V squared, where C is the routed wire of those nets from the SPEF (31.6 fF) and the input capacitance of the pins on them from the tt Liberty (83.6 fF). That gives 166.0 fJ at tt, and the run took 1.19 times as much, the rest being the inverters' own drains and their short-circuit current.
