#!/usr/bin/env tclsh
# Least CLK-high pulse of dr2cmos_1 at every Q load of its Liberty up to
# max_capacitance, at each corner. Every point is first tried at the
# Liberty's own min_pulse_width, which must capture both values, and then
# bisected for the least pulse that does, with Q read long after CLK falls.
#
#   tclsh studies/exit/pulse.tcl REPORT.md CORNER=LIBERTY ...

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root char char.tcl]
source [file join $root char libread.tcl]
source [file join $root char rule.tcl]

namespace eval pulse {
    variable root $::root
    variable command "make exit-pulse"
    variable cell dr2cmos_1
    variable pending [file join $::root signoff pending]

    # bisection range, s: 4 ns in 10 halvings is 3.9 ps
    variable range 4.0e-9

    # Q is read this long after CLK falls, plus twice the Liberty's CLK to
    # Q delay at the point's load
    variable settle 1.0e-9
}

# pending key of a corner's miss
proc pulse::key {corner} {
    return plan:exit:pulse/$corner
}

# What the Liberty says of the cell: Q's max_capacitance, the loads of the
# CLK to Q tables up to it, the high pulse at each CLK slew, and the slower
# CLK to Q edge at each {slew load}.
proc pulse::liberty {path cell} {
    if {![file readable $path]} {
        error "pulse: cannot read the Liberty $path"
    }
    set library [libread::load $path]
    set group [libread::cell $library $cell]
    set names [flipflop::parse $cell [char::timing $cell]]
    set clock [dict get $names clock]
    set output [dict get $names output]

    set pin [libread::pin $group $output]
    set most [libread::attribute $pin max_capacitance]
    if {![string is double -strict $most] || $most <= 0} {
        error "pulse: $path: $output of $cell has max_capacitance '$most'"
    }
    set timing [libread::timing $pin $clock rising_edge]
    if {[llength $timing] != 1} {
        error "pulse: $path: $output of $cell has [llength $timing] rising_edge arcs from $clock"
    }
    set rise [libread::table [lindex $timing 0] cell_rise]
    set fall [libread::table [lindex $timing 0] cell_fall]
    set loads [dict get $rise index_2]
    if {$loads ne [dict get $fall index_2] || [dict get $rise index_1] ne [dict get $fall index_1]} {
        error "pulse: $path: the CLK to Q rise and fall tables of $cell have different indices"
    }
    if {[lindex $loads end] < $most * (1 - 1e-6)} {
        error "pulse: $path: the CLK to Q tables of $cell stop at [lindex $loads end] pF, below max_capacitance $most pF"
    }
    set used {}
    foreach load $loads {
        if {$load <= $most * (1 + 1e-6)} {
            lappend used $load
        }
    }

    set widths [libread::timing [libread::pin $group $clock] $clock min_pulse_width]
    if {[llength $widths] != 1} {
        error "pulse: $path: $clock of $cell has [llength $widths] min_pulse_width groups"
    }
    set high [libread::table [lindex $widths 0] rise_constraint]
    set slews [dict get $high index_1]
    set pulses [lindex [dict get $high values] 0]

    # slower CLK to Q edge at each point
    set delays {}
    foreach slew $slews {
        set row [row_at [dict get $rise index_1] $slew]
        foreach load $used {
            set column [lsearch -exact -real $loads $load]
            set delay [expr {max([lindex [dict get $rise values] $row $column], [lindex [dict get $fall values] $row $column])}]
            dict set delays $slew $load $delay
        }
    }
    return [dict create max_capacitance $most loads $used slews $slews pulses $pulses delays $delays]
}

# row of the first point of INDEX at or above VALUE, or the last row
proc pulse::row_at {index value} {
    set number 0
    foreach point $index {
        if {$point >= $value * (1 - 1e-6)} {
            return $number
        }
        incr number
    }
    return [expr {$number - 1}]
}

# Searches of one corner: a high pulse that captures a 1 and one that
# captures a 0, each over every {slew load}, starting from the far end
proc pulse::searches {corner figures netlist ports folder} {
    variable cell
    variable range
    variable settle
    set names [flipflop::parse $cell [char::timing $cell]]
    set result {}
    foreach edge {rise fall} {
        set points {}
        foreach slew [dict get $figures slews] {
            foreach load [dict get $figures loads] {
                set delay [dict get $figures delays $slew $load]
                lappend points [dict create clock_slew $slew load $load \
                    settle [expr {$settle + 2 * $delay * 1e-9}] captures $range fails 0.0]
            }
        }
        lappend result [dict create name pulse_high_$edge kind pulse_high edge $edge cell $cell \
            names $names corner $corner netlist $netlist ports $ports points $points \
            folder [file join $folder [dict get $corner name] $edge]]
    }
    return $result
}

# the Liberty's high pulse at each point of a search, s
proc pulse::liberty_offsets {search figures} {
    set result {}
    foreach point [dict get $search points] {
        set index [lsearch -exact -real [dict get $figures slews] [dict get $point clock_slew]]
        lappend result [expr {[lindex [dict get $figures pulses] $index] * 1e-9}]
    }
    return $result
}

# One deck per search at the Liberty's pulse; for each search a list of
# 1 (captured) or 0, in point order
proc pulse::at_liberty {searches figures workers} {
    set offsets [lmap search $searches {liberty_offsets $search $figures}]
    return [lmap ends [flipflop::trials $searches $offsets liberty $workers] {
        lmap end $ends {expr {[lindex $end 0] eq [lindex $end 1]}}
    }]
}

# Rows of one corner, one per {slew load}: the least pulse that captures a
# 1 and a 0 (ns, or "" where the far end did not capture), and whether the
# Liberty's pulse captured both.
proc pulse::rows {searches captured} {
    set table {}
    foreach search $searches held $captured {
        set edge [dict get $search edge]
        foreach point [dict get $search points] ok $held {
            set key [list [dict get $point clock_slew] [dict get $point load]]
            set least [expr {[dict exists $point open] ? "" : [dict get $point captures] * 1e9}]
            dict set table $key $edge $least
            if {![dict exists $table $key holds]} {
                dict set table $key holds 1
            }
            if {!$ok} {
                dict set table $key holds 0
            }
        }
    }
    set rows {}
    dict for {key value} $table {
        lassign $key slew load
        lappend rows [list $slew $load [dict get $value rise] [dict get $value fall] [dict get $value holds]]
    }
    return $rows
}

# the greatest least pulse of a corner's rows, ns, or "" when a point never
# captured within the range
proc pulse::greatest {rows} {
    set result 0.0
    foreach row $rows {
        foreach least [lrange $row 2 3] {
            if {$least eq ""} {
                return ""
            }
            set result [expr {max($result, $least)}]
        }
    }
    return $result
}

proc pulse::misses {rows} {
    return [llength [lsearch -all -index 4 -exact $rows 0]]
}

# Verdict of all corners against the pending list: a corner that misses
# must be listed, and a listed corner must miss.
proc pulse::verdict {results listed} {
    set problems {}
    dict for {corner rows} $results {
        set missed [misses $rows]
        set key [key $corner]
        if {$missed && $key ni $listed} {
            lappend problems "$corner: dr2cmos_1 drops its sample at $missed points with a CLK-high pulse of the Liberty's min_pulse_width, and signoff/pending does not list $key"
        } elseif {!$missed && $key in $listed} {
            lappend problems "$corner: dr2cmos_1 keeps its sample at every point, so $key must leave signoff/pending"
        }
    }
    return $problems
}

proc pulse::ps {value} {
    if {$value eq ""} {
        return "over [expr {round($pulse::range * 1e12)}]"
    }
    return [expr {round($value * 1000)}]
}

proc pulse::report {results figures corners} {
    variable command
    variable cell
    variable range
    set lines [list "# Least CLK-high pulse of dr2cmos_1" "" \
        "Written by `$command` (`studies/exit/pulse.tcl`) from ngspice runs on the netlist of `signoff extract signoff/ibcel.toml $cell` and the Liberty that `make lib` writes for each corner." "" \
        "The pair is held at a legal value while CLK rises from a Q of the other value (a nodeset) and stays high for the pulse, with a straight ramp of the table's slew at both edges. Q carries one of the Liberty's own loads up to its `max_capacitance` and is read once CLK has fallen and twice the Liberty's CLK to Q delay has passed, plus 1 ns. Each point is first run with the Liberty's `min_pulse_width`, which must capture both values, and then bisected between 0 and [expr {round($range * 1e9)}] ns for the least pulse that does, to within 4 ps. The table gives that least pulse for a 1 and for a 0, in ps, and marks a point where the Liberty's pulse lost a value."]
    foreach corner $corners {
        set rows [dict get $results $corner]
        set liberty [dict get $figures $corner]
        set slews [dict get $liberty slews]
        lappend lines "" "## [dict get [char::corner $corner] name], [dict get [char::corner $corner] vdd] V, [dict get [char::corner $corner] temp] C" "" \
            "| Q load (fF) | [join [lmap slew $slews {format "CLK slew %g ps" [expr {$slew * 1000}]}] { | }] |" \
            "|---:|[string repeat ---:| [llength $slews]]" \
            "| Liberty min_pulse_width | [join [lmap value [dict get $liberty pulses] {ps $value}] { | }] |"
        foreach load [dict get $liberty loads] {
            set cells {}
            foreach slew $slews {
                set row [lsearch -inline -exact -index 1 -real [lsearch -all -inline -exact -index 0 -real $rows $slew] $load]
                lassign $row - - one zero holds
                set text "[ps $one] / [ps $zero]"
                if {!$holds} {
                    append text ", lost"
                }
                lappend cells $text
            }
            lappend lines "| [format %g [expr {$load * 1000}]] | [join $cells { | }] |"
        }
        set missed [misses $rows]
        set greatest [greatest $rows]
        lappend lines "" [expr {$missed
            ? "At $corner the Liberty's pulse lost a value at $missed of [llength $rows] points, and the longest least pulse is [ps $greatest] ps."
            : "At $corner the Liberty's pulse kept both values at every point, and the longest least pulse is [ps $greatest] ps."}]
    }
    return [join $lines \n]\n
}

proc pulse::main {arguments} {
    variable root
    variable cell
    variable pending
    if {[llength $arguments] < 2} {
        error "usage: tclsh studies/exit/pulse.tcl REPORT.md CORNER=LIBERTY ..."
    }
    set output [lindex $arguments 0]
    set libraries {}
    foreach argument [lrange $arguments 1 end] {
        if {![regexp {^(\w+)=(.+)$} $argument -> corner path]} {
            error "pulse: '$argument' must read CORNER=LIBERTY"
        }
        char::corner $corner
        dict set libraries $corner $path
    }
    ibcel::load_families
    set netlist [file join $root build extracted $cell.spice]
    if {![file readable $netlist]} {
        error "pulse: no $netlist; run signoff extract signoff/ibcel.toml $cell first"
    }
    set listed [rule::listed $pending]
    set ports [sim::ports $netlist $cell]
    set workers [char::nproc]
    set started [clock seconds]

    set results {}
    set figures {}
    dict for {name path} $libraries {
        set corner [char::corner $name]
        set liberty [liberty $path $cell]
        dict set figures $name $liberty
        set searches [searches $corner $liberty $netlist $ports [file join $root build exit_pulse]]
        puts "pulse: $name, [llength [dict get $liberty loads]] loads by [llength [dict get $liberty slews]] CLK slews, both values"
        set captured [at_liberty $searches $liberty $workers]
        set searches [flipflop::run $searches $workers mark]
        dict set results $name [rows $searches $captured]
        puts "pulse: $name done, [misses [dict get $results $name]] points lost a value at the Liberty's pulse"
    }

    set channel [open $output.part w]
    puts -nonewline $channel [report $results $figures [dict keys $libraries]]
    close $channel
    file rename -force $output.part $output
    puts "pulse: $output written in [expr {[clock seconds] - $started}] s"

    set problems [verdict $results $listed]
    if {[llength $problems]} {
        error [join $problems \n]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pulse::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
