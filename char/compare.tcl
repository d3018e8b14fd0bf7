# Comparison of one of our cells with a kit cell, as a Markdown section of
# ratios ours/kit. Tables are compared only at index points both libraries
# share exactly; nothing is interpolated.

source [file join [file dirname [file normalize [info script]]] libread.tcl]

namespace eval compare {
    variable timing_kinds {cell_rise cell_fall rise_transition fall_transition}
    variable power_kinds {rise_power fall_power}
    variable units {time_unit voltage_unit capacitive_load_unit}
    variable prefixes {"" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

proc compare::median {values} {
    if {![llength $values]} {
        error "compare: median of no values"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "compare: median of '$value', not a number"
        }
    }
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# count, median, least, greatest
proc compare::summary {ratios} {
    set median [median $ratios]
    set sorted [lsort -real $ratios]
    return [list [llength $ratios] $median [lindex $sorted 0] [lindex $sorted end]]
}

proc compare::ratio {ours kit what} {
    foreach value [list $ours $kit] {
        if {![string is double -strict $value]} {
            error "compare: $what is '$value', not a number"
        }
    }
    if {$kit == 0} {
        error "compare: $what of the kit is 0, so ours/kit has no value"
    }
    return [expr {double($ours) / $kit}]
}

# ratios on shared index points
proc compare::ratios {ours kit what} {
    foreach index {index_1 index_2} {
        set our_index [dict get $ours $index]
        set kit_index [dict get $kit $index]
        set same [expr {[llength $our_index] == [llength $kit_index]}]
        foreach our_point $our_index kit_point $kit_index {
            if {$same && $our_point != $kit_point} {
                set same 0
            }
        }
        if {!$same} {
            error "compare: $what has $index {$our_index} in ours but {$kit_index} in the kit;\
                points are compared only on the kit's own index"
        }
    }

    # a point where the kit is 0 has no ratio; it is counted apart
    set ratios {}
    set left_out 0
    set row_number 0
    foreach our_row [dict get $ours values] kit_row [dict get $kit values] {
        incr row_number
        set column 0
        foreach our_value $our_row kit_value $kit_row {
            incr column
            if {$kit_value == 0} {
                incr left_out
                continue
            }
            lappend ratios [ratio $our_value $kit_value "$what at row $row_number, column $column"]
        }
    }
    return [list $ratios $left_out]
}

# related pin, type, condition
proc compare::arc_key {group} {
    set type [value_or $group timing_type]
    if {$type eq ""} {
        set type combinational
    }
    return [list [join [value_or $group related_pin]] $type [value_or $group when]]
}

# our group on a kit arc
proc compare::counterpart {groups kit_group what label} {
    set wanted [arc_key $kit_group]
    set found {}
    foreach group $groups {
        if {[arc_key $group] eq $wanted} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        error "compare: ours has [llength $found] $what groups for $label, the kit one\
            at [libread::where $kit_group]"
    }
    return [lindex $found 0]
}

proc compare::value_or {group key} {
    if {[libread::has $group $key]} {
        return [libread::attribute $group $key]
    }
    return ""
}

proc compare::arc_label {group pin {with_condition 1}} {
    set label "[libread::attribute $group related_pin] to $pin"
    set type [value_or $group timing_type]
    if {$type ni {"" combinational}} {
        append label ", $type"
    }
    set when [value_or $group when]
    if {$with_condition && $when ne ""} {
        append label " when $when"
    }
    return $label
}

# rise_power plus fall_power of an internal_power group, point by point
proc compare::cycle {group} {
    set rise [libread::table $group rise_power]
    set fall [libread::table $group fall_power]
    if {[dict get $rise index_1] ne [dict get $fall index_1] || [dict get $rise index_2] ne [dict get $fall index_2]} {
        error "compare: rise_power and fall_power of [libread::describe $group] have different indices"
    }
    set values [lmap rise_row [dict get $rise values] fall_row [dict get $fall values] {
        lmap a $rise_row b $fall_row {expr {$a + $b}}
    }]
    return [dict replace $rise values $values]
}

# rows of one kind of arc
proc compare::arc_rows {our_pin kit_pin pin_name kind kinds} {
    set our_groups [libread::groups $our_pin $kind]
    set kit_keys {}
    set conditions {}
    set pools {}
    foreach kit_group [libread::groups $kit_pin $kind] {
        lappend kit_keys [arc_key $kit_group]
        set label [arc_label $kit_group $pin_name]
        set our_group [counterpart $our_groups $kit_group $kind $label]
        set arc [arc_label $kit_group $pin_name 0]
        dict lappend conditions $arc [value_or $kit_group when]

        # the conditions of one arc are pooled; the energy of a whole
        # cycle, rise plus fall, holds whatever share each side takes
        if {$kind eq "internal_power"} {
            lappend kinds "rise_power plus fall_power"
        }
        foreach table $kinds {
            if {$table eq "rise_power plus fall_power"} {
                set both 1
                foreach group [list $our_group $kit_group] {
                    foreach part {rise_power fall_power} {
                        if {![llength [libread::groups $group $part]]} {set both 0}
                    }
                }
                if {!$both} continue
                set key [list [lindex [arc_key $kit_group] 0] $arc $table]
                if {![dict exists $pools $key]} {
                    dict set pools $key {ratios {} left_out 0 ours 0 kit 0}
                }
                set pool [dict get $pools $key]
                lassign [ratios [cycle $our_group] [cycle $kit_group] "$table of $label"] ratios left_out
                dict lappend pool ratios {*}$ratios
                dict incr pool left_out $left_out
                dict set pools $key $pool
                continue
            }
            set in_ours [llength [libread::groups $our_group $table]]
            set in_kit [llength [libread::groups $kit_group $table]]
            if {!$in_ours && !$in_kit} {
                continue
            }
            set key [list [lindex [arc_key $kit_group] 0] $arc $table]
            if {![dict exists $pools $key]} {
                dict set pools $key {ratios {} left_out 0 ours 0 kit 0}
            }
            set pool [dict get $pools $key]
            if {!$in_ours || !$in_kit} {
                dict incr pool [expr {$in_ours ? "ours" : "kit"}]
                dict set pools $key $pool
                continue
            }
            lassign [ratios [libread::table $our_group $table] \
                [libread::table $kit_group $table] "$table of $label"] ratios left_out
            dict lappend pool ratios {*}$ratios
            dict incr pool left_out $left_out
            dict set pools $key $pool
        }
    }

    # one row per arc and table
    set keyed {}
    dict for {key pool} $pools {
        lassign $key related arc table
        set label $arc
        set arc_conditions [dict get $conditions $arc]
        if {[llength $arc_conditions] > 1} {
            append label " ([llength $arc_conditions] conditions)"
        } elseif {[lindex $arc_conditions 0] ne ""} {
            append label " when [lindex $arc_conditions 0]"
        }
        set notes {}
        if {[dict get $pool left_out]} {
            lappend notes "[dict get $pool left_out] at kit 0 left out"
        }
        foreach side {ours kit} name {ours "the kit"} {
            if {[dict get $pool $side] && [llength [dict get $pool ratios]]} {
                lappend notes "only in $name for [dict get $pool $side] of\
                    [llength $arc_conditions] conditions"
            } elseif {[dict get $pool $side]} {
                lappend notes "only in $name"
            }
        }
        set ratios [dict get $pool ratios]
        if {[llength $ratios]} {
            set row [list $table $label {*}[summary $ratios] [join $notes {, }]]
        } else {
            set row [list $table $label 0 {} {} {} [join $notes {, }]]
        }
        lappend keyed [list $related $row]
    }

    # arcs only in ours
    foreach our_group $our_groups {
        if {[arc_key $our_group] ni $kit_keys} {
            set related [lindex [arc_key $our_group] 0]
            lappend keyed [list $related [list $kind [arc_label $our_group $pin_name] \
                0 {} {} {} "only in ours"]]
        }
    }
    return $keyed
}

# A row holds quantity, place, points, median, least and greatest ratio,
# and a note.
proc compare::rows {ours kit our_name kit_name} {
    variable timing_kinds
    variable power_kinds
    set our_cell [libread::cell $ours $our_name]
    set kit_cell [libread::cell $kit $kit_name]
    set rows {}

    # arcs to each output
    foreach pin_name [libread::pins $kit_cell output] {
        set our_pin [libread::pin $our_cell $pin_name]
        set kit_pin [libread::pin $kit_cell $pin_name]
        set keyed {}
        foreach {kind kinds} [list timing $timing_kinds internal_power $power_kinds] {
            lappend keyed {*}[arc_rows $our_pin $kit_pin $pin_name $kind $kinds]
        }
        # lsort keeps the order of equal keys, so each input's tables stay together
        foreach pair [lsort -index 0 $keyed] {
            lappend rows [lindex $pair 1]
        }
    }

    # input capacitance
    foreach pin_name [libread::pins $kit_cell input] {
        set our_pin [libread::pin $our_cell $pin_name]
        set kit_pin [libread::pin $kit_cell $pin_name]
        set keys {rise_capacitance fall_capacitance}
        foreach key $keys {
            if {![libread::has $our_pin $key] || ![libread::has $kit_pin $key]} {
                set keys capacitance
            }
        }
        foreach key $keys {
            lappend rows [single_row $key $pin_name [number $our_pin $key] [number $kit_pin $key]]
        }
    }

    # leakage in watts
    set our_leakage [expr {[number $our_cell cell_leakage_power] \
        * [watts [libread::attribute $ours leakage_power_unit]]}]
    set kit_leakage [expr {[number $kit_cell cell_leakage_power] \
        * [watts [libread::attribute $kit leakage_power_unit]]}]
    lappend rows [single_row cell_leakage_power cell $our_leakage $kit_leakage]
    return $rows
}

# row of one value
proc compare::single_row {quantity place ours kit} {
    if {$kit == 0} {
        return [list $quantity $place 0 {} {} {} "1 at kit 0 left out"]
    }
    set ratio [ratio $ours $kit "$quantity of $place"]
    return [list $quantity $place 1 $ratio $ratio $ratio {}]
}

proc compare::number {group key} {
    set value [libread::attribute $group $key]
    if {![string is double -strict $value]} {
        error "compare: [libread::where $group]: $key is '$value', not a number"
    }
    return $value
}

# watts of a power unit
proc compare::watts {unit} {
    variable prefixes
    if {![regexp {^\s*([0-9.]+)\s*([a-zA-Z]?)W\s*$} $unit -> number prefix]
            || ![dict exists $prefixes $prefix] || ![string is double -strict $number]} {
        error "compare: leakage_power_unit '$unit' is not a power unit"
    }
    return [expr {$number * [dict get $prefixes $prefix]}]
}

# shared units and operating point
proc compare::corner_of {ours kit} {
    variable units
    foreach key [list {*}$units nom_voltage nom_temperature] {
        set our_value [libread::attribute $ours $key]
        set kit_value [libread::attribute $kit $key]
        if {[string is double -strict $our_value] && [string is double -strict $kit_value]} {
            set same [expr {$our_value == $kit_value}]
        } else {
            set same [expr {[string tolower $our_value] eq [string tolower $kit_value]}]
        }
        if {!$same} {
            error "compare: $key is '$our_value' in ours but '$kit_value' in the kit"
        }
    }
    return "[libread::attribute $kit nom_voltage] V and [libread::attribute $kit nom_temperature] C"
}

proc compare::section {ours kit our_name kit_name corner} {
    if {$corner eq ""} {
        error "compare: no corner given"
    }
    set point [corner_of $ours $kit]
    set rows [rows $ours $kit $our_name $kit_name]

    set lines {}
    lappend lines "## $our_name against $kit_name at $corner" ""
    lappend lines "Ours `[file tail [dict get $ours file]]` (library [lindex [dict get $ours name] 0]),\
        kit `[file tail [dict get $kit file]]` (library [lindex [dict get $kit name] 0]),\
        corner $corner, both at $point." ""
    lappend lines "| quantity | arc or pin | points | median ours/kit | least | greatest |"
    lappend lines "|---|---|---:|---:|---:|---:|"
    foreach row $rows {
        lassign $row quantity place points median least greatest note
        if {$note ne "" && $points == 0} {
            set points $note
        } elseif {$note ne ""} {
            append points " ($note)"
        }
        if {$median eq ""} {
            lappend lines "| $quantity | $place | $points | | | |"
            continue
        }
        lappend lines [format "| %s | %s | %s | %.3f | %.3f | %.3f |" \
            $quantity $place $points $median $least $greatest]
    }
    return [join $lines \n]
}

# command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 5} {
        puts stderr "usage: tclsh char/compare.tcl OURS.lib KIT.lib OUR_CELL KIT_CELL CORNER"
        exit 2
    }
    lassign $::argv our_path kit_path our_name kit_name corner
    if {[catch {
        puts [compare::section [libread::load $our_path] [libread::load $kit_path] \
            $our_name $kit_name $corner]
    } message]} {
        puts stderr $message
        exit 1
    }
}
