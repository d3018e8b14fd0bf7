# Liberty writer. Times in ns, capacitance in pF, energy in pJ, leakage in
# nW; delay at 50 % and slew from 20 % to 80 %, as in the kit's Liberty.

namespace eval liberty {}

proc liberty::number {value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "liberty: '$value' is not a number"
    }
    return [format %.6g $value]
}

proc liberty::row {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

# table: dict with index_1, index_2 and values (rows over index_1)
proc liberty::table {indent group template table} {
    foreach key {index_1 index_2 values} {
        if {![dict exists $table $key]} {
            error "liberty: $group table has no $key"
        }
    }
    set rows [dict get $table values]
    if {[llength [dict get $table index_2]] && [llength $rows] != [llength [dict get $table index_1]]} {
        error "liberty: $group table has [llength $rows] rows for [llength [dict get $table index_1]] index_1 points"
    }
    set columns [llength [dict get $table index_2]]
    set axis index_2
    if {$columns == 0} {
        set columns [llength [dict get $table index_1]]
        set axis index_1
        if {[llength $rows] != 1} {
            error "liberty: $group table of one index has [llength $rows] rows"
        }
    }
    foreach row $rows {
        if {[llength $row] != $columns} {
            error "liberty: $group table has a row of [llength $row] values for $columns $axis points"
        }
    }
    set pad [string repeat " " $indent]
    set lines [list "$pad$group ($template) \{" "$pad  index_1 ([row [dict get $table index_1]]);"]
    if {[llength [dict get $table index_2]]} {
        lappend lines "$pad  index_2 ([row [dict get $table index_2]]);"
    }
    lappend lines "$pad  values ( \\"
    set last [expr {[llength $rows] - 1}]
    set k 0
    foreach row $rows {
        set tail [expr {$k < $last ? "," : ""}]
        lappend lines "$pad    [row $row]$tail \\"
        incr k
    }
    lappend lines "$pad  );" "$pad\}"
    return [join $lines \n]
}

# templates: name -> {index_1 index_2 ?kind?}; a delay template (the
# default) has a power template beside it, a constraint one is indexed by
# the constrained and the related pin's transition, and a pulse one by the
# clock's transition alone
proc liberty::templates {templates} {
    set lines {}
    dict for {name indices} $templates {
        lassign $indices first second kind
        switch -- $kind {
            constraint {
                lappend lines "  lu_table_template ($name) \{" \
                    "    variable_1 : constrained_pin_transition;" \
                    "    variable_2 : related_pin_transition;" \
                    "    index_1 ([row $first]);" \
                    "    index_2 ([row $second]);" \
                    "  \}"
                continue
            }
            pulse {
                lappend lines "  lu_table_template ($name) \{" \
                    "    variable_1 : constrained_pin_transition;" \
                    "    index_1 ([row $first]);" \
                    "  \}"
                continue
            }
            "" {}
            default {error "liberty: template $name has unknown kind '$kind'"}
        }
        lappend lines "  lu_table_template ($name) \{" \
            "    variable_1 : input_net_transition;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    index_1 ([row $first]);" \
            "    index_2 ([row $second]);" \
            "  \}" \
            "  power_lut_template (${name}_power) \{" \
            "    variable_1 : input_transition_time;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    index_1 ([row $first]);" \
            "    index_2 ([row $second]);" \
            "  \}"
    }
    return [join $lines \n]
}

# library: dict with name, corner (vdd temp), cells (list of cell dicts),
# and notes (lines of the header comment) where there are any.
# A cell dict: name, area, leakage (list of {when value}), pins (list of
# pin dicts: name, direction, capacitance, rise, fall, function,
# max_capacitance, max_transition, clock, timing (list of arcs), power).
proc liberty::write {library} {
    set corner [dict get $library corner]
    set vdd [dict get $corner vdd]
    set lines [list "/* [dict get $library name], written by [dict get $library generator] */"]
    if {[dict exists $library notes]} {
        lappend lines "/*" {*}[lmap line [dict get $library notes] {string cat " * " $line}] " */"
    }
    lappend lines "library ([dict get $library name]) \{" \
        "  delay_model : table_lookup;" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  current_unit : \"1uA\";" \
        "  capacitive_load_unit (1, pf);" \
        "  leakage_power_unit : \"1nW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  input_threshold_pct_rise : 50;" \
        "  input_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  output_threshold_pct_fall : 50;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_derate_from_library : 1;" \
        "  nom_process : 1;" \
        "  nom_voltage : [number $vdd];" \
        "  nom_temperature : [number [dict get $corner temp]];" \
        "  default_cell_leakage_power : 0;" \
        "  default_fanout_load : 1;" \
        "  default_inout_pin_cap : 0;" \
        "  default_input_pin_cap : 0;" \
        "  default_output_pin_cap : 0;" \
        "  default_leakage_power_density : 0;" \
        "  default_max_transition : [number [dict get $library max_transition]];" \
        "  voltage_map (VDD, [number $vdd]);" \
        "  voltage_map (VSS, 0);" \
        "  operating_conditions ([dict get $library name]) \{" \
        "    process : 1;" \
        "    temperature : [number [dict get $corner temp]];" \
        "    voltage : [number $vdd];" \
        "  \}" \
        "  default_operating_conditions : [dict get $library name];"
    lappend lines [templates [dict get $library templates]]
    foreach cell [dict get $library cells] {
        lappend lines [cell $cell]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

proc liberty::cell {cell} {
    set lines [list "  cell ([dict get $cell name]) \{" "    area : [number [dict get $cell area]];"]
    set leakages [dict get $cell leakage]
    if {$leakages ne ""} {
        set total 0.0
        foreach item $leakages {
            set total [expr {$total + [lindex $item 1]}]
        }
        lappend lines "    cell_leakage_power : [number [expr {$total / [llength $leakages]}]];"
        foreach item $leakages {
            lassign $item when value
            lappend lines "    leakage_power () \{" "      value : [number $value];" "      when : \"$when\";" "    \}"
        }
    }
    lappend lines "    pg_pin (VDD) \{" "      voltage_name : VDD;" "      pg_type : primary_power;" "    \}" \
        "    pg_pin (VSS) \{" "      voltage_name : VSS;" "      pg_type : primary_ground;" "    \}"
    if {[dict exists $cell ff]} {
        lappend lines "    ff (IQ, IQN) \{" \
            "      clocked_on : \"[dict get $cell ff clocked_on]\";" \
            "      next_state : \"[dict get $cell ff next_state]\";" \
            "    \}"
    }
    foreach pin [dict get $cell pins] {
        lappend lines [pin $pin]
    }
    lappend lines "  \}"
    return [join $lines \n]
}

proc liberty::pin {pin} {
    set lines [list "    pin ([dict get $pin name]) \{" "      direction : [dict get $pin direction];" \
        "      related_power_pin : VDD;" "      related_ground_pin : VSS;"]
    if {[dict get $pin direction] eq "input"} {
        foreach key {capacitance rise fall} {
            if {![dict exists $pin $key]} {
                error "liberty: input pin [dict get $pin name] has no $key capacitance"
            }
        }
        lappend lines "      capacitance : [number [dict get $pin capacitance]];" \
            "      rise_capacitance : [number [dict get $pin rise]];" \
            "      fall_capacitance : [number [dict get $pin fall]];"
    }
    if {[dict exists $pin clock] && [dict get $pin clock]} {
        lappend lines "      clock : true;"
    }
    foreach key {max_transition max_capacitance} {
        if {[dict exists $pin $key]} {
            lappend lines "      $key : [number [dict get $pin $key]];"
        }
    }
    if {[dict exists $pin function]} {
        lappend lines "      function : \"[dict get $pin function]\";"
    }
    if {[dict exists $pin timing]} {
        foreach arc [dict get $pin timing] {
            lappend lines "      timing () \{" "        related_pin : \"[dict get $arc related]\";"
            if {[dict get $arc sense] ne "non_unate"} {
                lappend lines "        timing_sense : [dict get $arc sense];"
            }
            lappend lines "        timing_type : [dict get $arc type];"
            dict for {group table} [dict get $arc tables] {
                lappend lines [table 8 $group [dict get $arc template] $table]
            }
            lappend lines "      \}"
        }
    }
    if {[dict exists $pin power]} {
        foreach power [dict get $pin power] {
            lappend lines "      internal_power () \{" "        related_pin : \"[dict get $power related]\";"
            dict for {group table} [dict get $power tables] {
                lappend lines [table 8 $group [dict get $power template]_power $table]
            }
            lappend lines "      \}"
        }
    }
    lappend lines "    \}"
    return [join $lines \n]
}
