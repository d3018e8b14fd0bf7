# Row template of ibcel, explained in doc/template.rst. The generator and the
# site LEF read these numbers, and the generator hands the bands to the band step.

namespace eval ibcel::template {
    variable site_width 0.48
    variable row_height 3.36
    variable rail_width 0.44
    variable grid 0.005

    # wells and implants
    variable nwell_bottom 1.475
    variable nwell_top 3.75
    variable psd_bottom 1.475
    variable psd_top 3.36

    # active limits from NW.c and NW.d, and M1.e to the rails
    variable nmos_top 1.165
    variable nmos_bottom 0.37
    variable pmos_bottom 1.785
    variable pmos_top 2.99

    # Metal2 tracks
    variable track_offset 0.24
    variable track_pitch 0.48

    # kit device limits
    variable width_min 0.15
    variable length_min 0.13
    variable metal2_min 0.20
}

# widest finger that a row holds, on the 10 nm size grid
proc ibcel::template::finger_max {row} {
    variable nmos_top
    variable nmos_bottom
    variable pmos_top
    variable pmos_bottom
    switch -- $row {
        nmos {set height [expr {$nmos_top - $nmos_bottom}]}
        pmos {set height [expr {$pmos_top - $pmos_bottom}]}
        default {error "ibcel: unknown row '$row'"}
    }
    return [format %.2f [expr {floor($height / 0.01 + 1e-6) * 0.01}]]
}

# Gate pitch of devices that share a contact: the kit's PCell puts a contact
# 0.19 um beyond the gate edge, and 0.03 um more where it draws a dogbone.
proc ibcel::template::pitch {width length} {
    set extra [expr {$width < 0.30 - 1e-9 ? 0.03 : 0.0}]
    return [format %.3f [expr {$length + 2 * (0.19 + $extra)}]]
}

proc ibcel::template::width {sites} {
    variable site_width
    return [format %.3f [expr {$sites * $site_width}]]
}

proc ibcel::template::tracks {sites} {
    variable track_offset
    variable track_pitch
    set result {}
    for {set k 0} {$k < $sites} {incr k} {
        lappend result [format %.3f [expr {$track_offset + $k * $track_pitch}]]
    }
    return $result
}

# rails as {net x0 y0 x1 y1}, centred on the bottom and top cell edges
proc ibcel::template::rails {sites} {
    variable row_height
    variable rail_width
    set width [width $sites]
    set half [expr {$rail_width / 2.0}]
    set result {}
    foreach {net centre} [list VSS 0 VDD $row_height] {
        lappend result [list $net 0.000 [format %.3f [expr {$centre - $half}]] $width \
            [format %.3f [expr {$centre + $half}]]]
    }
    return $result
}

proc ibcel::template::on_grid {value} {
    variable grid
    set steps [expr {$value / $grid}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

# bands painted edge to edge by klayout/template.py, as LAYER BOTTOM TOP
proc ibcel::template::bands {} {
    variable nwell_bottom
    variable nwell_top
    variable psd_bottom
    variable psd_top
    return "nwell $nwell_bottom $nwell_top\npsd $psd_bottom $psd_top"
}

# Tracks on which a Via1 lands inside Metal1 rectangles (a pin's shapes,
# which may abut): the 0.19 um cut with 0.01 um of Metal1 on two opposite
# sides and 0.05 um on the other two (V1.a, V1.c, V1.c1), as the router's
# via does. The cut is tried at every 5 nm step along the track.
proc ibcel::template::landings {sites shapes} {
    set half 0.095
    set y0 [tcl::mathfunc::min {*}[lmap shape $shapes {lindex $shape 1}]]
    set y1 [tcl::mathfunc::max {*}[lmap shape $shapes {lindex $shape 3}]]
    set result {}
    foreach x [tracks $sites] {
        set found 0
        for {set y [expr {$y0 + $half}]} {$y <= $y1 - $half + 1e-9 && !$found} {set y [expr {$y + 0.005}]} {
            foreach {across along} {0.01 0.05 0.05 0.01} {
                set enclosure [list [expr {$x - $half - $across}] [expr {$y - $half - $along}] \
                    [expr {$x + $half + $across}] [expr {$y + $half + $along}]]
                if {[covered $enclosure $shapes]} {
                    set found 1
                    break
                }
            }
        }
        if {$found} {
            lappend result $x
        }
    }
    return $result
}

# whether rectangles cover a rectangle, by cutting each away in turn
proc ibcel::template::covered {target shapes} {
    set eps 1e-6
    set left [list $target]
    foreach shape $shapes {
        lassign $shape sx0 sy0 sx1 sy1
        set pieces {}
        foreach piece $left {
            lassign $piece x0 y0 x1 y1
            if {$sx0 >= $x1 - $eps || $sx1 <= $x0 + $eps || $sy0 >= $y1 - $eps || $sy1 <= $y0 + $eps} {
                lappend pieces $piece
                continue
            }
            if {$sx0 > $x0 + $eps} {lappend pieces [list $x0 $y0 $sx0 $y1]}
            if {$sx1 < $x1 - $eps} {lappend pieces [list $sx1 $y0 $x1 $y1]}
            set mx0 [expr {max($x0, $sx0)}]
            set mx1 [expr {min($x1, $sx1)}]
            if {$sy0 > $y0 + $eps} {lappend pieces [list $mx0 $y0 $mx1 $sy0]}
            if {$sy1 < $y1 - $eps} {lappend pieces [list $mx0 $sy1 $mx1 $y1]}
        }
        set left $pieces
    }
    return [expr {[llength $left] == 0}]
}

# A Via1 window on a Metal2 track that lies wholly in x = LOW to HIGH:
# {X0 X1 TRACK}, nearest to NEAR, avoiding the tracks in AVOID while any
# other is free. The window is 0.21 um wide (Metal1 0.01 um beside the cut)
# or, with WIDE, 0.29 um (0.05 um beside it, for a pin only 0.21 um high).
proc ibcel::template::reach {sites low high near {avoid {}} {wide 0}} {
    set half [expr {$wide ? 0.145 : 0.105}]
    set fits {}
    foreach track [tracks $sites] {
        if {$track - $half >= $low - 1e-9 && $track + $half <= $high + 1e-9} {
            lappend fits $track
        }
    }
    if {$fits eq ""} {
        error "ibcel: no Metal2 track has a Via1 window within x = [format %.3f $low] to [format %.3f $high] um"
    }
    set avoid [lmap track $avoid {format %.3f $track}]
    set free [lmap track $fits {expr {$track in $avoid ? [continue] : $track}}]
    if {$free ne ""} {
        set fits $free
    }
    set best [lindex [lsort -real -command [list apply {{near a b} {
        expr {abs($a - $near) < abs($b - $near) ? -1 : abs($a - $near) > abs($b - $near) ? 1 : 0}
    }} $near] $fits] 0]
    return [list [format %.3f [expr {$best - $half}]] [format %.3f [expr {$best + $half}]] [format %.3f $best]]
}

# whether N+ active of this width reaches below 0.695 um, where it must keep
# 0.18 um from a side that a tap's pSD island may abut (pSD.d)
proc ibcel::template::nmos_low {width} {
    variable nmos_top
    return [expr {$nmos_top - [ibcel::diffusion_height $width] < 0.695 - 1e-9}]
}

# number of sites that hold a shape reaching X, with Act.b/2 to the side
proc ibcel::template::sites_for {x} {
    variable site_width
    return [expr {int(ceil(($x + 0.105) / $site_width - 1e-6))}]
}
