# Row template of ibcel. Every number here is stated once in doc/template.rst;
# the generator and the band step read them from this file.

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

# Tracks on which a Via1 lands inside a Metal1 rectangle: the 0.19 um cut
# with 0.01 um of Metal1 on two opposite sides and 0.05 um on the other two
# (V1.a, V1.c, V1.c1), as the router's via does.
proc ibcel::template::landings {sites x0 y0 x1 y1} {
    set eps 1e-6
    set half 0.095
    set result {}
    foreach x [tracks $sites] {
        set left [expr {$x - $x0 - $half}]
        set right [expr {$x1 - $x - $half}]
        set height [expr {$y1 - $y0 - 2 * $half}]
        if {($left >= 0.01 - $eps && $right >= 0.01 - $eps && $height >= 0.10 - $eps) ||
            ($left >= 0.05 - $eps && $right >= 0.05 - $eps && $height >= 0.02 - $eps)} {
            lappend result $x
        }
    }
    return $result
}
