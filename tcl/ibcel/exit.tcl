# Layout of the exit dr2cmos_1: a StrongARM latch beside a NAND set-reset
# latch and an output inverter. The NMOS row sits at the bottom of its row,
# so that the band between the rows holds five Metal1 levels. The latch
# halves mirror each other about the split of the foot, and three Metal1
# columns without devices (|) stand beside the end contacts R_N, LATCH and
# LATCH_N of the NMOS row:
#
#   PMOS row   VDD [PL1 R_N] S_N [PC1 CLK] VDD [PC3 CLK] SX | RX [PC4 CLK] VDD [PC2 CLK] R_N [PL2 S_N] VDD     VDD [PS1 S_N] LATCH [PS2 LATCH_N] VDD [PS3 LATCH] LATCH_N [PS4 R_N] VDD          VDD [PO LATCH_N] Q
#   NMOS row   S_N [NL1 R_N] SX [N1 A] TAIL [NF CLK] VSS | VSS [NF CLK] TAIL [N2 A_N] RX [NL2 S_N] R_N  |R_N |LATCH  LATCH [NS1 S_N] STACK [NS2 LATCH_N] VSS [NS3 LATCH] STACK_N [NS4 R_N] LATCH_N  |LATCH_N  VSS [NO LATCH_N] Q
#
#   band         StrongARM                                 set-reset latch and output
#   0.78  tail   TAIL bar, R_N out to its column           LATCH and LATCH_N out to their columns
#   1.12  clock  CLK contact and pin                       R_N on Metal2 (1.355) to the gate of NS4/PS4
#   1.51  inner  SX and RX up to PC3 and PC4               LATCH_N on Metal1 (1.475) to the gate contact of NO/PO
#   1.85  input  A, A_N, S_N down to the gate of NL2/PL2   S_N and LATCH_N down to the gates of NS1/PS1, NS2/PS2
#   2.24  output                                           LATCH over NS1's gate to PS1's drain and the gate of NS3/PS3
#   2.315 upper  R_N from the gate of NL1/PL1 on Metal2 to N2's tail contact, then on Metal1 past NL2's gate to PC2 and its column
#   2.84  over   S_N on Metal2 from NL1's drain up the side, through PL1's drain, to both its gates; LATCH_N on Metal2 to PS3's drain
#
# Each gate of a cross-coupled pair lies between the two contacts of the net
# it does not carry, so that net leaves one of them on Metal2 or through a
# spare column. The clock gates of the PMOS row meet on a poly bridge over
# the row, and the two foot gates run straight up into it. The pins of A,
# A_N, CLK and Q have their Metal2 tracks free below them.
#
# Q comes from its own inverter, so that the latch flips in the same time
# whatever Q carries.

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
    variable upper_level {2.315 2.525}

    # Metal2 centres: R_N across the set-reset latch, S_N and QB over the
    # PMOS contacts
    variable latch_y 1.355
    variable over_y 2.84

    # Widest devices that the band holds: the tail bar passes 0.18 um over
    # the foot's VSS contacts, and the gate contacts of NL1/PL1 and NS3/PS3
    # keep 0.14 um from the PMOS active. The output inverter fills its rows.
    variable most {-wn 0.30 -wp 0.35 -wsn 0.50 -wsp 0.45 -wqn 0.79 -wqp 1.20}

    # gate contact of the output inverter, between its rows
    variable output_gate_y 1.475
}

proc ibcel::exit::um {value} {
    return [format %.3f $value]
}

proc ibcel::exit::box {operation net x0 y0 x1 y1} {
    return "$operation $net [um $x0] [um $y0] [um $x1] [um $y1]"
}

# vertical Metal1 strip of the minimum width
proc ibcel::exit::strip {operation net x y0 y1} {
    return [box $operation $net [expr {$x - 0.08}] $y0 [expr {$x + 0.08}] $y1]
}

proc ibcel::exit::via {net x y {shape tall}} {
    set line "via1 $net [um $x] [um $y]"
    if {$shape eq "wide"} {
        append line " wide"
    }
    return $line
}

proc ibcel::exit::layout {wn wp wsn wsp wqn wqp l} {
    variable left
    variable n_bottom
    variable bridge
    variable tail_level
    variable clock_level
    variable inner_level
    variable input_level
    variable output_level
    variable upper_level
    variable latch_y
    variable over_y
    variable most
    variable output_gate_y
    set g [dict create]
    set devices {}
    set wiring {}

    # limits of this arrangement
    foreach {option width} [list -wn $wn -wp $wp -wsn $wsn -wsp $wsp -wqn $wqn -wqp $wqp] {
        if {$width < 0.30 - 1e-9 && $option ni {-wqn -wqp}} {
            error "ibcel: $option $width must be at least 0.30 um; the exit layout shares contacts at the pitch of undogboned devices"
        }
        if {$width > [dict get $most $option] + 1e-9} {
            error "ibcel: $option $width reaches into the band of the exit layout, which holds at most [dict get $most $option] um"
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
    # Output inverter beyond LATCH_N's column: its supply contacts keep
    # 0.18 um of Metal1 from the column, and its Q contact takes Act.b/2
    # from the side.
    set latch_n_column [um [expr {[lindex $y 4] + 0.25}]]
    set out_pitch [expr {max([ibcel::template::pitch $wqn $l], [ibcel::template::pitch $wqp $l])}]
    set supply [um [expr {$latch_n_column + 0.08 + 0.18 + 0.13}]]
    set out [um [expr {$supply + $out_pitch / 2}]]
    set q_x [um [expr {$supply + $out_pitch}]]
    set sites [ibcel::template::sites_for [expr {$q_x + 0.15}]]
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
    lappend devices "NS1 sg13_lv_nmos {LATCH S_N STACK} $wsn $l $h1 y $n_bottom"
    lappend devices "NS2 sg13_lv_nmos {STACK LATCH_N VSS} $wsn $l $h2 y $n_bottom"
    lappend devices "NS3 sg13_lv_nmos {VSS LATCH STACK_N} $wsn $l $h3 y $n_bottom"
    lappend devices "NS4 sg13_lv_nmos {STACK_N R_N LATCH_N} $wsn $l $h4 y $n_bottom"
    lappend devices "PS1 sg13_lv_pmos {VDD S_N LATCH} $wsp $l $h1 y $pmos_sr"
    lappend devices "PS2 sg13_lv_pmos {LATCH LATCH_N VDD} $wsp $l $h2 y $pmos_sr"
    lappend devices "PS3 sg13_lv_pmos {VDD LATCH LATCH_N} $wsp $l $h3 y $pmos_sr"
    lappend devices "PS4 sg13_lv_pmos {LATCH_N R_N VDD} $wsp $l $h4 y $pmos_sr"

    # output inverter
    lappend devices "NO sg13_lv_nmos {VSS LATCH_N Q} $wqn $l $out y $n_bottom"
    lappend devices "PO sg13_lv_pmos {VDD LATCH_N Q} $wqp $l $out y [um [expr {$ibcel::template::pmos_top - [ibcel::diffusion_height $wqp]}]]"

    # rails
    lappend wiring "rail VSS NF.1.right" "rail VSS NF.2.left" "rail VSS NS2.right"
    lappend wiring "rail VDD PL1.left" "rail VDD PC1.right" "rail VDD PC4.right" "rail VDD PL2.right"
    lappend wiring "rail VDD PS1.left" "rail VDD PS2.right" "rail VDD PS4.right"
    lappend wiring "rail VSS NO.left" "rail VDD PO.left"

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
    set n_contact [um [expr {$n_bottom + 0.15}]]
    lassign $inner_level i0 i1
    foreach {net from to} [list SX [lindex $x 1] [lindex $x 3] RX [lindex $x 6] [lindex $x 4]] {
        lappend wiring [strip m1 $net $from $n_contact $i1]
        lappend wiring [box m1 $net [expr {min($from, $to) - 0.08}] $i0 [expr {max($from, $to) + 0.08}] $i1]
        lappend wiring [strip m1 $net $to $i0 [expr {$pmos + 0.15}]]
    }

    # inputs: each gate rises to a contact on the input level, and the pin
    # grows towards the foot to the Metal1 area
    lassign $input_level a0 a1
    set input_y [um [expr {($a0 + $a1) / 2}]]
    set area_width [expr {ceil(0.09 / ($a1 - $a0) / 0.005 - 1e-6) * 0.005}]
    set inputs [list A $g2 [expr {$g1 + 0.335}] [expr {[lindex $x 3] - 0.26}] \
        A_N $g5 [expr {[lindex $x 4] + 0.26}] [expr {$g6 - 0.335}]]
    foreach {net column low high} $inputs {
        lappend wiring "poly $net [um [expr {$column - $half}]] $n_top [um [expr {$column + $half}]] $input_y"
        lappend wiring "contact $net $column $input_y"
        lassign [ibcel::template::reach $sites $low $high $column {} 1] w0 w1
        set p0 [expr {min($w0, $column - 0.13)}]
        set p1 [expr {max($w1, $column + 0.13)}]
        if {$net eq "A"} {
            set p1 [expr {max($p1, $p0 + $area_width)}]
        } else {
            set p0 [expr {min($p0, $p1 - $area_width)}]
        }
        lappend wiring "pin $net [um $p0] $a0 [um $p1] $a1"
    }

    # latch gates straight through the band
    lappend wiring "gates R_N NL1 PL1" "gates S_N NL2 PL2"
    foreach net {S_N LATCH_N LATCH R_N} first {NS1 NS2 NS3 NS4} second {PS1 PS2 PS3 PS4} {
        lappend wiring "gates $net $first $second"
    }

    # Spare columns: R_N's keeps 0.18 um from the S_N pad on NL2's gate and
    # LATCH's from R_N's Via1, and LATCH_N's leaves room for the Via1 of R_N
    # on NS4's gate.
    set r_column [um [expr {$g6 + 0.435}]]
    set latch_column [um [expr {$r_column + 0.37}]]
    lassign $output_level o0 o1
    lassign $upper_level u0 u1
    set upper_y [um [expr {($u0 + $u1) / 2}]]
    set p_contact [um [expr {$pmos + 0.15}]]
    set p_contact_sr [um [expr {$pmos_sr + 0.15}]]
    set rail_clear [expr {$ibcel::template::row_height - $ibcel::template::rail_width / 2 - 0.18}]

    # S_N: Via1 on both its contacts, Metal2 up the side and over the PMOS
    # row, down to the gates of NL2/PL2 and NS1/PS1. Here and below, Metal1
    # that only carries a Via1 grows to the 0.09 um2 of M1.d.
    set s_n [lindex $x 0]
    set s_p [lindex $x 1]
    lappend wiring [box m1 S_N [expr {$s_n - 0.145}] [expr {$n_bottom + 0.03}] [expr {$s_n + 0.145}] [expr {$n_bottom + 0.35}]]
    lappend wiring [via S_N $s_n $n_contact wide]
    lappend wiring [box m2 S_N [expr {$s_n - 0.10}] [expr {$n_contact - 0.105}] [expr {$s_n + 0.10}] [expr {$over_y + 0.105}]]
    lappend wiring [box m2 S_N [expr {$s_n - 0.10}] [expr {$over_y - 0.105}] [expr {$h1 + 0.10}] [expr {$over_y + 0.105}]]
    lappend wiring [via S_N $s_p $over_y wide]
    lappend wiring [box m1 S_N [expr {$s_p - 0.20}] [expr {$u1 + 0.18}] [expr {$s_p + 0.20}] $rail_clear]
    lappend wiring "contact S_N $g6 $input_y"
    lappend wiring [via S_N $g6 $input_y wide]
    lappend wiring [box m1 S_N [expr {$g6 - 0.155}] $a0 [expr {$g6 + 0.165}] [expr {$u0 - 0.18}]]
    lappend wiring [box m2 S_N [expr {$g6 - 0.10}] $a0 [expr {$g6 + 0.10}] [expr {$over_y + 0.105}]]
    lappend wiring "contact S_N $h1 $input_y"
    lappend wiring [via S_N $h1 $input_y wide]
    lappend wiring [box m1 S_N [expr {$h1 - 0.145}] [expr {$a0 - 0.15}] [expr {$h1 + 0.145}] $a1]
    lappend wiring [box m2 S_N [expr {$h1 - 0.10}] $a0 [expr {$h1 + 0.10}] [expr {$over_y + 0.105}]]

    # R_N: from the gate of NL1/PL1 on Metal2 under S_N's, down before
    # NL2's gate to its contacts and the spare column, and on Metal2 across
    # the set-reset latch to NS4/PS4
    set r_n [lindex $x 7]
    set r_p [lindex $x 6]
    set r_down [lindex $x 5]
    lappend wiring "contact R_N $g1 $upper_y"
    lappend wiring [box m1 R_N [expr {$g1 - 0.13}] $u0 [expr {$s_p + 0.145}] $u1]
    lappend wiring [via R_N $s_p $upper_y wide]
    lappend wiring [box m2 R_N [expr {$s_p - 0.145}] $u0 [expr {$r_down + 0.145}] $u1]
    lappend wiring [via R_N $r_down $upper_y wide]
    lappend wiring [box m1 R_N [expr {$r_down - 0.145}] $u0 [expr {$r_column + 0.08}] $u1]
    lappend wiring [strip m1 R_N $r_p $u0 $p_contact]
    lappend wiring [strip m1 R_N $r_column $t0 $u1]
    lappend wiring [strip m1 R_N $r_n $n_contact $t1]
    lappend wiring [box m1 R_N [expr {$r_n - 0.08}] $t0 [expr {$r_column + 0.08}] $t1]
    lappend wiring [via R_N $r_column $latch_y]
    lappend wiring [box m2 R_N $r_column [expr {$latch_y - 0.105}] [expr {$h4 + 0.145}] [expr {$latch_y + 0.105}]]
    lappend wiring "contact R_N $h4 $latch_y"
    lappend wiring [via R_N $h4 $latch_y wide]
    lappend wiring [box m1 R_N [expr {$h4 - 0.145}] [expr {$latch_y - 0.105}] [expr {$h4 + 0.145}] [expr {$latch_y + 0.245}]]

    # LATCH: NMOS contact out to the spare column, over NS1's gate to PS1's
    # drain and on to the gate of NS3/PS3
    set latch_n [lindex $y 0]
    set latch_p [lindex $y 1]
    set latch_top [um [expr {$t0 + 0.21}]]
    set latch_contact_y [um [expr {($o0 + $o1) / 2}]]
    lappend wiring [strip m1 LATCH $latch_n $n_contact $latch_top]
    lappend wiring [box m1 LATCH [expr {$latch_column - 0.08}] $t0 [expr {$latch_n + 0.08}] $latch_top]
    lappend wiring [strip m1 LATCH $latch_column $t0 $o1]
    lappend wiring [box m1 LATCH [expr {$latch_column - 0.08}] $o0 [expr {$h3 + 0.13}] $o1]
    lappend wiring [strip m1 LATCH $latch_p $o0 $p_contact_sr]
    lappend wiring "contact LATCH $h3 $latch_contact_y"

    # LATCH_N: NMOS contact out to the column beyond the latch, on Metal2
    # over the PMOS row to PS3's drain and down to the gate of NS2/PS2, and
    # on Metal1 to the inverter's gate contact over its supply column
    set latch_n_n [lindex $y 4]
    set latch_n_p [lindex $y 3]
    set gate_y $output_gate_y
    lappend wiring [strip m1 LATCH_N $latch_n_n $n_contact $t1]
    lappend wiring [box m1 LATCH_N [expr {$latch_n_n - 0.08}] $t0 [expr {$latch_n_column + 0.08}] $t1]
    lappend wiring [strip m1 LATCH_N $latch_n_column $t0 [expr {$gate_y + 0.08}]]
    lappend wiring [via LATCH_N $latch_n_column $latch_y]
    lappend wiring [box m2 LATCH_N [expr {$latch_n_column - 0.105}] [expr {$latch_y - 0.145}] [expr {$latch_n_column + 0.105}] [expr {$over_y + 0.105}]]
    lappend wiring [box m2 LATCH_N [expr {$h2 - 0.10}] [expr {$over_y - 0.105}] [expr {$latch_n_column + 0.105}] [expr {$over_y + 0.105}]]
    lappend wiring [via LATCH_N $latch_n_p $over_y wide]
    lappend wiring [box m1 LATCH_N [expr {$latch_n_p - 0.18}] [expr {$o1 + 0.22}] [expr {$latch_n_p + 0.18}] $rail_clear]
    lappend wiring [box m2 LATCH_N [expr {$h2 - 0.10}] $a0 [expr {$h2 + 0.10}] [expr {$over_y + 0.105}]]
    lappend wiring [via LATCH_N $h2 $input_y wide]
    lappend wiring "contact LATCH_N $h2 $input_y"
    lappend wiring [box m1 LATCH_N [expr {$h2 - 0.145}] [expr {$a0 - 0.15}] [expr {$h2 + 0.145}] $a1]
    lappend wiring [box m1 LATCH_N [expr {$latch_n_column - 0.08}] [expr {$gate_y - 0.08}] $supply [expr {$gate_y + 0.08}]]
    lappend wiring "contact LATCH_N $supply $gate_y"
    lappend wiring "gates LATCH_N NO PO"
    lappend wiring "poly LATCH_N $supply [um [expr {$gate_y - 0.15}]] [um [expr {$out + $l / 2}]] [um [expr {$gate_y + 0.15}]]"

    # Q: the inverter's drains, with a pad out to a Metal2 track
    set q_low [expr {$q_x - 0.13}]
    set q_high [expr {[ibcel::template::width $sites] - 0.135}]
    lassign [ibcel::template::reach $sites $q_low $q_high $q_x] w0 w1
    lappend wiring "pin Q NO.right PO.right"
    lappend wiring "pin Q [um $q_low] [um [expr {$gate_y - 0.20}]] [um [expr {max($w1, $q_x + 0.13)}]] [um [expr {$gate_y + 0.20}]]"

    # the stack nodes have no wiring, so their contacts grow to the Metal1 area
    foreach net {STACK STACK_N} column [list [lindex $y 1] [lindex $y 3]] {
        lappend wiring [box m1 $net [expr {$column - 0.13}] [expr {$n_bottom + 0.07}] [expr {$column + 0.13}] [expr {$n_bottom + 0.45}]]
    }

    dict set g devices [join $devices \n]
    dict set g wiring [join $wiring \n]
    return $g
}
