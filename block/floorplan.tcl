# Floorplan of the pipeline block: one lane per row, in sites of ibcel_site

namespace eval floorplan {
    # The fullest row, lane 4 with a clock leaf and the sense clock between
    # two taps, takes 69 sites; the rest is room for the router.
    variable core_sites 76
    variable row_count 8

    # Die to core in x is a whole number of sites, so that the pins stay on
    # the Metal2 tracks, and in y a whole number of Metal1 tracks.
    variable margin_sites 5
    variable margin_y 3.36

    # LU.a and LU.b allow 20 um from a device to a tie
    variable tap_cell tap_1
    variable tap_sites 2
    variable tap_distance_max 38.4

    # The clock inverters sit in the lanes' rows: each leaf beside the two
    # lanes that it clocks, the root between the leaves and the sense clock
    # at the exits' end.
    variable clock_cells {
        0 {left dcml_clock_leaf_0 right sense_clock_0}
        2 {left dcml_clock_leaf_1 right sense_clock_1}
        3 {left dcml_clock_root}
        4 {left dcml_clock_leaf_2 right sense_clock_2}
        6 {left dcml_clock_leaf_3 right sense_clock_3}
    }
}

proc floorplan::die {site_width row_height} {
    variable core_sites
    variable row_count
    variable margin_sites
    variable margin_y
    set width [expr {($core_sites + 2 * $margin_sites) * $site_width}]
    set height [expr {$row_count * $row_height + 2 * $margin_y}]
    return [list 0.0 0.0 [format %.3f $width] [format %.3f $height]]
}

proc floorplan::core {site_width row_height} {
    variable core_sites
    variable row_count
    variable margin_sites
    variable margin_y
    set x0 [expr {$margin_sites * $site_width}]
    return [lmap value [list $x0 $margin_y [expr {$x0 + $core_sites * $site_width}] \
        [expr {$margin_y + $row_count * $row_height}]] {format %.3f $value}]
}

# tap columns in sites from the start of a row, the first at 0 and the last
# ending at the row's end
proc floorplan::tap_columns {site_width} {
    variable core_sites
    variable tap_sites
    variable tap_distance_max
    set span [expr {$core_sites - $tap_sites}]
    set steps [expr {max(1, int(ceil($span * $site_width / $tap_distance_max - 1e-9)))}]
    set columns {}
    for {set k 0} {$k <= $steps} {incr k} {
        lappend columns [expr {$k * $span / $steps}]
    }
    return $columns
}

proc floorplan::lane_cells {lane} {
    set result [list lane${lane}_entry]
    for {set stage 1} {$stage <= 4} {incr stage} {
        lappend result lane${lane}_stage$stage
    }
    lappend result lane${lane}_exit
    return $result
}

# Places of one row as {instance site ...}, taps named tap_ROW_COLUMN.
# SITES gives each instance's width in sites. The left cells and the lane
# fill the row from its start and the right cells from its end, each
# stepping over the tap columns.
proc floorplan::row_places {row sites site_width} {
    variable core_sites
    variable tap_sites
    variable clock_cells
    set columns [tap_columns $site_width]
    set taken {}
    set places {}
    foreach column $columns {
        lappend places tap_${row}_$column $column
        lappend taken [list $column [expr {$column + $tap_sites}]]
    }
    set sides [expr {[dict exists $clock_cells $row] ? [dict get $clock_cells $row] : {}}]
    set left [expr {[dict exists $sides left] ? [dict get $sides left] : {}}]
    set right [expr {[dict exists $sides right] ? [dict get $sides right] : {}}]

    set x 0
    foreach instance [concat $left [lane_cells $row]] {
        set width [width $sites $instance]
        set x [free_from $taken $x $width 1]
        lappend places $instance $x
        lappend taken [list $x [expr {$x + $width}]]
        incr x $width
    }
    set x $core_sites
    foreach instance [lreverse $right] {
        set width [width $sites $instance]
        set x [free_from $taken [expr {$x - $width}] $width -1]
        lappend places $instance $x
        lappend taken [list $x [expr {$x + $width}]]
    }
    foreach {instance x} $places {
        if {$x < 0 || $x + [width $sites $instance $tap_sites] > $core_sites} {
            error "floorplan: row $row does not hold $instance in $core_sites sites"
        }
    }
    return $places
}

proc floorplan::width {sites instance {default ""}} {
    if {[dict exists $sites $instance]} {
        return [dict get $sites $instance]
    }
    if {$default ne ""} {
        return $default
    }
    error "floorplan: no width for $instance"
}

# first start from X in the direction STEP (1 or -1) where WIDTH sites
# overlap nothing taken
proc floorplan::free_from {taken x width step} {
    while 1 {
        set clash 0
        foreach span $taken {
            lassign $span low high
            if {$x < $high && $x + $width > $low} {
                set clash 1
                set x [expr {$step > 0 ? $high : $low - $width}]
                break
            }
        }
        if {!$clash} {
            return $x
        }
    }
}
