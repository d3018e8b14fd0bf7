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
