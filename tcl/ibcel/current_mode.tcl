# Layout of a current-mode gate: the differential pair N1 and N2, the tail
# chain (NB1 to NBs over NF) between them, and the precharge devices P1 and
# P2 side by side over the chain. The cell is mirror-symmetric about the
# middle of the chain, so that Y and Y_N, and A and A_N, carry the same
# wiring:
#
#   PMOS row                    P1 [Y_N CLK VDD] P2 [VDD CLK Y]
#   NMOS row   N1 [Y_N A TAIL]  chain [TAIL VBIAS .. FOOT CLK VSS]  N2 [TAIL A_N Y]
#
# TAIL crosses the chain on a Metal1 bar just over the NMOS row, and the
# gate contacts take a band over the bar. NF's gate rises straight into a
# short poly bridge of the two clock gates under the PMOS row. The outputs
# run up the two ends of the cell and turn inwards to P1 and P2 above the
# band. The pins take Via1 windows on Metal2 tracks found by
# ibcel::template::reach.

namespace eval ibcel::current_mode {
    # Y_N contact column. P1's active then keeps 0.18 um from the side, as
    # every P+ active above 2.725 um must beside a tap (pSD.d), and A's pin
    # reaches the track at 0.72 um.
    variable left 0.33

    # heights of the gate contacts next to the NMOS row (pc 0.14 um above
    # active) and of the first bar above them
    variable pad_low 1.385
    variable bar_first 1.775

    # top of the PMOS active of the DCML layout, 0.07 um under the top of
    # the row, so that the clock bridge over it stays clear of the VDD rail
    variable p_top 2.92

    # TAIL bar over the NMOS row, and the band of gate contacts over it
    variable bar_low 1.275
    variable band 1.695
}

proc ibcel::current_mode::um {value} {
    return [format %.3f $value]
}

proc ibcel::current_mode::layout {wn wp wtail wfoot stack l} {
    variable bar_low
    variable band
    set fingers [tail_fingers $wtail $wfoot 2 "the current-mode layout draws one or two"]
    if {$fingers > 1} {
        return [spread $wn $wp $wtail $wfoot $stack $l]
    }
    set g [dict create]
    set devices {}
    set wiring {}

    # width from the NMOS row, which is symmetric about the middle of the chain
    set stages [list [list NB# VBIAS $stack] [list NF CLK 1 $wfoot]]
    set span [lindex [dict get [ibcel::chain TAIL $stages VSS sg13_lv_nmos $wtail $l 0 1] contacts] end]
    set pitch_n [ibcel::template::pitch $wn $l]
    set pitch_p [ibcel::template::pitch $wp $l]
    set reach_n [expr {$span / 2 + 0.51}]
    set side [expr {[ibcel::template::nmos_low $wn] ? 0.18 : 0.105}]
    set sites [expr {int(ceil(2 * ($reach_n + $pitch_n + 0.15 + $side) / $ibcel::template::site_width - 1e-6))}]
    set middle [expr {[ibcel::template::width $sites] / 2.0}]
    dict set g sites $sites

    # NMOS row
    set chain [ibcel::chain TAIL $stages VSS sg13_lv_nmos $wtail $l [um [expr {$middle - $span / 2}]] 1]
    set contacts [dict get $chain contacts]
    set terminals [dict get $chain terminals]
    set clk_x [dict get [dict get $chain gates] CLK]
    set bias_gates [lsort -real [dict get [dict get $chain gates] VBIAS]]
    set n1_tail [um [expr {$middle - $reach_n}]]
    set n2_tail [um [expr {$middle + $reach_n}]]
    set n1_gate [um [expr {$n1_tail - $pitch_n / 2}]]
    set n2_gate [um [expr {$n2_tail + $pitch_n / 2}]]
    set xl [um [expr {$n1_tail - $pitch_n}]]
    set xr [um [expr {$n2_tail + $pitch_n}]]
    lappend devices "N1 sg13_lv_nmos {Y_N A TAIL} $wn $l $n1_gate"
    lappend devices [dict get $chain devices]
    lappend devices "N2 sg13_lv_nmos {TAIL A_N Y} $wn $l $n2_gate"
    lappend wiring {*}[dict get $chain links]
    lappend wiring {*}[stubs $chain]
    set tail_bar $bar_low
    set first_terminal [dict get $terminals 0]
    lappend wiring "bar TAIL $tail_bar N1.right $first_terminal"
    lappend wiring "bar TAIL $tail_bar $first_terminal N2.left"
    lappend wiring "rail VSS [dict get $terminals [expr {[llength $contacts] - 1}]]"

    # PMOS row over the clock bridge
    set pin_low [um [expr {$band - 0.08}]]
    set pin_high [um [expr {$band + 0.21}]]
    set bridge [um [expr {$band + 0.15 + 0.18}]]
    set p_bottom [um [expr {$bridge + 0.13 + 0.07}]]
    if {$p_bottom + [ibcel::diffusion_height $wp] > $ibcel::template::pmos_top + 1e-9} {
        error "ibcel: -wp $wp reaches past the PMOS row over the clock bridge; the current-mode layout holds at most [format %.2f [expr {floor(($ibcel::template::pmos_top - $p_bottom) / 0.01 + 1e-6) * 0.01}]] um"
    }
    set p1_gate [um [expr {$middle - $pitch_p / 2}]]
    set p2_gate [um [expr {$middle + $pitch_p / 2}]]
    lappend devices "P1 sg13_lv_pmos {Y_N CLK VDD} $wp $l $p1_gate y $p_bottom"
    lappend devices "P2 sg13_lv_pmos {VDD CLK Y} $wp $l $p2_gate y $p_bottom"
    lappend wiring "rail VDD P1.right"

    set jog_low [um [expr {max($p_bottom + 0.07, $pin_high + 0.18)}]]
    set clk_top [um [expr {$jog_low - 0.18}]]

    # clock: NF's gate rises into a short bridge of the two precharge gates
    lappend wiring "poly CLK [um [expr {$clk_x - $l / 2}]] [gate_top $chain NF] [um [expr {$clk_x + $l / 2}]] [um [expr {$bridge + 0.13}]]"
    lappend wiring "poly CLK [um [expr {min($p1_gate, $clk_x) - $l / 2}]] $bridge [um [expr {max($p2_gate, $clk_x) + $l / 2}]] [um [expr {$bridge + 0.13}]]"
    # The CLK contact sits high, under the bridge, unless that would put
    # it under the Y jog; then it takes the band like the bias contact.
    set high [expr {$clk_x + 0.13 <= $middle + $pitch_p - 0.08 + 1e-9}]
    set clk_pad [expr {$high ? [um [expr {$p_bottom - 0.07 - 0.15}]] : $band}]
    lappend wiring "contact CLK $clk_x $clk_pad"

    # bias gates joined at the band, Via1 on the nearest track left of CLK
    foreach x $bias_gates {
        lappend wiring "poly VBIAS [um [expr {$x - $l / 2}]] [gate_top $chain NB1] [um [expr {$x + $l / 2}]] $band"
    }
    if {[llength $bias_gates] > 1} {
        lappend wiring "poly VBIAS [um [expr {[lindex $bias_gates 0] - $l / 2}]] [um [expr {$band - 0.065}]] [um [expr {[lindex $bias_gates end] + $l / 2}]] [um [expr {$band + 0.065}]]"
    }
    set bias_x [lindex $bias_gates end]
    lappend wiring "contact VBIAS $bias_x $band"
    set bias_high [expr {$clk_x - 0.31}]
    set bias_low [expr {$bias_x - 0.48}]
    lassign [ibcel::template::reach $sites $bias_low $bias_high $bias_x] x0 x1 bias_track
    lassign [pin_span [expr {min($x0, $bias_x - 0.13)}] [expr {max($x1, $bias_x + 0.13)}] $bias_low $bias_high 0.30] bias_left bias_right
    lappend wiring "m1 VBIAS $bias_left $pin_low $bias_right [um [expr {$pin_low + 0.30}]]"
    set via_y [um [expr {$pin_low + 0.145}]]
    lappend wiring "via1 VBIAS $bias_track $via_y"
    # the Metal2 pin rises from its Via1 unless the Y_N jog lies under it
    if {$bias_track - 0.105 >= $middle - $pitch_p + 0.08 - 1e-9} {
        set m2_low [um [expr {$via_y - 0.145}]]
    } else {
        set m2_low [um [expr {$via_y + 0.145 - 0.69}]]
    }
    lappend wiring "pin VBIAS m2 [um [expr {$bias_track - 0.105}]] $m2_low [um [expr {$bias_track + 0.105}]] [um [expr {$m2_low + 0.69}]]"

    set clk_low [expr {$bias_right + 0.18}]
    set clk_high [expr {$clk_x + 0.31}]
    lassign [ibcel::template::reach $sites $clk_low $clk_high $clk_x [list $bias_track]] x0 x1
    lassign [pin_span [expr {min($x0, $clk_x - 0.13)}] [expr {max($x1, $clk_x + 0.13)}] $clk_low $clk_high 0.30 left] clk_left clk_right
    if {$high} {
        lappend wiring "pin CLK $clk_left [um [expr {$clk_top - 0.30}]] $clk_right $clk_top"
    } else {
        lappend wiring "pin CLK $clk_left $pin_low $clk_right [um [expr {$pin_low + 0.30}]]"
    }

    # A and A_N mirror each other: each gate rises beside its output and
    # turns inwards to a contact on the band
    set a_low [expr {$xl + 0.08 + 0.18}]
    set a_high [expr {min($bias_left - 0.18, 2 * $middle - $clk_right - 0.18)}]
    set a_pad [um [expr {max($n1_gate, $a_low + 0.13)}]]
    set poly_room [expr {min([lindex $bias_gates 0] - $l / 2, 2 * $middle - $clk_x - $l / 2) - 0.18 - 0.15}]
    if {$a_pad > $poly_room + 1e-9 || $a_pad + 0.13 > $a_high + 1e-9} {
        error "ibcel: the A and A_N contacts of the current-mode layout find no room on the band beside the bias and clock contacts"
    }
    lassign [ibcel::template::reach $sites $a_low $a_high $a_pad] x0 x1
    lassign [pin_span [expr {min($x0, $a_pad - 0.13)}] [expr {max($x1, $a_pad + 0.13)}] $a_low $a_high] a_left a_right
    set an_pad [um [expr {2 * $middle - $a_pad}]]
    # A split foot brings TAIL over FOOT twice, so the input contacts move
    # up under the output jogs to keep TAIL under 0.93 fF.
    if {[dict get $chain links] ne ""} {
        set a_top $clk_top
    } else {
        set a_top $pin_high
    }
    set a_bottom [um [expr {$a_top - 0.29}]]
    set a_y [um [expr {$a_top - 0.145}]]
    lappend wiring "contact A $a_pad $a_y"
    lappend wiring "poly A [um [expr {$n1_gate - $l / 2}]] $ibcel::template::nmos_top [um [expr {$n1_gate + $l / 2}]] [um [expr {$a_y + 0.065}]]"
    lappend wiring "poly A [um [expr {$n1_gate - $l / 2}]] [um [expr {$a_y - 0.065}]] $a_pad [um [expr {$a_y + 0.065}]]"
    lappend wiring "pin A $a_left $a_bottom $a_right $a_top"

    # A_N's pin mirrors A's. Where both sit on the band beside a high CLK
    # contact and A's comes within 0.30 um of the bias contact, A_N's
    # reaches that much nearer the CLK pin, as far as the rules allow,
    # because the CLK pin faces it over only part of its height.
    set an_left [expr {2 * $middle - $a_right}]
    set gap [expr {$bias_left - $a_right}]
    if {$high && $a_top == $pin_high && $gap < 0.30 - 1e-9} {
        set an_left [expr {max($clk_right + 0.18, $an_left - (0.30 - $gap))}]
    }
    set an_left [um $an_left]
    lappend wiring "contact A_N $an_pad $a_y"
    lappend wiring "poly A_N [um [expr {$n2_gate - $l / 2}]] $ibcel::template::nmos_top [um [expr {$n2_gate + $l / 2}]] [um [expr {$a_y + 0.065}]]"
    lappend wiring "poly A_N $an_pad [um [expr {$a_y - 0.065}]] [um [expr {$n2_gate + $l / 2}]] [um [expr {$a_y + 0.065}]]"
    lappend wiring "pin A_N $an_left $a_bottom [um [expr {2 * $middle - $a_left}]] $a_top"

    # outputs up the ends of the pair, then inwards to the precharge
    # contacts above the band
    set n_bottom [expr {$ibcel::template::nmos_top - [ibcel::diffusion_height $wn] + 0.07}]
    set jog_high [um [expr {$jog_low + 0.21}]]
    set p1_out [expr {$middle - $pitch_p}]
    set p2_out [expr {$middle + $pitch_p}]
    lappend wiring "pin Y_N [um [expr {$xl - 0.08}]] [um $n_bottom] [um [expr {$xl + 0.08}]] $jog_high"
    lappend wiring "pin Y_N [um [expr {$xl - 0.08}]] $jog_low [um [expr {$p1_out + 0.08}]] $jog_high"
    lappend wiring "pin Y [um [expr {$xr - 0.08}]] [um $n_bottom] [um [expr {$xr + 0.08}]] $jog_high"
    lappend wiring "pin Y [um [expr {$p2_out - 0.08}]] $jog_low [um [expr {$xr + 0.08}]] $jog_high"

    dict set g devices [join $devices \n]
    dict set g wiring [join $wiring \n]
    return $g
}

# The arrangement for a tail of two fingers, whose chain copies share VSS
# in the middle. P1 and P2 stand over the pair at the two ends, and their
# clock gates meet NF's on a poly bridge over the PMOS row:
#
#   NMOS row   N1 [Y_N A TAIL]  chain [TAIL VBIAS .. CLK VSS CLK .. VBIAS TAIL]  N2 [TAIL A_N Y]
#   PMOS row   P1 [Y_N CLK VDD]                                                 P2 [VDD CLK Y]
proc ibcel::current_mode::spread {wn wp wtail wfoot stack l} {
    variable left
    variable pad_low
    variable bar_first
    set g [dict create]
    set devices {}
    set wiring {}

    # pair and chain positions
    set fingers [tail_fingers $wtail $wfoot 2 "the current-mode layout draws one or two"]
    set pitch_n [ibcel::template::pitch $wn $l]
    set pitch_p [ibcel::template::pitch $wp $l]

    # N+ active that reaches below 0.695 um keeps 0.18 um from the right
    # side too, where a tap's pSD island may abut (pSD.d)
    set n_low [ibcel::template::nmos_low $wn]

    set xl $left
    set n1_gate [um [expr {$xl + $pitch_n / 2}]]
    set n1_tail [um [expr {$xl + $pitch_n}]]
    set chain_left [um [expr {max($n1_tail + 0.51, [first_track [expr {$xl + 0.365}]] + 0.365)}]]
    set chain [ibcel::chain TAIL [list [list NB# VBIAS $stack] [list NF CLK 1 $wfoot]] VSS sg13_lv_nmos \
        $wtail $l $chain_left $fingers]
    set pitch_t [dict get $chain pitch]
    set chain_right [lindex [dict get $chain contacts] end]
    set terminals [dict get $chain terminals]
    set first_terminal [dict get $terminals 0]
    set last_terminal [dict get $terminals [expr {[llength [dict get $chain contacts]] - 1}]]
    set clk_gates [dict get [dict get $chain gates] CLK]
    set bias_gates [lsort -real [dict get [dict get $chain gates] VBIAS]]

    # N2 follows the chain: next to its TAIL end, or past an A_N contact
    # beside its VSS end, which clears the NF gate by 0.18 um of poly
    if {$fingers % 2 == 0} {
        set n2_tail [um [expr {max($chain_right + 0.51, [first_track [expr {$chain_right + 0.365}]] - $pitch_n + 0.365)}]]
    } else {
        set an_pad [um [expr {[lindex $clk_gates 0] + $l / 2 + 0.33}]]
        set n2_tail [um [expr {max($chain_right + 0.51, $an_pad + 0.39)}]]
    }
    set n2_gate [um [expr {$n2_tail + $pitch_n / 2}]]
    set xr [um [expr {$n2_tail + $pitch_n}]]
    set sites [ibcel::template::sites_for [expr {$xr + 0.15 + ($n_low ? 0.075 : 0)}]]
    set width [ibcel::template::width $sites]
    dict set g sites $sites

    lappend devices "N1 sg13_lv_nmos {Y_N A TAIL} $wn $l $n1_gate"
    lappend devices [dict get $chain devices]
    lappend devices "N2 sg13_lv_nmos {TAIL A_N Y} $wn $l $n2_gate"

    # PMOS row, high enough that the channel below stays free
    variable p_top
    set p_bottom [um [expr {$p_top - [ibcel::diffusion_height $wp]}]]
    set p1_gate [um [expr {$xl + $pitch_p / 2}]]
    set p2_gate [um [expr {$xr - $pitch_p / 2}]]
    if {$p_bottom - 0.18 < $pad_low + 0.15 + 0.18 - 1e-9} {
        error "ibcel: -wp $wp brings the P1 and P2 gates within 0.18 um of the A contact; the current-mode layout holds at most [format %.2f [expr {floor(($p_top - $pad_low - 0.51) / 0.01 + 1e-6) * 0.01}]] um"
    }
    lappend devices "P1 sg13_lv_pmos {Y_N CLK VDD} $wp $l $p1_gate y $p_bottom"
    lappend devices "P2 sg13_lv_pmos {VDD CLK Y} $wp $l $p2_gate y $p_bottom"
    lappend wiring "rail VDD P1.right" "rail VDD P2.left"
    set top [um [expr {$p_top - 0.07}]]
    set bridge [um [expr {$p_top + 0.07}]]

    # nested bars of the chain copies, then TAIL over them
    lassign [ibcel::chain_bars $chain 1.275 {TAIL VSS}] bars next
    if {$bars ne ""} {lappend wiring $bars}
    lappend wiring {*}[dict get $chain links]
    set tail_bar [um [expr {max($bar_first, $next)}]]
    lappend wiring "link TAIL N1.right $first_terminal"
    if {$fingers % 2 == 0} {
        lappend wiring "link TAIL $last_terminal N2.left"
        lappend wiring "bar TAIL $tail_bar $first_terminal $last_terminal"
    } else {
        lappend wiring "bar TAIL $tail_bar $first_terminal N2.left"
    }
    dict for {index name} $terminals {
        if {[lindex [dict get $chain nodes] $index] eq "VSS"} {
            lappend wiring "rail VSS $name"
        }
    }

    # A and A_N contacts beside the NMOS row, pins on Metal1
    set low_pc [um [expr {$pad_low - 0.08}]]
    set high_pin [um [expr {$pad_low - 0.08 + 0.29}]]
    set a_pad [um [expr {max($xl + 0.39, min($n1_gate + 0.255, $chain_left - 0.39))}]]
    lappend wiring "contact A $a_pad $pad_low"
    lappend wiring "poly A [um [expr {$n1_gate - $l / 2}]] 1.235 $a_pad [um [expr {$pad_low + 0.15}]]"
    set used {}
    lassign [ibcel::template::reach $sites [expr {$xl + 0.26}] [expr {$chain_left - 0.26}] $a_pad] x0 x1 track
    lappend used $track
    lassign [pin_span [expr {min($x0, $a_pad - 0.13)}] [expr {max($x1, $a_pad + 0.13)}] [expr {$xl + 0.26}] [expr {$chain_left - 0.26}]] x0 x1
    lappend wiring "pin A $x0 $low_pc $x1 $high_pin"

    # VBIAS and CLK contacts over the bars
    set pad_high [um [expr {$tail_bar + 0.42}]]
    set pin_low [um [expr {$pad_high - 0.08}]]
    set pin_high [um [expr {$pad_high + 0.21}]]
    foreach x $bias_gates {
        lappend wiring "poly VBIAS [um [expr {$x - $l / 2}]] [gate_top $chain NB1] [um [expr {$x + $l / 2}]] $pad_high"
    }
    set runs [runs $bias_gates $pitch_t]
    foreach run $runs {
        set x [lindex $run 0]
        lappend wiring "contact VBIAS $x $pad_high"
        if {[llength $run] > 1} {
            lappend wiring "poly VBIAS [um [expr {[lindex $run 0] - $l / 2}]] [um [expr {$pad_high - 0.15}]] [um [expr {[lindex $run end] + $l / 2}]] [um [expr {$pad_high + 0.15}]]"
        }
    }
    set bias_first [lindex $runs 0 0]
    set bias_last [lindex $runs end 0]
    foreach x $clk_gates {
        lappend wiring "poly CLK [um [expr {$x - $l / 2}]] [gate_top $chain NF] [um [expr {$x + $l / 2}]] [um [expr {$bridge + 0.13}]]"
    }
    set clk_x [lindex [lsort -real $clk_gates] end]

    # Where the bias runs lie on both sides of the NF gates (two fingers),
    # their Metal1 rises from each contact to a bar under the VDD rail, and
    # the CLK contact stays between them at the contact height.
    set crossed 0
    foreach x $clk_gates {
        if {$x > $bias_first && $x < $bias_last} {set crossed 1}
    }
    lappend wiring "contact CLK $clk_x $pad_high"
    set clk_high [expr {min($xr - 0.26, $xr - $pitch_p - 0.13 - 0.18)}]
    if {!$crossed} {
        lassign [ibcel::template::reach $sites [expr {$xl + 0.26}] [expr {$clk_x - 0.31}] $bias_first $used] x0 x1 bias_track
        lassign [pin_span [expr {min($x0, $bias_first - 0.13)}] [expr {max($x1, $bias_last + 0.13)}] \
            [expr {$xl + 0.26}] [expr {$clk_x - 0.31}]] m1_left m1_right
        lappend wiring "m1 VBIAS $m1_left $pin_low $m1_right $pin_high"
        set via_y [um [expr {$pin_low + 0.145}]]
        set clk_low [expr {$m1_right + 0.18}]
    } else {
        set bias_top [um [expr {$ibcel::template::pmos_top - 0.07}]]
        set rail_bar [um [expr {$bias_top - 0.16}]]
        set via_low [um [expr {$bias_top - 0.29}]]
        foreach run $runs {
            set x [lindex $run 0]
            lappend wiring "m1 VBIAS [um [expr {$x - 0.13}]] $pin_low [um [expr {$x + 0.13}]] $bias_top"
        }
        lappend wiring "m1 VBIAS [um [expr {$bias_first - 0.08}]] $rail_bar [um [expr {$bias_last + 0.08}]] $bias_top"
        set inner [lindex $runs 0 0]
        foreach run $runs {
            if {[lindex $run 0] < $clk_x} {set inner [lindex $run 0]}
        }
        lassign [ibcel::template::reach $sites [expr {$bias_first - 0.3}] [expr {$clk_x - 0.31}] $inner $used] x0 x1 bias_track
        lappend wiring "m1 VBIAS [um [expr {min($x0, $inner - 0.13)}]] $via_low [um [expr {max($x1, $inner + 0.13)}]] $bias_top"
        set via_y [um [expr {$via_low + 0.145}]]
        set clk_low $xl
        foreach run $runs {
            set x [lindex $run 0]
            if {$x < $clk_x} {set clk_low [expr {max($clk_low, $x + 0.31)}]}
            if {$x > $clk_x} {set clk_high [expr {min($clk_high, $x - 0.31)}]}
        }
    }
    lappend used $bias_track
    lappend wiring "via1 VBIAS [um $bias_track] $via_y"
    lappend wiring "pin VBIAS m2 [um [expr {$bias_track - 0.105}]] [um [expr {$via_y - 0.6}]] [um [expr {$bias_track + 0.105}]] [um [expr {$via_y + 0.145}]]"

    # a low, wide CLK pin keeps clear of the bias bar above it
    lassign [ibcel::template::reach $sites $clk_low $clk_high $clk_x $used $crossed] x0 x1 track
    lappend used $track
    set clk_top [expr {$crossed ? [um [expr {$pin_low + 0.21}]] : $pin_high}]
    set x0 [expr {min($x0, $clk_x - 0.13)}]
    set x1 [expr {max($x1, $clk_x + 0.13)}]
    set short [expr {0.09 / ($clk_top - $pin_low) - ($x1 - $x0)}]
    if {$short > 0} {
        set x0 [expr {0.005 * floor(max($clk_low, $x0 - $short) / 0.005 + 1e-6)}]
        set x1 [expr {0.005 * ceil(($x0 + 0.09 / ($clk_top - $pin_low)) / 0.005 - 1e-6)}]
    }
    lappend wiring "pin CLK [um $x0] $pin_low [um $x1] $clk_top"

    # clock bridge of P1, P2 and NF under the VDD rail
    lappend wiring "poly CLK [um [expr {$p1_gate - $l / 2}]] $bridge [um [expr {$p2_gate + $l / 2}]] [um [expr {$bridge + 0.13}]]"

    if {$fingers % 2 == 0} {
        set an_pad [um [expr {min($xr - 0.39, max($n2_gate - 0.255, $chain_right + 0.39))}]]
        set an_low [expr {$chain_right + 0.26}]
    } else {
        set an_low [expr {$chain_left + 0.26}]
    }
    set an_high [expr {$fingers % 2 == 0 ? $xr - 0.26 : $n2_tail - 0.26}]
    lappend wiring "contact A_N $an_pad $pad_low"
    lappend wiring "poly A_N $an_pad 1.235 [um [expr {$n2_gate + $l / 2}]] [um [expr {$pad_low + 0.15}]]"
    lassign [ibcel::template::reach $sites $an_low $an_high $an_pad $used] x0 x1 track
    lappend used $track
    lassign [pin_span [expr {min($x0, $an_pad - 0.13)}] [expr {max($x1, $an_pad + 0.13)}] $an_low $an_high] x0 x1
    lappend wiring "pin A_N $x0 $low_pc $x1 $high_pin"

    # output pins, each widened onto a track up to its PMOS contact, so
    # that no notch is left below the contact
    lassign [ibcel::template::reach $sites 0.09 [expr {$xl + 0.08}] $xl $used] x0 x1 track
    lappend used $track
    lappend wiring "pin Y_N [um [expr {$xl - 0.08}]] 0.935 [um [expr {$xl + 0.08}]] $top"
    lappend wiring "pin Y_N $x0 $pin_low [um [expr {$xl + 0.08}]] $top"
    lassign [ibcel::template::reach $sites [expr {$xr - 0.08}] [expr {$width - 0.09}] $xr $used] x0 x1 track
    lappend wiring "pin Y [um [expr {$xr - 0.08}]] 0.935 [um [expr {$xr + 0.08}]] $top"
    lappend wiring "pin Y [um [expr {$xr - 0.08}]] $pin_low $x1 $top"

    dict set g devices [join $devices \n]
    dict set g wiring [join $wiring \n]
    return $g
}

# A pin 0.29 um high from X0 to X1, widened to the Metal1 area rule (M1.d,
# 0.09 um2) towards FIRST while there is room between LOW and HIGH, then
# towards the other side.
proc ibcel::current_mode::pin_span {x0 x1 low high {height 0.29} {first right}} {
    set need [expr {0.005 * ceil(0.09 / $height / 0.005 - 1e-6)}]
    set short [expr {$need - ($x1 - $x0)}]
    if {$short > 1e-9 && $first eq "left"} {
        set grow [expr {min($short, $x0 - $low)}]
        set x0 [expr {$x0 - $grow}]
        set x1 [expr {$x1 + ($short - $grow)}]
        if {$x1 > $high + 1e-9} {
            error "ibcel: a pin between x = [um $low] and [um $high] um cannot reach 0.09 um2 of Metal1"
        }
    } elseif {$short > 1e-9} {
        set grow [expr {min($short, $high - $x1)}]
        set x1 [expr {$x1 + $grow}]
        set x0 [expr {$x0 - ($short - $grow)}]
        if {$x0 < $low - 1e-9} {
            error "ibcel: a pin between x = [um $low] and [um $high] um cannot reach 0.09 um2 of Metal1"
        }
    }
    return [list [um $x0] [um $x1]]
}

# Metal1 over the inner contacts of a one-finger chain, which nothing else
# wires, down from the contact's top to the Metal1 area rule (M1.d)
proc ibcel::current_mode::stubs {chain} {
    set lines {}
    dict for {index terminal} [dict get $chain terminals] {
        set net [lindex [dict get $chain nodes] $index]
        if {$net in {TAIL VSS} || [lsearch -index 1 [dict get $chain links] $net] >= 0} continue
        set x [lindex [dict get $chain contacts] $index]
        set top [expr {[gate_top $chain [lindex [split $terminal .] 0]] - 0.07}]
        lappend lines [format "m1 %s %.3f %.3f %.3f %.3f" $net [expr {$x - 0.13}] [expr {$top - 0.35}] [expr {$x + 0.13}] $top]
    }
    return $lines
}

# fingers of the tail chain, which takes the more of the bias and foot widths
proc ibcel::current_mode::tail_fingers {wtail wfoot most reason} {
    foreach {option width} [list -wtail $wtail -wfoot $wfoot] {
        set fingers [ibcel::fingers $width nmos]
        if {$fingers > $most} {
            error "ibcel: $option $width needs $fingers fingers of NMOS; $reason"
        }
    }
    return [expr {max([ibcel::fingers $wtail nmos], [ibcel::fingers $wfoot nmos])}]
}

# top of the diffusion of device NAME of a chain, where its gate lead starts
proc ibcel::current_mode::gate_top {chain name} {
    foreach line [split [dict get $chain devices] \n] {
        lassign $line device model nets width length positions key bottom
        if {$device ne $name} continue
        if {$key ne "y"} {
            return [um $ibcel::template::nmos_top]
        }
        set finger [expr {$width / [llength $positions]}]
        return [um [expr {$bottom + [ibcel::diffusion_height $finger]}]]
    }
    error "ibcel: no device $name in the chain"
}

# the first Metal2 track at or right of X
proc ibcel::current_mode::first_track {x} {
    set pitch $ibcel::template::track_pitch
    set offset $ibcel::template::track_offset
    return [expr {$offset + $pitch * ceil(($x - $offset) / $pitch - 1e-6)}]
}

# gate positions grouped into runs of neighbours one pitch apart
proc ibcel::current_mode::runs {positions pitch} {
    set runs {}
    set run {}
    foreach x $positions {
        if {$run ne "" && abs($x - [lindex $run end] - $pitch) > 1e-6} {
            lappend runs $run
            set run {}
        }
        lappend run $x
    }
    lappend runs $run
    return $runs
}

# Layout of a latched current-mode gate. The latch devices P3 and P4 share
# contacts with P1 and P2 in one PMOS strip, so the outputs sit near the
# middle and TAIL runs under the NMOS row instead of over it:
#
#   NMOS row   chain [VSS CLK FOOT .. VBIAS TAIL]  N1 [TAIL A Y_N]  N2 [Y A_N TAIL]
#   PMOS row   P1 [VDD CLK Y_N]  P3 [Y_N Y VDD]  P4 [VDD Y_N Y]  P2 [Y CLK VDD]
#
# Three Metal1 bands lie between the rows: the gate contacts of the NMOS
# row, the Y_N jog with the contact of P4's gate, and the contact of P3's
# gate. A narrow latch device may share a contact with a wider one because
# its dogbone keeps its gate 0.07 um from the wider diffusion (Gat.d).
proc ibcel::current_mode::latched {wn wp wtail wfoot stack l} {
    variable pad_low
    set g [dict create]
    set devices {}
    set wiring {}

    # limits of this arrangement
    set fingers [tail_fingers $wtail $wfoot 1 "the latched layout draws one"]
    if {[ibcel::diffusion_height $wn] > 0.455 + 1e-9} {
        error "ibcel: -wn $wn leaves no room for TAIL under the NMOS row; the latched layout holds at most 0.45 um"
    }
    # The strip sits on the lowest line that clears the latch gate contacts,
    # so that the latch gates end 0.18 um under the clock bridge at any width.
    set band_high 2.195
    set p_bottom [um [expr {$band_high + 0.08 + 0.14}]]
    if {$p_bottom + [ibcel::diffusion_height $wp] > $ibcel::template::pmos_top + 1e-9} {
        error "ibcel: -wp $wp reaches past the PMOS row over the latch gate contacts; the latched layout holds at most [format %.2f [expr {floor(($ibcel::template::pmos_top - $p_bottom) / 0.01 + 1e-6) * 0.01}]] um"
    }
    set band_mid 1.855
    set latch_w 0.15

    # NMOS row: chain with VSS at the side, then N1 and N2 back to back
    set pitch_n [ibcel::template::pitch $wn $l]
    set pitch_p [ibcel::template::pitch $wp $l]
    set pitch_l [ibcel::template::pitch $latch_w $l]
    set chain_vss [expr {[ibcel::template::nmos_low [expr {max($wtail, $wfoot)}]] ? 0.33 : 0.255}]
    set chain [ibcel::chain TAIL [list [list NB# VBIAS $stack] [list NF CLK 1 $wfoot]] VSS sg13_lv_nmos \
        $wtail $l $chain_vss 1 1]
    set pitch_t [dict get $chain pitch]
    set contacts [dict get $chain contacts]
    set chain_tail [lindex $contacts end]
    set terminals [dict get $chain terminals]
    set vss_terminal [dict get $terminals 0]
    set tail_terminal [dict get $terminals [expr {[llength $contacts] - 1}]]
    set clk_x [lindex [dict get [dict get $chain gates] CLK] 0]
    set bias_gates [lsort -real [dict get [dict get $chain gates] VBIAS]]
    lappend devices [dict get $chain devices]

    set n1_tail [um [expr {$chain_tail + 0.51}]]
    set n1_gate [um [expr {$n1_tail + $pitch_n / 2}]]
    set out_n [um [expr {$n1_tail + $pitch_n}]]
    set out_p [um [expr {$out_n + 0.51}]]
    set n2_gate [um [expr {$out_p + $pitch_n / 2}]]
    set n2_tail [um [expr {$out_p + $pitch_n}]]
    lappend devices "N1 sg13_lv_nmos {TAIL A Y_N} $wn $l $n1_gate"
    lappend devices "N2 sg13_lv_nmos {Y A_N TAIL} $wn $l $n2_gate"
    lappend wiring "link TAIL $tail_terminal N1.left"
    lappend wiring "bar TAIL 0.44 N1.left N2.right"
    lappend wiring "rail VSS $vss_terminal"
    lappend wiring {*}[dict get $chain links]
    lappend wiring {*}[stubs $chain]

    # PMOS strip over the outputs, its Y_N contact on a Metal2 track. A
    # precharge device under 0.30 um shares an output contact with a latch
    # device only at the latch's width (Gat.d); any other keeps a contact
    # of its own, one diffusion gap away and linked in Metal1.
    set strip_n [um [expr {[first_track [expr {$out_n - 0.48 + 1e-6}]]}]]
    set shared [expr {abs($wp - $latch_w) < 1e-6 || $wp >= 0.30 - 1e-9}]
    set apart [expr {$shared ? 0.0 : 0.51}]
    # the wider strip moves a track left where NF leaves room for it
    if {!$shared && $strip_n - 0.48 - $apart - $pitch_p - 0.15 >= $clk_x + $l / 2 + 0.07 - 1e-9} {
        set strip_n [um [expr {$strip_n - 0.48}]]
    }
    set strip_p [um [expr {$strip_n + 2 * $pitch_l}]]
    if {$strip_n - $apart - $pitch_p - 0.15 < $clk_x + $l / 2 + 0.07 - 1e-9} {
        error "ibcel: the PMOS strip of the latched layout reaches the NF gate"
    }
    set p1_gate [um [expr {$strip_n - $apart - $pitch_p / 2}]]
    set p3_gate [um [expr {$strip_n + $pitch_l / 2}]]
    set p4_gate [um [expr {$strip_n + 1.5 * $pitch_l}]]
    set p2_gate [um [expr {$strip_p + $apart + $pitch_p / 2}]]
    lappend devices "P1 sg13_lv_pmos {VDD CLK Y_N} $wp $l $p1_gate y $p_bottom"
    lappend devices "P3 sg13_lv_pmos {Y_N Y VDD} $latch_w $l $p3_gate y $p_bottom"
    lappend devices "P4 sg13_lv_pmos {VDD Y_N Y} $latch_w $l $p4_gate y $p_bottom"
    lappend devices "P2 sg13_lv_pmos {Y CLK VDD} $wp $l $p2_gate y $p_bottom"
    lappend wiring "rail VDD P1.left" "rail VDD P3.right" "rail VDD P2.right"
    if {!$shared} {
        lappend wiring "link Y_N P1.right P3.left" "link Y P4.right P2.left"
    }
    set right [um [expr {$strip_p + $apart + $pitch_p + 0.15}]]

    # clock: NF's gate rises to a poly bridge over the strip, which clears
    # the latch gates by 0.18 um
    set top [um [expr {$ibcel::template::pmos_top - 0.07}]]
    set bridge [um [expr {$ibcel::template::pmos_top + 0.085}]]
    lappend wiring "poly CLK [um [expr {$clk_x - $l / 2}]] [gate_top $chain NF] [um [expr {$clk_x + $l / 2}]] [um [expr {$bridge + 0.13}]]"
    lappend wiring "poly CLK [um [expr {$clk_x - $l / 2}]] $bridge [um [expr {$p2_gate + $l / 2}]] [um [expr {$bridge + 0.13}]]"
    set p_top [um [expr {$p_bottom + [ibcel::diffusion_height $wp]}]]
    foreach x [list $p1_gate $p2_gate] {
        lappend wiring "poly CLK [um [expr {$x - $l / 2}]] $p_top [um [expr {$x + $l / 2}]] $bridge"
    }
    lappend wiring "contact CLK $clk_x $pad_low"

    # latch gates, each contacted straight under its gate so that the two
    # poly pads keep 0.18 um apart: P3's on the band under the strip, to Y,
    # and P4's on the band of the Y_N jog
    set gate_bottom [um [expr {$p_bottom + 0.075 - 0.16}]]
    set y_pad [um [expr {max($p3_gate, $strip_n + 0.37)}]]
    set y_line [um [expr {$strip_p + 0.11}]]
    set yn_line [um [expr {$strip_n - 0.02}]]
    lappend wiring "poly Y [um [expr {$p3_gate - $l / 2}]] $band_high [um [expr {$p3_gate + $l / 2}]] $gate_bottom"
    lappend wiring "contact Y $y_pad $band_high"
    lappend wiring "m1 Y [um [expr {$y_pad - 0.13}]] [um [expr {$band_high - 0.08}]] [um [expr {$y_line + 0.08}]] [um [expr {$band_high + 0.08}]]"
    lappend wiring "poly Y_N [um [expr {$p4_gate - $l / 2}]] $band_mid [um [expr {$p4_gate + $l / 2}]] $gate_bottom"
    lappend wiring "contact Y_N $p4_gate $band_mid"

    # outputs: Y_N up from N1, a jog left to the strip; Y up from N2, a
    # jog right at the contact band
    set jog_low [um [expr {$pad_low - 0.08}]]
    lappend wiring "m1 Y_N [um [expr {$out_n - 0.08}]] 0.935 [um [expr {$out_n + 0.08}]] [um [expr {$band_mid + 0.08}]]"
    lappend wiring "m1 Y_N [um [expr {min($yn_line, $out_n) - 0.08}]] [um [expr {$band_mid - 0.08}]] [um [expr {$p4_gate + 0.13}]] [um [expr {$band_mid + 0.08}]]"
    lappend wiring "m1 Y_N [um [expr {$yn_line - 0.08}]] [um [expr {$band_mid - 0.08}]] [um [expr {$yn_line + 0.08}]] $top"
    lappend wiring "m1 Y [um [expr {$out_p - 0.08}]] 0.935 [um [expr {$out_p + 0.08}]] [um [expr {$pad_low + 0.08}]]"
    lappend wiring "m1 Y [um [expr {min($out_p, $y_line) - 0.08}]] $jog_low [um [expr {max($out_p, $y_line) + 0.08}]] [um [expr {$pad_low + 0.08}]]"
    lappend wiring "m1 Y [um [expr {$y_line - 0.08}]] $jog_low [um [expr {$y_line + 0.08}]] $top"

    # contacts of the NMOS row and their pins
    set used {}
    set sites [ibcel::template::sites_for $right]
    set bias_x [lindex $bias_gates 0]
    lassign [ibcel::template::reach $sites 0.09 [expr {$bias_x - 0.31}] $clk_x $used] x0 x1 track
    lappend used $track
    set low_pin [um [expr {$pad_low - 0.08}]]
    set high_pin [um [expr {$pad_low + 0.21}]]
    lassign [pin_span [expr {min($x0, $clk_x - 0.13)}] [expr {max($x1, $clk_x + 0.13)}] 0.09 [expr {$bias_x - 0.31}]] x0 clk_right
    lappend wiring "pin CLK $x0 $low_pin $clk_right $high_pin"

    foreach x $bias_gates {
        lappend wiring "poly VBIAS [um [expr {$x - $l / 2}]] [gate_top $chain NB1] [um [expr {$x + $l / 2}]] $pad_low"
    }
    if {[llength $bias_gates] > 1} {
        lappend wiring "poly VBIAS [um [expr {[lindex $bias_gates 0] - $l / 2}]] [um [expr {$pad_low - 0.15}]] [um [expr {[lindex $bias_gates end] + $l / 2}]] [um [expr {$pad_low + 0.15}]]"
    }
    lappend wiring "contact VBIAS $bias_x $pad_low"
    set a_pad [um [expr {min($n1_gate, $out_n - 0.39)}]]
    lassign [ibcel::template::reach $sites [expr {$clk_right + 0.18}] [expr {$a_pad - 0.31}] $bias_x $used] x0 x1 bias_track
    lappend used $bias_track
    lassign [pin_span [expr {min($x0, $bias_x - 0.13)}] [expr {max($x1, $bias_x + 0.13)}] [expr {$clk_right + 0.18}] [expr {$a_pad - 0.31}]] x0 bias_right
    lappend wiring "m1 VBIAS $x0 $low_pin $bias_right $high_pin"
    lappend wiring "via1 VBIAS [um $bias_track] [um [expr {$low_pin + 0.145}]]"
    lappend wiring "pin VBIAS m2 [um [expr {$bias_track - 0.105}]] [um [expr {$low_pin - 0.3}]] [um [expr {$bias_track + 0.105}]] [um [expr {$low_pin + 0.6}]]"

    lappend wiring "contact A $a_pad $pad_low"
    lappend wiring "poly A $a_pad 1.235 [um [expr {$n1_gate + $l / 2}]] [um [expr {$pad_low + 0.15}]]"
    lassign [ibcel::template::reach $sites [expr {$bias_right + 0.18}] [expr {$out_n - 0.26}] $a_pad $used] x0 x1 track
    lappend used $track
    lassign [pin_span [expr {min($x0, $a_pad - 0.13)}] [expr {max($x1, $a_pad + 0.13)}] [expr {$bias_right + 0.18}] [expr {$out_n - 0.26}]] x0 x1
    lappend wiring "pin A $x0 $low_pin $x1 $high_pin"

    # A_N's contact beyond the Y jog; its poly runs low under the jog
    set an_pad [um [expr {$y_line + 0.39}]]
    lappend wiring "contact A_N $an_pad $pad_low"
    lappend wiring "poly A_N [um [expr {$n2_gate - $l / 2}]] 1.235 $an_pad 1.365"
    set width [ibcel::template::width $sites]
    lassign [ibcel::template::reach $sites [expr {$y_line + 0.26}] [expr {$width - 0.09}] $an_pad $used] x0 x1 track
    lappend used $track
    lassign [pin_span [expr {min($x0, $an_pad - 0.13)}] [expr {max($x1, $an_pad + 0.13)}] [expr {$y_line + 0.26}] [expr {$width - 0.09}]] x0 an_right
    lappend wiring "pin A_N $x0 $low_pin $an_right $high_pin"
    set sites [ibcel::template::sites_for [expr {max($right, $an_right, $an_pad + 0.15)}]]

    # output pins on their tracks: Y_N over the band of P3's contact, Y
    # beside its line at that band, 0.18 um under the strip's contacts
    lassign [ibcel::template::reach $sites [expr {$strip_n - $apart - $pitch_p + 0.13 + 0.18}] [expr {$strip_n + $pitch_l - 0.13 - 0.18}] $yn_line $used] x0 x1 track
    lappend used $track
    lappend wiring "pin Y_N [um [expr {min($x0, $yn_line - 0.08)}]] [um [expr {$band_high + 0.26}]] [um [expr {max($x1, $yn_line + 0.08)}]] $top"
    lassign [ibcel::template::reach $sites [expr {$y_line - 0.08}] [expr {[ibcel::template::width $sites] - 0.09}] $y_line $used] x0 x1 track
    set pin_top [um [expr {$p_bottom + 0.07 - 0.18}]]
    lappend wiring "pin Y [um [expr {$y_line - 0.08}]] [um [expr {$pin_top - 0.29}]] [um [expr {max($x1, $y_line + 0.08)}]] $pin_top"

    dict set g sites $sites
    dict set g devices [join $devices \n]
    dict set g wiring [join $wiring \n]
    return $g
}
