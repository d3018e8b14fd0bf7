# Cell families. A family is described once in cells/ as a dict: its cells,
# ordered ports, options, width in sites, devices and wiring. ibcel::plan
# evaluates a description with a set of option values.

namespace eval ibcel {
    variable families {}
    variable cell_family {}
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable build [file join $root build]
    if {[info exists ::env(IBCEL_BUILD)]} {
        set build [file normalize $::env(IBCEL_BUILD)]
    }
}

proc ibcel::family {name body} {
    variable families
    variable cell_family
    foreach key {cells ports options sites devices wiring} {
        if {![dict exists $body $key]} {
            error "ibcel: family $name has no '$key'"
        }
    }
    foreach key [dict keys $body] {
        if {$key ni {cells ports options sites devices wiring bands verilog}} {
            error "ibcel: family $name has unknown key '$key'"
        }
    }
    dict set families $name $body
    foreach cell [dict get $body cells] {
        dict set cell_family $cell $name
    }
}

proc ibcel::load_families {{folder ""}} {
    variable root
    if {$folder eq ""} {
        set folder [file join $root cells]
    }
    foreach path [lsort [glob -nocomplain -directory $folder *.tcl]] {
        source $path
    }
}

proc ibcel::family_of {cell} {
    variable cell_family
    if {![dict exists $cell_family $cell]} {
        error "ibcel: unknown cell '$cell' (known: [join [lsort [dict keys $cell_family]] {, }])"
    }
    return [dict get $cell_family $cell]
}

# A plan holds the cell, its option values, ports, width and the evaluated
# devices and wiring, with nothing drawn yet.
proc ibcel::plan {cell given} {
    variable families
    set family [family_of $cell]
    set body [dict get $families $family]
    set values [parse_options $cell [dict get $body options] $given]

    set plan [dict create cell $cell family $family options $values]
    dict with values {}
    dict set plan ports [dict get $body ports]
    dict set plan sites [expr [dict get $body sites]]
    dict set plan width [ibcel::template::width [dict get $plan sites]]
    if {[dict exists $body verilog]} {
        dict set plan verilog [dict get $body verilog]
    }

    set devices {}
    foreach line [split [subst [dict get $body devices]] \n] {
        if {[string trim $line] eq ""} continue
        set device [device_record $cell $line]
        check_value "[dict get $device name] width" width [dict get $device w]
        check_value "[dict get $device name] length" length [dict get $device l]
        check_fit $cell $device
        lappend devices $device
    }
    dict set plan devices $devices

    set wiring {}
    foreach line [split [subst [dict get $body wiring]] \n] {
        if {[string trim $line] eq ""} continue
        lappend wiring [string trim $line]
    }
    check_wiring $cell $devices $wiring
    dict set plan wiring $wiring

    if {[dict exists $body bands]} {
        set bands [subst [dict get $body bands]]
    } else {
        set bands [ibcel::template::bands]
    }
    dict set plan bands [lmap line [split $bands \n] {
        if {[string trim $line] eq ""} continue
        string trim $line
    }]
    return $plan
}

# Every terminal that a wire names must exist and carry the wire's net.
proc ibcel::check_wiring {cell devices wiring} {
    set nets {}
    foreach device $devices {
        foreach side {left gate right} net [dict get $device nets] {
            dict set nets [dict get $device name].$side $net
        }
    }
    foreach line $wiring {
        lassign $line operation net
        set arguments [lrange $line 2 end]
        switch -- $operation {
            rail - strap {set names $arguments}
            m1 - pin {
                set names {}
                if {![string is double -strict [lindex $arguments 0]]} {
                    set names $arguments
                }
            }
            gates {set names [lmap device $arguments {string cat $device .gate}]}
            contact - poly - tie {set names {}}
            default {error "ibcel: unknown wiring operation '$operation' in $cell"}
        }
        foreach name $names {
            if {![dict exists $nets $name]} {
                error "ibcel: wiring of $cell names unknown terminal '$name'"
            }
            if {[dict get $nets $name] ne $net} {
                error "ibcel: wiring of $cell puts $name, which is on [dict get $nets $name], on $net"
            }
        }
    }
}

# name model {left gate right} w l x ?y BOTTOM?
proc ibcel::device_record {cell line} {
    if {[llength $line] != 6 && [llength $line] != 8} {
        error "ibcel: device line of $cell cannot be read: '$line'"
    }
    lassign $line name model nets w l x
    switch -- $model {
        sg13_lv_nmos {set row nmos; set bulk VSS}
        sg13_lv_pmos {set row pmos; set bulk VDD}
        default {error "ibcel: device $name of $cell has unknown model '$model'"}
    }
    if {[llength $nets] != 3} {
        error "ibcel: device $name of $cell needs nets {left gate right}, got '$nets'"
    }
    set record [dict create name $name model $model row $row nets $nets bulk $bulk \
        w $w l $l x $x]
    if {[llength $line] == 8} {
        if {[lindex $line 6] ne "y"} {
            error "ibcel: device $name of $cell has unknown key '[lindex $line 6]'"
        }
        dict set record y [lindex $line 7]
    } elseif {$row eq "nmos"} {
        dict set record y [expr {$ibcel::template::nmos_top - [diffusion_height $w]}]
    } else {
        dict set record y $ibcel::template::pmos_bottom
    }
    return $record
}

# The kit's PCell widens the diffusion around its contacts to 0.30 um when
# the device is narrower (a dogbone), so a narrow device needs that height.
proc ibcel::diffusion_height {width} {
    return [expr {max($width, 0.30)}]
}

# Each device must lie inside its row: NW.c and NW.d at the well edge, M1.e at the rails.
proc ibcel::check_fit {cell device} {
    set name [dict get $device name]
    set bottom [dict get $device y]
    set top [expr {$bottom + [diffusion_height [dict get $device w]]}]
    if {[dict get $device row] eq "nmos"} {
        set low $ibcel::template::nmos_bottom
        set high $ibcel::template::nmos_top
    } else {
        set low $ibcel::template::pmos_bottom
        set high $ibcel::template::pmos_top
    }
    if {$bottom < $low - 1e-9 || $top > $high + 1e-9} {
        error "ibcel: $name of $cell spans y = [format %.3f $bottom] to [format %.3f $top] um, outside its row ($low to $high um)"
    }
}
