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
        if {$key ni {cells ports options geometry sites devices wiring bands verilog timing limits}} {
            error "ibcel: family $name has unknown key '$key'"
        }
    }
    dict set families $name $body
    foreach cell [dict get $body cells] {
        dict set cell_family $cell $name
    }
}

# the description of a family, for one that differs from it in a few keys
proc ibcel::family_body {name} {
    variable families
    if {![dict exists $families $name]} {
        error "ibcel: unknown family '$name'"
    }
    return [dict get $families $name]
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
    dict set plan ports [dict get $body ports]
    foreach {port kind} [dict get $body ports] {
        if {$kind ni {input output clock bias power ground}} {
            error "ibcel: port $port of $cell has unknown kind '$kind'"
        }
    }
    set texts [dict create sites [dict get $body sites] devices [dict get $body devices] \
        wiring [dict get $body wiring]]
    if {[dict exists $body bands]} {
        dict set texts bands [dict get $body bands]
    }
    set geometry ""
    if {[dict exists $body geometry]} {
        set geometry [dict get $body geometry]
    }
    set texts [evaluate $cell $values $geometry $texts]

    dict set plan sites [expr [dict get $texts sites]]
    dict set plan width [ibcel::template::width [dict get $plan sites]]
    if {[dict exists $body verilog]} {
        dict set plan verilog [dict get $body verilog]
    }

    set devices {}
    foreach line [split [dict get $texts devices] \n] {
        if {[string trim $line] eq ""} continue
        set device [device_record $cell $line]
        check_value "[dict get $device name] width" width [dict get $device w]
        check_value "[dict get $device name] length" length [dict get $device l]
        check_fingers $cell $device
        check_fit $cell $device
        lappend devices $device
    }
    dict set plan devices $devices

    set wiring {}
    foreach line [split [dict get $texts wiring] \n] {
        if {[string trim $line] eq ""} continue
        lappend wiring [string trim $line]
    }
    check_wiring $cell $devices $wiring
    check_bias $cell [dict get $plan ports] $wiring [dict get $plan sites]
    dict set plan wiring $wiring

    if {[dict exists $texts bands]} {
        set bands [dict get $texts bands]
    } else {
        set bands [ibcel::template::bands]
    }
    dict set plan bands [lmap line [split $bands \n] {
        if {[string trim $line] eq ""} continue
        string trim $line
    }]
    return $plan
}

# The geometry script of a family runs with the option values set, and its
# variables are then substituted into the texts. Names that begin with two
# underscores are the generator's own.
proc ibcel::evaluate {cell values geometry texts} {
    set run {{__values __geometry} {
        dict with __values {}
        eval $__geometry
        set __scope {}
        foreach __name [info locals] {
            if {![string match __* $__name]} {
                dict set __scope $__name [set $__name]
            }
        }
        return $__scope
    }}
    if {[catch {apply $run $values $geometry} scope]} {
        error "ibcel: geometry of $cell failed: $scope"
    }
    set expand {{__scope __text} {
        dict with __scope {}
        subst $__text
    }}
    dict for {key text} $texts {
        if {[catch {apply $expand $scope $text} result]} {
            error "ibcel: $key of $cell cannot be read: $result"
        }
        dict set texts $key $result
    }
    return $texts
}

# Terminal names of a device and their nets: NAME.K.SIDE for finger K and
# NAME.SIDE for the first finger, by the side where the contact is drawn.
proc ibcel::device_terminals {device} {
    lassign [dict get $device nets] left gate right
    set result {}
    set k 0
    foreach finger [dict get $device fingers] {
        incr k
        if {[dict get $finger reversed]} {
            set sides [list left $right gate $gate right $left]
        } else {
            set sides [list left $left gate $gate right $right]
        }
        foreach {side net} $sides {
            dict set result [dict get $device name].$k.$side $net
            if {$k == 1} {
                dict set result [dict get $device name].$side $net
            }
        }
    }
    return $result
}

# Every terminal that a wire names must exist and carry the wire's net.
proc ibcel::check_wiring {cell devices wiring} {
    set nets {}
    foreach device $devices {
        set nets [dict merge $nets [device_terminals $device]]
    }
    foreach line $wiring {
        lassign $line operation net
        set arguments [lrange $line 2 end]
        switch -- $operation {
            rail - strap {set names $arguments}
            link {
                set names $arguments
                if {[llength $names] != 2} {
                    error "ibcel: link of $cell joins exactly two terminals: '$line'"
                }
            }
            bar {set names [lrange $arguments 1 end]}
            m1 - pin {
                set names {}
                if {$operation eq "pin" && [lindex $arguments 0] eq "m2"} {
                    set arguments [lrange $arguments 1 end]
                    check_numbers $cell $line $arguments 4
                } elseif {![string is double -strict [lindex $arguments 0]]} {
                    set names $arguments
                } else {
                    check_numbers $cell $line $arguments 4
                }
            }
            gates {set names [lmap device $arguments {string cat $device .gate}]}
            contact {set names {}; check_numbers $cell $line $arguments 2}
            via1 {
                set names {}
                if {[lindex $arguments end] eq "wide"} {
                    set arguments [lrange $arguments 0 end-1]
                }
                check_numbers $cell $line $arguments 2
            }
            poly - m2 {set names {}; check_numbers $cell $line $arguments 4}
            tie {set names {}}
            default {error "ibcel: unknown wiring operation '$operation' in $cell"}
        }
        if {$operation eq "bar"} {
            check_numbers $cell $line [lrange $arguments 0 0] 1
            if {[llength $names] < 2} {
                error "ibcel: bar of $cell needs a height and at least two terminals: '$line'"
            }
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

proc ibcel::check_numbers {cell line numbers count} {
    if {[llength $numbers] != $count} {
        error "ibcel: wiring of $cell needs $count numbers: '$line'"
    }
    foreach number $numbers {
        if {![string is double -strict $number]} {
            error "ibcel: wiring of $cell has '$number' where a number belongs: '$line'"
        }
        if {![ibcel::template::on_grid $number]} {
            error "ibcel: wiring of $cell has $number um, off the 5 nm grid: '$line'"
        }
    }
}

# A bias port is a Metal2 pin alone on its track and never on a rail.
proc ibcel::check_bias {cell ports wiring sites} {
    foreach {port kind} $ports {
        set shapes {}
        foreach line $wiring {
            if {[lindex $line 1] ne $port} continue
            if {$kind eq "bias" && [lindex $line 0] eq "rail"} {
                error "ibcel: bias port $port of $cell is joined to a rail"
            }
            if {[lindex $line 0] eq "pin"} {
                lappend shapes [lrange $line 2 end]
            }
        }
        if {$kind eq "bias"} {
            if {[llength $shapes] != 1 || [lindex $shapes 0 0] ne "m2"} {
                error "ibcel: bias port $port of $cell needs exactly one pin on m2"
            }
            lassign [lrange [lindex $shapes 0] 1 end] x0 y0 x1 y1
            set centre [format %.3f [expr {($x0 + $x1) / 2.0}]]
            if {$centre ni [ibcel::template::tracks $sites] || $x1 - $x0 < $ibcel::template::metal2_min - 1e-9} {
                error "ibcel: bias pin $port of $cell must be at least $ibcel::template::metal2_min um of Metal2 centred on a track, got x = $x0 to $x1"
            }
        } elseif {[lsearch -index 0 $shapes m2] >= 0} {
            error "ibcel: pin $port of $cell is a $kind port and must be on Metal1"
        }
    }
}

# name model {left gate right} w l x ?y BOTTOM?
# x is a gate centre, or a list of fingers, each X or {X reversed}.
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
    set fingers {}
    foreach finger $x {
        lassign $finger position flag
        if {![string is double -strict $position] || [llength $finger] > 2 || $flag ni {"" reversed}} {
            error "ibcel: device $name of $cell has a finger that cannot be read: '$finger'"
        }
        lappend fingers [dict create x $position reversed [expr {$flag eq "reversed"}]]
    }
    if {$fingers eq ""} {
        error "ibcel: device $name of $cell has no position"
    }
    set record [dict create name $name model $model row $row nets $nets bulk $bulk \
        w $w l $l x [dict get [lindex $fingers 0] x] fingers $fingers]
    if {[llength $line] == 8} {
        if {[lindex $line 6] ne "y"} {
            error "ibcel: device $name of $cell has unknown key '[lindex $line 6]'"
        }
        dict set record y [lindex $line 7]
    } elseif {$row eq "nmos"} {
        dict set record y [expr {$ibcel::template::nmos_top - [diffusion_height [finger_width $record]]}]
    } else {
        dict set record y $ibcel::template::pmos_bottom
    }
    return $record
}

proc ibcel::finger_width {device} {
    return [expr {[dict get $device w] / [llength [dict get $device fingers]]}]
}

# Each finger must fit its row and be drawn as asked.
proc ibcel::check_fingers {cell device} {
    if {![string is double -strict [dict get $device w]]} return
    set count [llength [dict get $device fingers]]
    set width [finger_width $device]
    set most [ibcel::template::finger_max [dict get $device row]]
    if {$width > $most + 1e-9} {
        error "ibcel: [dict get $device name] of $cell is [dict get $device w] um in $count finger(s) of [format %.3f $width] um; a finger holds at most $most um in the [dict get $device row] row"
    }
    if {$count > 1} {
        check_value "[dict get $device name] finger width" width [format %.3f $width]
    }
}

# fingers that a width needs in a row
proc ibcel::fingers {width row} {
    set most [ibcel::template::finger_max $row]
    return [expr {int(ceil($width / $most - 1e-9))}]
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
    set top [expr {$bottom + [diffusion_height [finger_width $device]]}]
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

# the cells line of a configuration's [library] table
proc ibcel::library_cells {path} {
    if {![file readable $path]} {
        error "ibcel: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set table ""
    set list ""
    foreach line [split $text \n] {
        if {[regexp {^\s*\[} $line]} {
            set table [string trim $line]
        } elseif {$table eq {[library]} && [regexp {^cells\s*=\s*\[([^\]]*)\]\s*$} $line -> list]} {
            break
        }
    }
    if {$list eq ""} {
        error "ibcel: $path has no cells list in its \[library\] table"
    }
    set cells {}
    foreach item [split $list ,] {
        set item [string trim $item]
        if {![regexp {^"(\w+)"$} $item -> cell]} {
            error "ibcel: $path lists '$item', which is no cell name in quotes"
        }
        lappend cells $cell
    }
    if {$cells eq ""} {
        error "ibcel: $path lists no cells"
    }
    return $cells
}
