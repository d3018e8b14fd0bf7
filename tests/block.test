namespace import -force tcltest::*

source [file join [file dirname $::ibcel_tests::here] platform ibcel platform.tcl]
source [file join [file dirname $::ibcel_tests::here] block floorplan.tcl]

proc block_die {} {
    return [floorplan::die $ibcel::platform::site_width $ibcel::platform::row_height]
}

proc block_core {} {
    return [floorplan::core $ibcel::platform::site_width $ibcel::platform::row_height]
}

# Metal2 tracks against the template's pins
test block-track-offset {the platform's Metal2 tracks start where the template puts its pins} {
    expr {abs([ibcel::platform::track Metal2 x_offset] - $ibcel::template::track_offset) < 1e-9}
} 1

test block-track-pitch {the platform's Metal2 pitch is the template's} {
    expr {abs([ibcel::platform::track Metal2 x_pitch] - $ibcel::template::track_pitch) < 1e-9}
} 1

test block-site {the platform's site is the template's} {
    list [expr {$ibcel::platform::site_width == $ibcel::template::site_width}] \
        [expr {$ibcel::platform::row_height == $ibcel::template::row_height}]
} {1 1}

test block-core-origin {the core starts a whole number of sites from the die origin} {
    set margin [expr {[lindex [block_core] 0] - [lindex [block_die] 0]}]
    set sites [expr {$margin / $ibcel::template::site_width}]
    list [expr {$margin > 0}] [expr {abs($sites - round($sites)) < 1e-6}]
} {1 1}

test block-aligned {pnr.tcl's own check finds nothing on the block's floorplan} {
    ibcel::platform::misalignment $ibcel::template::track_offset $ibcel::template::track_pitch [block_die] [block_core]
} {}

test block-misaligned-offset {tracks at the technology LEF's offset 0 are refused} {
    ibcel::platform::misalignment 0.0 $ibcel::template::track_pitch [block_die] [block_core]
} {{Metal2 tracks start at x = 0.24 um, the template's pins at 0.0 um}}

test block-misaligned-pitch {a template pitch other than the tracks' is refused} {
    ibcel::platform::misalignment $ibcel::template::track_offset 0.42 [block_die] [block_core]
} {{Metal2 tracks are 0.48 um apart, the template's pins 0.42 um}}

test block-misaligned-core {a core half a site from the die origin is refused} {
    set core [block_core]
    lset core 0 [expr {[lindex $core 0] + 0.24}]
    ibcel::platform::misalignment $ibcel::template::track_offset $ibcel::template::track_pitch [block_die] $core
} {{the core starts 2.640 um from the die origin, not a whole number of 0.48 um sites}}

# tap columns at most 38.4 um apart, the first at the row's start
proc block_taps {core_sites} {
    set saved $floorplan::core_sites
    set floorplan::core_sites $core_sites
    try {
        return [floorplan::tap_columns 0.48]
    } finally {
        set floorplan::core_sites $saved
    }
}

test block-taps {the block's rows have a tap at each end} {
    block_taps $floorplan::core_sites
} {0 74}

test block-taps-at-limit {columns exactly 38.4 um apart stay two} {
    block_taps 82
} {0 80}

test block-taps-past-limit {one site more needs a third column} {
    block_taps 83
} {0 40 81}

# rows of the block, with each cell's width from its LEF
proc block_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc block_sites {} {
    set root [file dirname $::ibcel_tests::here]
    set widths {}
    foreach path [glob -directory [file join $root lef] *.lef] {
        if {[regexp {MACRO (\w+).*?SIZE ([0-9.]+) BY} [block_read $path] -> cell width]} {
            dict set widths $cell [expr {round($width / $ibcel::template::site_width)}]
        }
    }
    set sites {}
    foreach {- cell instance} [regexp -all -inline -line {^\s*(\w+) (\w+) \(} [block_read [file join $root block pipeline.v]]] {
        if {[dict exists $widths $cell]} {
            dict set sites $instance [dict get $widths $cell]
        }
    }
    return $sites
}

proc block_rows {sites} {
    set places {}
    for {set row 0} {$row < $floorplan::row_count} {incr row} {
        lappend places [floorplan::row_places $row $sites $ibcel::template::site_width]
    }
    return $places
}

test block-rows-every-instance {every instance of the netlist is placed once} {
    set sites [block_sites]
    set placed {}
    foreach row [block_rows $sites] {
        foreach {instance x} $row {
            if {![string match tap_* $instance]} {
                lappend placed $instance
            }
        }
    }
    list [llength $placed] [expr {[lsort $placed] eq [lsort [dict keys $sites]]}]
} {57 1}

test block-rows-no-overlap {no two places of a row overlap and each fits in the core} {
    set sites [block_sites]
    set clashes {}
    foreach row [block_rows $sites] {
        set spans {}
        foreach {instance x} $row {
            lappend spans [list $x [expr {$x + [floorplan::width $sites $instance $floorplan::tap_sites]}] $instance]
        }
        set end 0
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span low high instance
            if {$low < $end || $high > $floorplan::core_sites} {
                lappend clashes $instance
            }
            set end $high
        }
    }
    set clashes
} {}

test block-rows-lane-abutted {a lane's cells abut in lane order} {
    set sites [block_sites]
    set places [lindex [block_rows $sites] 5]
    set gaps {}
    set cells [floorplan::lane_cells 5]
    foreach left [lrange $cells 0 end-1] right [lrange $cells 1 end] {
        lappend gaps [expr {[dict get $places $right] - [dict get $places $left] - [dict get $sites $left]}]
    }
    set gaps
} {0 0 0 0 0}

test block-rows-overfull {a row that cannot hold its cells is an error} {
    set sites [block_sites]
    dict set sites lane6_exit 40
    catch {floorplan::row_places 6 $sites $ibcel::template::site_width} message
    set message
} {floorplan: row 6 does not hold lane6_exit in 76 sites}
