namespace import -force tcltest::*

source [file join [file dirname $::ibcel_tests::here] char libread.tcl]
source [file join [file dirname $::ibcel_tests::here] char compare.tcl]
set ::liberty_cases [file join $::ibcel_tests::here cases liberty]

proc liberty_case {name} {
    return [file join $::liberty_cases $name.lib]
}

proc load_error {name} {
    if {[catch {libread::load [liberty_case $name]} message]} {
        return $message
    }
    return "no error"
}

proc error_of {args} {
    if {[catch {{*}$args} message]} {
        return $message
    }
    return "no error"
}

proc liberty_table {first second values} {
    return [dict create index_1 $first index_2 $second values $values]
}

# a library with its first attribute of this key set to another value
proc with_attribute {library key value} {
    set attributes [dict get $library attributes]
    set place [lsearch -exact $attributes $key]
    dict set library attributes [lreplace $attributes $place+1 $place+1 $value]
    return $library
}

set ::kit [libread::load [liberty_case kit]]
set ::ours [libread::load [liberty_case ours]]
set ::kit_inv [libread::cell $::kit inv]
set ::kit_timing [lindex [libread::timing [libread::pin $::kit_inv Y] A] 0]

# reading
test libread-table {a table gives its indices and rows as written} {
    libread::table $::kit_timing cell_rise
} {index_1 {0.1 0.4} index_2 {0.01 0.05} values {{1 2} {3 4}}}

test libread-template {a table that writes no index takes its template's} {
    libread::table [lindex [libread::timing [libread::pin [libread::cell $::ours ours_inv] Y] A] 0] \
        cell_rise
} {index_1 {0.1 0.4} index_2 {0.01 0.05} values {{1 4} {6 16}}}

test libread-one-index {a table of one index has one row and no index_2} {
    libread::table [libread::group [libread::pin $::kit_inv A] internal_power] rise_power
} {index_1 {0.1 0.4} index_2 {} values {{0.5 0.6}}}

test libread-simple {a simple attribute gives its text without quotes} {
    list [libread::attribute $::kit_inv cell_leakage_power] \
        [libread::attribute [libread::pin $::kit_inv Y] direction]
} {40 output}

test libread-complex {a complex attribute gives its arguments} {
    libread::attribute $::kit capacitive_load_unit
} {1 pf}

test libread-comments {comments are no attributes} {
    lrange [dict get $::ours attributes] 0 1
} {time_unit 1ns}

test libread-quoted-names {quoted group names are found unquoted} {
    list [dict get $::ours name] [dict get [libread::cell $::ours ours_inv] name]
} {ours ours_inv}

test libread-line {a group keeps the line it opens on} {
    libread::where $::kit_inv
} "[liberty_case kit]:19"

test libread-pins {pins of one direction} {
    list [libread::pins $::kit_inv input] [libread::pins $::kit_inv output]
} {A Y}

test libread-timing-type {timing groups of the type asked for} {
    llength [libread::timing [libread::pin $::kit_inv Y] A combinational]
} 1

test libread-timing-other-type {no timing group of another type fails} {
    error_of libread::timing [libread::pin $::kit_inv Y] A rising_edge
} "libread: [liberty_case kit]:22: pin (Y) has no rising_edge timing related to A"

test libread-timing-other-pin {no timing group related to another pin fails} {
    error_of libread::timing [libread::pin $::kit_inv Y] B
} "libread: [liberty_case kit]:22: pin (Y) has no timing related to B"

test libread-power {internal power groups of one related pin} {
    llength [libread::power [libread::pin [libread::cell $::ours ours_inv] Y] A]
} 2

test libread-attribute-missing {a missing attribute fails} {
    error_of libread::attribute $::kit_inv area_of_nothing
} "libread: [liberty_case kit]:19: cell (inv) has no attribute area_of_nothing"

test libread-cell-missing {a missing cell fails} {
    error_of libread::cell $::kit absent_inv
} "libread: [liberty_case kit]:2: library (kit) has no cell absent_inv"

test libread-table-missing {a missing table fails} {
    error_of libread::table $::kit_timing fall_transition
} "libread: [liberty_case kit]:25: timing () has no fall_transition"

# garbled files
test libread-missing-file {a missing file fails} {
    load_error absent
} "libread: [liberty_case absent]: no such file"

test libread-unbalanced {a group left open fails at its first line} {
    load_error unbalanced
} "libread: [liberty_case unbalanced]:1: unbalanced brace, library (unbalanced) is not closed by the end of the file"

test libread-extra-brace {a brace that closes no group fails} {
    load_error extra_brace
} "libread: [liberty_case extra_brace]:8: unbalanced brace, '\}' closes no group"

test libread-unterminated {an unterminated string fails} {
    load_error unterminated
} "libread: [liberty_case unterminated]:4: unterminated string"

test libread-short-row {a row one number short of index_2 fails at its line} {
    load_error short_row
} "libread: [liberty_case short_row]:12: row 2 of cell_rise values has 1 numbers where index_2 has 2 points"

test libread-long-row {a row one number past index_1 of a table of one index fails} {
    load_error long_row
} "libread: [liberty_case long_row]:11: row 1 of rise_power values has 3 numbers where index_1 has 2 points"

test libread-few-rows {one row short of index_1 fails} {
    load_error few_rows
} "libread: [liberty_case few_rows]:11: values of cell_rise have 1 rows where index_1 has 2 points"

test libread-many-rows {one row past index_1 fails} {
    load_error many_rows
} "libread: [liberty_case many_rows]:11: values of cell_rise have 3 rows where index_1 has 2 points"

test libread-bad-number {a value that is no number fails} {
    load_error bad_number
} "libread: [liberty_case bad_number]:12: values of cell_rise holds '4x', not a number"

# median and summary
test compare-median-odd {median of an odd count, unordered both ways} {
    list [compare::median {5 1 3}] [compare::median {3 1 5}]
} {3 3}

test compare-median-even {median of an even count is the mean of the middle two} {
    list [compare::median {4 1 3 2}] [compare::median {2 3 1 4}]
} {2.5 2.5}

test compare-median-empty {median of no values fails} {
    error_of compare::median {}
} "compare: median of no values"

test compare-median-garbled {median of a value that is no number fails} {
    error_of compare::median {1 x 2}
} "compare: median of 'x', not a number"

test compare-summary {count, median, least and greatest, unordered both ways} {
    list [compare::summary {4 1 2 2}] [compare::summary {2 2 1 4}]
} {{4 2.0 1 4} {4 2.0 1 4}}

# ratios
test compare-ratios {ratios at each point, ours over the kit} {
    compare::ratios [liberty_table {0.1 0.4} {1 2} {{2 6} {3 8}}] [liberty_table {0.1 0.4} {1 2} {{1 2} {3 4}}] table
} {{2.0 3.0 1.0 2.0} 0}

test compare-ratios-kit-zero {points where the kit is 0 are left out and counted} {
    compare::ratios [liberty_table {0.1 0.4} {} {{2 3}}] [liberty_table {0.1 0.4} {} {{1 0}}] table
} {2.0 1}

test compare-ratios-other-point {an index point that differs fails} {
    error_of compare::ratios [liberty_table {0.1 0.5} {} {{2 3}}] [liberty_table {0.1 0.4} {} {{1 2}}] table
} "compare: table has index_1 {0.1 0.5} in ours but {0.1 0.4} in the kit; points are compared only on the kit's own index"

test compare-ratios-one-point-more {an index one point longer fails} {
    error_of compare::ratios [liberty_table {0.1} {1 2 3} {{2 3 4}}] [liberty_table {0.1} {1 2} {{1 2}}] table
} "compare: table has index_2 {1 2 3} in ours but {1 2} in the kit; points are compared only on the kit's own index"

test compare-ratio-kit-zero {a single kit value of 0 fails} {
    error_of compare::ratio 2 0 capacitance
} "compare: capacitance of the kit is 0, so ours/kit has no value"

# the tiny case, its ratios worked out from the fixtures
test compare-section {ratios of the tiny inverter against the kit one} {
    join [lrange [split [compare::section $::ours $::kit ours_inv inv typ] \n] 4 end] \n
} [join {
    {| quantity | arc or pin | points | median ours/kit | least | greatest |}
    {|---|---|---:|---:|---:|---:|}
    {| cell_rise | A to Y | 4 | 2.000 | 1.000 | 4.000 |}
    {| cell_fall | A to Y | 4 | 2.000 | 2.000 | 2.000 |}
    {| rise_transition | A to Y | only in the kit | | | |}
    {| fall_transition | A to Y | only in ours | | | |}
    {| rise_power | A to Y | 4 | 2.000 | 2.000 | 2.000 |}
    {| fall_power | A to Y | 4 | 0.500 | 0.500 | 0.500 |}
    {| rise_power plus fall_power | A to Y | 4 | 1.250 | 1.250 | 1.250 |}
    {| internal_power | A to Y when !A | only in ours | | | |}
    {| rise_capacitance | A | 1 | 3.000 | 3.000 | 3.000 |}
    {| fall_capacitance | A | 1 | 0.500 | 0.500 | 0.500 |}
    {| cell_leakage_power | cell | 1 | 2.000 | 2.000 | 2.000 |}
} \n]

test compare-header {the header names both files and the corner} {
    lrange [split [compare::section $::ours $::kit ours_inv inv typ] \n] 0 2
} {{## ours_inv against inv at typ} {} {Ours `ours.lib` (library ours), kit `kit.lib` (library kit), corner typ, both at 1.2 V and 25 C.}}

test compare-pooled {the conditions of one arc are pooled} {
    lsearch -inline -index 0 [compare::rows $::ours $::ours ours_inv ours_inv] rise_power
} {rise_power {A to Y (2 conditions)} 8 1.0 1.0 1.0 {}}

test compare-pooled-partly {a table some conditions lack is said} {
    lsearch -inline -index 0 [compare::rows $::ours [libread::load [liberty_case conditions]] \
        ours_inv ours_inv] fall_power
} {fall_power {A to Y (2 conditions)} 4 1.0 1.0 1.0 {only in the kit for 1 of 2 conditions}}

test compare-kit-zero-single {a single kit value of 0 is left out and said} {
    compare::single_row cell_leakage_power cell 2.0 0
} {cell_leakage_power cell 0 {} {} {} {1 at kit 0 left out}}

test compare-other-index {a table on another index fails} {
    error_of compare::section [libread::load [liberty_case other_index]] $::kit ours_inv inv typ
} "compare: cell_rise of A to Y has index_2 {0.01 0.06} in ours but {0.01 0.05} in the kit; points are compared only on the kit's own index"

test compare-other-voltage {libraries at different voltages fail} {
    error_of compare::section [with_attribute $::ours nom_voltage 1.08] $::kit ours_inv inv typ
} "compare: nom_voltage is '1.08' in ours but '1.2' in the kit"

test compare-other-unit {libraries in different time units fail} {
    error_of compare::section $::ours [with_attribute $::kit time_unit 1ps] ours_inv inv typ
} "compare: time_unit is '1ns' in ours but '1ps' in the kit"

test compare-watts {leakage power units in watts} {
    lmap unit {1nW 1pW 10uW 1W} {format %g [compare::watts $unit]}
} {1e-09 1e-12 1e-05 1}

test compare-watts-garbled {a leakage power unit that is no power fails} {
    error_of compare::watts 1ns
} "compare: leakage_power_unit '1ns' is not a power unit"

test compare-missing-arc {an arc of the kit missing from ours fails} {
    error_of compare::rows $::kit $::ours inv ours_inv
} "compare: ours has 0 internal_power groups for A to Y when !A, the kit one at [liberty_case ours]:42"

test compare-garbled-number {a capacitance or leakage that is no number fails} {
    error_of compare::number [dict create type cell name inv file f.lib line 3 \
        attributes {cell_leakage_power 4O} groups {}] cell_leakage_power
} "compare: f.lib:3: cell_leakage_power is '4O', not a number"

test compare-missing-cell {a cell missing from ours fails} {
    error_of compare::section $::ours $::kit inv inv typ
} "libread: [liberty_case ours]:3: library (ours) has no cell inv"

test compare-no-corner {an empty corner fails} {
    error_of compare::section $::ours $::kit ours_inv inv ""
} "compare: no corner given"

test compare-command {the command prints the section} {
    exec [info nameofexecutable] [file join [file dirname $::ibcel_tests::here] char compare.tcl] \
        [liberty_case ours] [liberty_case kit] ours_inv inv typ
} [compare::section $::ours $::kit ours_inv inv typ]

test compare-command-missing-file {the command fails on a missing file} {
    list [catch {exec [info nameofexecutable] \
        [file join [file dirname $::ibcel_tests::here] char compare.tcl] \
        [liberty_case absent] [liberty_case kit] ours_inv inv typ} message] $message
} [list 1 "libread: [liberty_case absent]: no such file"]
