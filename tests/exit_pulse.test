package require tcltest 2
namespace import -force tcltest::*

source [file join [file dirname $::ibcel_tests::here] studies exit pulse.tcl]
set ::pulse_cases [file join $::ibcel_tests::here cases exit_pulse]
set ::pulse_corner {name tt process tt vdd 1.2 temp 25 vbias 0.7 section mos_tt}

proc pulse_liberty {name} {
    pulse::liberty [file join $::pulse_cases $name.lib] dr2cmos_1
}

proc pulse_searches {} {
    pulse::searches $::pulse_corner [pulse_liberty ours] none.spice {A A_N CLK Q VDD VSS} \
        [file join [tcltest::temporaryDirectory] exit_pulse]
}

# A stand-in cell: it captures a value once the pulse reaches the boundary
# of that value and Q load (s), so neither the gate nor the search runs
# ngspice.
namespace eval ::pulse_stub {
    variable boundary
}
proc pulse_stubbed {boundaries script} {
    rename ::flipflop::deck ::flipflop::deck_real
    rename ::flipflop::results ::flipflop::results_real
    rename ::sim::run ::sim::run_real
    rename ::sim::prepare ::sim::prepare_real
    set ::pulse_stub::boundary $boundaries
    proc ::flipflop::deck {search offsets} {
        set edge [dict get $search edge]
        set wanted [expr {$edge eq "rise"}]
        set ends {}
        foreach point [dict get $search points] offset $offsets {
            set boundary [dict get $::pulse_stub::boundary $edge [dict get $point load]]
            lappend ends [expr {$offset >= $boundary ? $wanted : !$wanted}]
        }
        return [list $ends [lrepeat [llength $offsets] $wanted]]
    }
    proc ::sim::prepare {folder text} {
        set ::pulse_stub::ends($folder) $text
    }
    proc ::sim::run {jobs workers} {}
    proc ::flipflop::results {path count vdd} {
        return $::pulse_stub::ends([file dirname $path])
    }
    set status [catch {uplevel 1 $script} result]
    rename ::flipflop::deck {}
    rename ::flipflop::results {}
    rename ::sim::run {}
    rename ::sim::prepare {}
    rename ::flipflop::deck_real ::flipflop::deck
    rename ::flipflop::results_real ::flipflop::results
    rename ::sim::run_real ::sim::run
    rename ::sim::prepare_real ::sim::prepare
    return -code $status $result
}

# rows of the stand-in cell, with the same boundary at every load but the
# one at 0.3 pF
proc pulse_rows {rise fall {rise_far ""} {fall_far ""}} {
    if {$rise_far eq ""} {set rise_far $rise}
    if {$fall_far eq ""} {set fall_far $fall}
    set boundaries [dict create \
        rise [dict create 0.001 $rise 0.1 $rise 0.3 $rise_far] \
        fall [dict create 0.001 $fall 0.1 $fall 0.3 $fall_far]]
    pulse_stubbed $boundaries {
        set searches [pulse_searches]
        set captured [pulse::at_liberty $searches [pulse_liberty ours] 1]
        set searches [flipflop::run $searches 1 mark]
    }
    return [pulse::rows $searches $captured]
}

# what the Liberty gives
test pulse-liberty {Q's loads up to max_capacitance, the high pulses and the slower CLK to Q edge} {
    set figures [pulse_liberty ours]
    list [dict get $figures loads] [dict get $figures slews] [dict get $figures pulses] \
        [dict get $figures delays 0.0186 0.3] [dict get $figures delays 0.3 0.1]
} {{0.001 0.1 0.3} {0.0186 0.3} {0.2 0.3} 3.5 1.1}

test pulse-liberty-inside {loads past max_capacitance are left out} {
    dict get [pulse_liberty inside] loads
} {0.001 0.1}

test pulse-liberty-past {a max_capacitance past the CLK to Q tables fails} {
    catch {pulse_liberty past} message
    string match "pulse: *past.lib: the CLK to Q tables of dr2cmos_1 stop at 0.3 pF, below max_capacitance 0.4 pF" $message
} 1

test pulse-liberty-no-pulse {a cell without min_pulse_width fails} {
    catch {pulse_liberty no_pulse} message
    string match "*has no min_pulse_width timing related to CLK" $message
} 1

test pulse-liberty-garbled {a garbled number fails} {
    catch {pulse_liberty garbled} message
    string match "*'0.3x', not a number" $message
} 1

test pulse-liberty-missing {a missing Liberty fails} {
    catch {pulse_liberty none} message
    string match "pulse: cannot read the Liberty *none.lib" $message
} 1

# searches
test pulse-searches {both values over every CLK slew and Q load, Q read 1 ns plus twice CLK to Q after CLK falls} {
    set searches [pulse_searches]
    set point [lindex [dict get [lindex $searches 0] points] 2]
    list [lmap search $searches {dict get $search name}] [lmap search $searches {llength [dict get $search points]}] \
        [dict get $point clock_slew] [dict get $point load] [format %.1f [expr {[dict get $point settle] * 1e9}]]
} {{pulse_high_rise pulse_high_fall} {6 6} 0.0186 0.3 8.0}

test pulse-trial-load {a trial puts the point's own load on Q, in farads} {
    set search [lindex [pulse_searches] 0]
    set trial [flipflop::trial $search [lindex [dict get $search points] 2] 0.5e-9]
    list [dict get $trial params load] [format %.2f [expr {[dict get $trial stop] * 1e9}]]
} {3e-13 10.03}

test pulse-fall-sources {the search of a 0 holds the pair at 0 and starts from a Q of 1} {
    set plan [flipflop::sources [lindex [pulse_searches] 1]]
    list [dict get $plan sources A] [dict get $plan sources A_N] [dict get $plan wanted] [dict get $plan old]
} {{dc 0} {dc 1.2} 0 1}

# the gate at the Liberty's pulse, just inside and just past
test pulse-gate-at-boundary {a cell that captures exactly at the Liberty's pulse holds} {
    set rows [pulse_rows 0.2e-9 0.2e-9]
    list [pulse::misses $rows] [llength $rows]
} {0 6}

test pulse-gate-inside {a cell that captures 1 ps before the Liberty's pulse holds at every point} {
    pulse::misses [pulse_rows 0.199e-9 0.199e-9]
} 0

test pulse-gate-past {a cell that needs 1 ps more than the Liberty's pulse misses} {
    set rows [pulse_rows 0.201e-9 0.199e-9]
    lmap row $rows {lindex $row 4}
} {0 0 0 1 1 1}

test pulse-gate-either-value {a point lost for a 0 alone or for a 1 alone misses, in both orders} {
    list [pulse::misses [pulse_rows 0.199e-9 0.199e-9 0.199e-9 0.35e-9]] \
        [pulse::misses [pulse_rows 0.199e-9 0.199e-9 0.35e-9 0.199e-9]]
} {2 2}

# the least pulse
test pulse-search-least {the least pulse is found within 4 ps above the boundary} {
    set rows [pulse_rows 0.123e-9 0.0871e-9]
    lassign [lindex $rows 0] slew load one zero
    list [expr {$one >= 0.123 && $one - 0.123 < 0.004}] [expr {$zero >= 0.0871 && $zero - 0.0871 < 0.004}]
} {1 1}

test pulse-search-open {a point that does not capture within the range is left open and reported as over it} {
    set rows [pulse_rows 0.1e-9 0.1e-9 4.001e-9]
    set row [lsearch -inline -exact -index 1 -real $rows 0.3]
    list [lindex $row 2] [lindex $row 4] [pulse::greatest $rows] [pulse::ps [pulse::greatest $rows]]
} {{} 0 {} {over 4000}}

test pulse-greatest-order {the greatest least pulse is found in either column and row order} {
    list [pulse::greatest {{0.0186 0.001 0.2 0.5 1} {0.0186 0.1 0.3 0.1 1}}] \
        [pulse::greatest {{0.0186 0.001 0.5 0.2 1} {0.0186 0.1 0.1 0.3 1}}] \
        [pulse::greatest {{0.0186 0.001 0.3 0.1 1} {0.0186 0.1 0.2 0.5 1}}]
} {0.5 0.5 0.5}

test pulse-far-end-error {the characteriser's searches still stop at a far end that does not capture} {
    set boundaries [dict create rise {0.001 1e-9 0.1 1e-9 0.3 5e-9} fall {0.001 1e-9 0.1 1e-9 0.3 1e-9}]
    catch {pulse_stubbed $boundaries {flipflop::run [pulse_searches] 1}} message
    string match "flipflop: dr2cmos_1 pulse_high_rise does not capture at 4 ns, the end of its range*" $message
} 1

test pulse-far-unknown {an unknown FAR is refused} {
    catch {flipflop::run {} 1 skip} message
    set message
} {flipflop: FAR must be error or mark, got 'skip'}

# verdict against the pending list
test pulse-verdict-unlisted {a corner that misses and is not listed fails} {
    pulse::verdict [dict create tt {{0.0186 0.001 0.2 0.2 1}} ss {{0.0186 0.001 0.4 0.3 0}}] {plan:exit:pulse/other}
} {{ss: dr2cmos_1 drops its sample at 1 points with a CLK-high pulse of the Liberty's min_pulse_width, and signoff/pending does not list plan:exit:pulse/ss}}

test pulse-verdict-listed-holds {a listed corner that holds fails too} {
    pulse::verdict [dict create tt {{0.0186 0.001 0.2 0.2 1}}] {plan:exit:pulse/tt}
} {{tt: dr2cmos_1 keeps its sample at every point, so plan:exit:pulse/tt must leave signoff/pending}}

test pulse-verdict-clean {a listed miss and an unlisted pass give no problem} {
    pulse::verdict [dict create tt {{0.0186 0.001 0.2 0.2 1}} ss {{0.0186 0.001 0.4 0.3 0}}] {plan:exit:pulse/ss}
} {}

test pulse-arguments {an argument without a corner is refused} {
    catch {pulse::main {report.md build/lib/x.lib}} message
    set message
} {pulse: 'build/lib/x.lib' must read CORNER=LIBERTY}

test pulse-arguments-corner {an unknown corner is refused} {
    catch {pulse::main {report.md nokit=build/lib/x.lib}} message
    set message
} {char: unknown corner 'nokit' (known: tt, ss)}
