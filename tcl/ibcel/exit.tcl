# Layout of the exit dr2cmos_1: a StrongARM latch beside a NAND set-reset
# latch. The NMOS row sits at the bottom of its row, so that the band between
# the rows holds five Metal1 levels. The latch halves mirror each other about
# the split of the foot:
#
#   PMOS row   VDD [PL1 R_N] S_N [PC1 CLK] VDD [PC3 CLK] SX | RX [PC4 CLK] VDD [PC2 CLK] R_N [PL2 S_N] VDD     VDD [PS1 S_N] Q [PS2 QB] VDD [PS3 Q] QB [PS4 R_N] VDD
#   NMOS row   S_N [NL1 R_N] SX [N1 A] TAIL [NF CLK] VSS | VSS [NF CLK] TAIL [N2 A_N] RX [NL2 S_N] R_N      Q [NS1 S_N] STACK_Q [NS2 QB] VSS [NS3 Q] STACK_QB [NS4 R_N] QB
#
# The clock gates of the PMOS row meet on a poly bridge over the row, and the
# two foot gates run straight up into it.

namespace eval ibcel::exit {
    variable left 0.33
    variable n_bottom 0.37
    variable bridge 3.075

    # Metal1 levels of the band, bottom and top
    variable tail_level {0.78 0.94}
    variable clock_level {1.12 1.33}
    variable inner_level {1.51 1.67}
    variable input_level {1.85 2.06}
    variable output_level {2.24 2.40}

    variable most 0.50
}

proc ibcel::exit::um {value} {
    return [format %.3f $value]
}

proc ibcel::exit::layout {wn wp wsn wsp l} {
    variable left
    variable n_bottom
    variable bridge
    variable tail_level
    variable clock_level
    variable inner_level
    variable input_level
    variable output_level
    variable most
    set g [dict create]
    set devices {}
    set wiring {}

    # limits of this arrangement
    foreach {option width} [list -wn $wn -wp $wp -wsn $wsn -wsp $wsp] {
        if {$width < 0.30 - 1e-9} {
            error "ibcel: $option $width must be at least 0.30 um; the exit layout shares contacts at the pitch of undogboned devices"
        }
        if {$width > $most + 1e-9} {
            error "ibcel: $option $width reaches into the band of the exit layout, which holds at most $most um"
        }
    }

    # columns
    set pitch [ibcel::template::pitch 0.30 $l]
    set x {}
    for {set k 0} {$k <= 3} {incr k} {lappend x [um [expr {$left + $k * $pitch}]]}
    for {set k 4} {$k <= 7} {incr k} {lappend x [um [expr {$left + $k * $pitch}]]}
    set gates {}
    foreach k {0 1 2 4 5 6} {
        lappend gates [um [expr {[lindex $x $k] + $pitch / 2}]]
    }
    lassign $gates g1 g2 g3 g4 g5 g6
    set start [expr {[lindex $x 7] + 2 * $pitch}]
    set y {}
    for {set k 0} {$k <= 4} {incr k} {lappend y [um [expr {$start + $k * $pitch}]]}
    set h {}
    for {set k 0} {$k < 4} {incr k} {lappend h [um [expr {[lindex $y $k] + $pitch / 2}]]}
    lassign $h h1 h2 h3 h4
    set sites [ibcel::template::sites_for [expr {[lindex $y 4] + 0.15 + 0.075}]]
    dict set g sites $sites

    # StrongARM latch
    set foot [format %.2f [expr {2 * $wn}]]
    set pmos [um [expr {$ibcel::template::pmos_top - $wp}]]
    set pmos_sr [um [expr {$ibcel::template::pmos_top - $wsp}]]
    lappend devices "NL1 sg13_lv_nmos {S_N R_N SX} $wn $l $g1 y $n_bottom"
    lappend devices "N1 sg13_lv_nmos {SX A TAIL} $wn $l $g2 y $n_bottom"
    lappend devices "NF sg13_lv_nmos {TAIL CLK VSS} $foot $l {$g3 {$g4 reversed}} y $n_bottom"
    lappend devices "N2 sg13_lv_nmos {TAIL A_N RX} $wn $l $g5 y $n_bottom"
    lappend devices "NL2 sg13_lv_nmos {RX S_N R_N} $wn $l $g6 y $n_bottom"
    lappend devices "PL1 sg13_lv_pmos {VDD R_N S_N} $wp $l $g1 y $pmos"
    lappend devices "PC1 sg13_lv_pmos {S_N CLK VDD} $wp $l $g2 y $pmos"
    lappend devices "PC3 sg13_lv_pmos {VDD CLK SX} $wp $l $g3 y $pmos"
    lappend devices "PC4 sg13_lv_pmos {RX CLK VDD} $wp $l $g4 y $pmos"
    lappend devices "PC2 sg13_lv_pmos {VDD CLK R_N} $wp $l $g5 y $pmos"
    lappend devices "PL2 sg13_lv_pmos {R_N S_N VDD} $wp $l $g6 y $pmos"

    # set-reset latch
    lappend devices "NS1 sg13_lv_nmos {Q S_N STACK_Q} $wsn $l $h1 y $n_bottom"
    lappend devices "NS2 sg13_lv_nmos {STACK_Q QB VSS} $wsn $l $h2 y $n_bottom"
    lappend devices "NS3 sg13_lv_nmos {VSS Q STACK_QB} $wsn $l $h3 y $n_bottom"
    lappend devices "NS4 sg13_lv_nmos {STACK_QB R_N QB} $wsn $l $h4 y $n_bottom"
    lappend devices "PS1 sg13_lv_pmos {VDD S_N Q} $wsp $l $h1 y $pmos_sr"
    lappend devices "PS2 sg13_lv_pmos {Q QB VDD} $wsp $l $h2 y $pmos_sr"
    lappend devices "PS3 sg13_lv_pmos {VDD Q QB} $wsp $l $h3 y $pmos_sr"
    lappend devices "PS4 sg13_lv_pmos {QB R_N VDD} $wsp $l $h4 y $pmos_sr"

    # rails
    lappend wiring "rail VSS NF.1.right" "rail VSS NF.2.left" "rail VSS NS2.right"
    lappend wiring "rail VDD PL1.left" "rail VDD PC1.right" "rail VDD PC4.right" "rail VDD PL2.right"
    lappend wiring "rail VDD PS1.left" "rail VDD PS2.right" "rail VDD PS4.right"

    # clock: foot gates straight up into the bridge over the PMOS row
    set half [expr {$l / 2}]
    set n_top [um [expr {$n_bottom + $wn}]]
    set p_top $ibcel::template::pmos_top
    foreach column [list $g3 $g4] {
        lappend wiring "poly CLK [um [expr {$column - $half}]] $n_top [um [expr {$column + $half}]] $pmos"
    }
    foreach column [list $g2 $g3 $g4 $g5] {
        lappend wiring "poly CLK [um [expr {$column - $half}]] $p_top [um [expr {$column + $half}]] [um [expr {$bridge + 0.13}]]"
    }
    lappend wiring "poly CLK [um [expr {$g2 - $half}]] $bridge [um [expr {$g5 + $half}]] [um [expr {$bridge + 0.13}]]"
    lassign $clock_level c0 c1
    set clock_y [um [expr {($c0 + $c1) / 2}]]
    lappend wiring "contact CLK $g3 $clock_y"
    set low [expr {[lindex $x 1] + 0.26}]
    set high [expr {[lindex $x 6] - 0.26}]
    lassign [ibcel::template::reach $sites $low $high $g3 {} 1] w0 w1
    lappend wiring "pin CLK [um [expr {min($w0, $g3 - 0.13)}]] $c0 [um [expr {max($w1, $g3 + 0.30)}]] $c1"

    # tail bar over the foot
    lassign $tail_level t0 t1
    lappend wiring "bar TAIL $t0 N1.right N2.left"

    # inner nodes up to their precharge devices
    lassign $inner_level i0 i1
    foreach {net from to} [list SX [lindex $x 1] [lindex $x 3] RX [lindex $x 6] [lindex $x 4]] {
        lappend wiring "m1 $net [um [expr {$from - 0.08}]] $n_top [um [expr {$from + 0.08}]] $i1"
        lappend wiring "m1 $net [um [expr {min($from, $to) - 0.08}]] $i0 [um [expr {max($from, $to) + 0.08}]] $i1"
        lappend wiring "m1 $net [um [expr {$to - 0.08}]] $i0 [um [expr {$to + 0.08}]] [um [expr {$pmos + 0.15}]]"
    }

    # inputs: each gate rises to a contact on the input level
    lassign $input_level a0 a1
    set input_y [um [expr {($a0 + $a1) / 2}]]
    foreach {net column near far} [list A $g2 [lindex $x 0] [lindex $x 3] A_N $g5 [lindex $x 7] [lindex $x 4]] {
        lappend wiring "poly $net [um [expr {$column - $half}]] $n_top [um [expr {$column + $half}]] $input_y"
        lappend wiring "contact $net $column $input_y"
        set low [expr {min($near, $far) + 0.44}]
        set high [expr {max($near, $far) - 0.26}]
        lassign [ibcel::template::reach $sites $low $high $column {} 1] w0 w1
        lappend wiring "pin $net [um [expr {min($w0, $column - 0.13)}]] $a0 [um [expr {max($w1, $column + 0.13)}]] $a1"
    }

    # outputs of the latch: NMOS end contact to its PMOS contact
    lassign $output_level o0 o1
    foreach {net n p} [list S_N [lindex $x 0] [lindex $x 1] R_N [lindex $x 7] [lindex $x 6]] {
        lappend wiring "m1 $net [um [expr {$n - 0.08}]] $n_top [um [expr {$n + 0.08}]] $o1"
        lappend wiring "m1 $net [um [expr {min($n, $p) - 0.08}]] $o0 [um [expr {max($n, $p) + 0.08}]] $o1"
        lappend wiring "m1 $net [um [expr {$p - 0.08}]] $o0 [um [expr {$p + 0.08}]] [um [expr {$pmos + 0.15}]]"
    }

    # set-reset latch gates straight through the band
    foreach column $h net {S_N QB Q R_N} first {NS1 NS2 NS3 NS4} second {PS1 PS2 PS3 PS4} {
        lappend wiring "gates $net $first $second"
    }

    # Q: NMOS end contact up to PS1's drain, pin on a track
    set q_n [lindex $y 0]
    set q_p [lindex $y 1]
    lappend wiring "pin Q [um [expr {$q_n - 0.08}]] $n_top [um [expr {$q_n + 0.08}]] $o1"
    lappend wiring "pin Q [um [expr {$q_n - 0.08}]] $o0 [um [expr {$q_p + 0.08}]] $o1"
    lappend wiring "pin Q [um [expr {$q_p - 0.08}]] $o0 [um [expr {$q_p + 0.08}]] [um [expr {$pmos_sr + 0.15}]]"
    lassign [ibcel::template::reach $sites [expr {[lindex $x 7] + 0.26}] [expr {$h1 + 0.20}] $q_n {} 1] w0 w1
    lappend wiring "pin Q [um [expr {min($w0, $q_n - 0.08)}]] $c0 [um [expr {max($w1, $q_n + 0.08)}]] $c1"

    # QB: NMOS end contact up to PS3's drain
    set qb_n [lindex $y 4]
    set qb_p [lindex $y 3]
    lappend wiring "m1 QB [um [expr {$qb_n - 0.08}]] $n_top [um [expr {$qb_n + 0.08}]] $o1"
    lappend wiring "m1 QB [um [expr {$qb_p - 0.08}]] $o0 [um [expr {$qb_n + 0.08}]] $o1"
    lappend wiring "m1 QB [um [expr {$qb_p - 0.08}]] $o0 [um [expr {$qb_p + 0.08}]] [um [expr {$pmos_sr + 0.15}]]"

    dict set g devices [join $devices \n]
    dict set g wiring [join $wiring \n]
    return $g
}
