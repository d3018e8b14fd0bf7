# Layout of the single-rail entry cmos2dr_1. The first inverter drives both
# the second inverter (Y) and an always-on transmission gate (Y_N). Two tie
# devices, cross-coupled, hold the gate's NMOS on through HI and its PMOS
# on through LO:
#
#   PMOS row   Y [P2 X] VDD [P1 A] X [PG LO] Y_N     HI [PT LO] VDD
#   NMOS row   Y [N2 X] VSS [N1 A] X [NG HI] Y_N    VSS [NT HI] LO
#
# The PMOS row sits high, so that the band between the rows holds three
# Metal1 levels: X's gate contacts and the HI bar low, the A, Y and Y_N pins
# in the middle, X's second gate contact and the LO bar high. X's NMOS and
# PMOS contacts meet only through the poly of the second inverter.

namespace eval ibcel::entry {
    # bottom of the PMOS row, and the gate contacts of the band
    variable p_bottom 2.42
    variable pad_low 1.385
    variable pad_high 2.20

    # pins in the middle of the band
    variable pin_low 1.645
    variable pin_high 1.935

    # left contact column, and the thin Y line beside the side
    variable left 0.33
    variable y_line {0.13 0.29}

    # tie devices
    variable tie_width 0.30
}

proc ibcel::entry::um {value} {
    return [format %.3f $value]
}

proc ibcel::entry::layout {wn wp l} {
    variable p_bottom
    variable pad_low
    variable pad_high
    variable pin_low
    variable pin_high
    variable left
    variable y_line
    variable tie_width
    set g [dict create]
    set devices {}
    set wiring {}

    # limits of this arrangement
    foreach {option width} [list -wn $wn -wp $wp] {
        if {$width < 0.30 - 1e-9} {
            error "ibcel: $option $width is narrower than a dogbone; the entry layout shares its contacts at the pitch of devices of at least 0.30 um"
        }
    }
    set p_most [format %.2f [expr {floor(($ibcel::template::pmos_top - $p_bottom) / 0.01 + 1e-6) * 0.01}]]
    if {$wp > $p_most + 1e-9} {
        error "ibcel: -wp $wp reaches past the PMOS row over the band of gate contacts; the entry layout holds at most $p_most um"
    }

    # columns of the inverter and gate strip
    set pitch [ibcel::template::pitch $wn $l]
    set x1 [um [expr {$left + $pitch / 2}]]
    set x2 [um [expr {$left + 1.5 * $pitch}]]
    set x3 [um [expr {$left + 2.5 * $pitch}]]
    set xx [um [expr {$left + 2 * $pitch}]]
    set yn [um [expr {$left + 3 * $pitch}]]
    set n_bottom [um [expr {$ibcel::template::nmos_top - [ibcel::diffusion_height $wn]}]]

    lappend devices "N2 sg13_lv_nmos {Y X VSS} $wn $l $x1"
    lappend devices "N1 sg13_lv_nmos {VSS A X} $wn $l $x2"
    lappend devices "NG sg13_lv_nmos {X HI Y_N} $wn $l $x3"
    lappend devices "P2 sg13_lv_pmos {Y X VDD} $wp $l $x1 y $p_bottom"
    lappend devices "P1 sg13_lv_pmos {VDD A X} $wp $l $x2 y $p_bottom"
    lappend devices "PG sg13_lv_pmos {X LO Y_N} $wp $l $x3 y $p_bottom"
    lappend wiring "rail VSS N1.left" "rail VDD P1.left"

    # Y_N reaches the first track clear of its contact, and the tie strip
    # keeps HI's line 0.18 um beyond that pin
    set yn_track [expr {$ibcel::template::track_offset + $ibcel::template::track_pitch * \
        ceil(($yn + 0.025 - $ibcel::template::track_offset) / $ibcel::template::track_pitch - 1e-6)}]
    set yn_right [um [expr {$yn_track + 0.105}]]
    set tie_pitch [ibcel::template::pitch $tie_width $l]
    set xa [um [expr {max($yn_right + 0.18 + 0.08, $yn + 0.15 + 0.21 + 0.15)}]]
    set x4 [um [expr {$xa + $tie_pitch / 2}]]
    set xb [um [expr {$xa + $tie_pitch}]]
    set sites [ibcel::template::sites_for [expr {$xb + 0.15}]]
    dict set g sites $sites

    # Tie devices. NT sits at the top of the NMOS row and PT at the bottom
    # of the PMOS row, where their actives may come within 0.18 um of a tap.
    set tie_bottom [um [expr {$ibcel::template::nmos_top - $tie_width}]]
    lappend devices "NT sg13_lv_nmos {VSS HI LO} $tie_width $l $x4"
    lappend devices "PT sg13_lv_pmos {HI LO VDD} $tie_width $l $x4 y $p_bottom"
    lappend wiring "rail VSS NT.left" "rail VDD PT.right"

    # poly columns of both inverters
    lappend wiring "gates X N2 P2" "gates A N1 P1"

    # HI: low poly bar over NG and NT, contact under PT's drain. The contact
    # pads are filled out to the nearest gate, which would otherwise leave a
    # notch of 0.04 um (Gat.b).
    set half [expr {$l / 2}]
    set n_top $ibcel::template::nmos_top
    set bar_top [um [expr {$pad_low + 0.065}]]
    set bar_bottom [um [expr {$pad_low - 0.065}]]
    foreach x [list $x3 $x4] {
        lappend wiring "poly HI [um [expr {$x - $half}]] $n_top [um [expr {$x + $half}]] $bar_top"
    }
    lappend wiring "poly HI [um [expr {$x3 - $half}]] $bar_bottom [um [expr {$x4 + $half}]] $bar_top"
    lappend wiring "contact HI $xa $pad_low"
    lappend wiring "poly HI $xa [um [expr {$pad_low - 0.15}]] [um [expr {$x4 + $half}]] [um [expr {$pad_low + 0.15}]]"
    lappend wiring "m1 HI [um [expr {$xa - 0.08}]] [um [expr {$pad_low - 0.08}]] [um [expr {$xa + 0.08}]] [um [expr {$p_bottom + 0.15}]]"
    lappend wiring "m1 HI PT.left"

    # LO: high poly bar under PG and PT, contact over NT's drain
    set bar_top [um [expr {$pad_high + 0.065}]]
    set bar_bottom [um [expr {$pad_high - 0.065}]]
    foreach x [list $x3 $x4] {
        lappend wiring "poly LO [um [expr {$x - $half}]] $bar_bottom [um [expr {$x + $half}]] $p_bottom"
    }
    lappend wiring "poly LO [um [expr {$x3 - $half}]] $bar_bottom $xb $bar_top"
    lappend wiring "contact LO $xb $pad_high"
    lappend wiring "poly LO [um [expr {$x4 - $half}]] [um [expr {$pad_high - 0.15}]] $xb [um [expr {$pad_high + 0.15}]]"
    lappend wiring "m1 LO [um [expr {$xb - 0.08}]] [um [expr {$n_top - 0.15}]] [um [expr {$xb + 0.08}]] [um [expr {$pad_high + 0.08}]]"
    lappend wiring "m1 LO NT.right"

    # X: from each contact a jog to its own gate contact on the X column
    set x_pad [um [expr {max($x1, [lindex $y_line 1] + 0.18 + 0.13)}]]
    if {$x_pad + 0.15 > $x2 - $half - 0.18 + 1e-9} {
        error "ibcel: the X gate contacts of the entry layout find no room between the Y line and the A column"
    }
    lappend wiring "m1 X N1.right" "m1 X P1.right"
    lappend wiring "contact X $x_pad $pad_low"
    lappend wiring "m1 X [um [expr {$xx - 0.08}]] [um [expr {$n_top - 0.15}]] [um [expr {$xx + 0.08}]] [um [expr {$pad_low + 0.08}]]"
    lappend wiring "m1 X [um [expr {$x_pad - 0.13}]] [um [expr {$pad_low - 0.08}]] [um [expr {$xx + 0.08}]] [um [expr {$pad_low + 0.08}]]"
    lappend wiring "contact X $x_pad $pad_high"
    lappend wiring "m1 X [um [expr {$xx - 0.08}]] [um [expr {$pad_high - 0.08}]] [um [expr {$xx + 0.08}]] [um [expr {$p_bottom + 0.15}]]"
    lappend wiring "m1 X [um [expr {$x_pad - 0.13}]] [um [expr {$pad_high - 0.08}]] [um [expr {$xx + 0.08}]] [um [expr {$pad_high + 0.08}]]"

    # A: contact in the middle of the band, pin on the nearest track
    set a_y [um [expr {($pin_low + $pin_high) / 2}]]
    set y_pin [um [expr {$ibcel::template::track_offset + 0.105}]]
    set a_low [expr {$y_pin + 0.18}]
    set a_high [expr {$x2 + 0.13}]
    lassign [ibcel::template::reach $sites $a_low $a_high $x2] a0 a1
    lappend wiring "contact A $x2 $a_y"
    lappend wiring "pin A [um [expr {min($a0, $x2 - 0.13)}]] $pin_low [um [expr {max($a1, $a_high)}]] $pin_high"

    # Y: a thin line beside the side, wider at the pins' height for the first
    # track. Pin pieces abut rather than overlap, because Magic's LEF keeps
    # only the labelled tiles of each piece in the pin.
    lassign $y_line y0 y1
    set right [um [expr {$left + 0.13}]]
    set n_contact [um [expr {$n_bottom + 0.07}]]
    set p_contact [um [expr {$p_bottom + [ibcel::diffusion_height $wp] - 0.07}]]
    lappend wiring "pin Y $y0 $n_contact $right [um [expr {$n_top - 0.07}]]"
    lappend wiring "pin Y $y0 [um [expr {$n_top - 0.07}]] $y1 [um [expr {$p_bottom + 0.07}]]"
    lappend wiring "pin Y $y0 [um [expr {$p_bottom + 0.07}]] $right $p_contact"
    lappend wiring "pin Y $y1 $pin_low $y_pin $pin_high"

    # Y_N: strap over the gate's contacts, and a pin out to its track
    lappend wiring "pin Y_N NG.right PG.right"
    lappend wiring "pin Y_N [um [expr {$yn + 0.13}]] $pin_low $yn_right $pin_high"

    dict set g devices [join $devices \n]
    dict set g wiring [join $wiring \n]
    return $g
}
