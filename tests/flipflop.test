namespace import -force tcltest::*

if {![namespace exists ::flipflop]} {
    source [file join [file dirname $::ibcel_tests::here] char char.tcl]
}
set ::flipflop_cases [file join $::ibcel_tests::here cases flipflop]

proc flipflop_corner {} {
    return [dict create name tt process tt vdd 1.2 temp 25 vbias 0.7 section mos_tt]
}

proc flipflop_searches {} {
    flipflop::searches dr2cmos_1 {flipflop CLK Q {A A_N}} [flipflop_corner] none.spice \
        {A A_N CLK Q VDD VSS} [file join [tcltest::temporaryDirectory] flipflop]
}

# timing line
test flipflop-parse {the timing line names the clock, the output and the pair} {
    flipflop::parse dr2cmos_1 {flipflop CLK Q {A A_N}}
} {clock CLK output Q data A data_n A_N state {} state_n {}}

test flipflop-parse-no-pair {a timing line without the pair is refused} {
    catch {flipflop::parse dr2cmos_1 {flipflop CLK Q A}} message
    set message
} {flipflop: dr2cmos_1 timing must read 'flipflop CLOCK OUTPUT {DATA DATA_N} ?{STATE STATE_N}?', got 'flipflop CLK Q A'}

test flipflop-parse-state {the timing line may name the state nodes inside the cell} {
    dict get [flipflop::parse dr2cmos_1 {flipflop CLK Q {A A_N} {LATCH LATCH_N}}] state_n
} LATCH_N

test flipflop-parse-half-state {a state without its partner is refused} {
    catch {flipflop::parse dr2cmos_1 {flipflop CLK Q {A A_N} LATCH}} message
    string match "flipflop: dr2cmos_1 timing must read*" $message
} 1

test flipflop-nodeset {a start from a Q of 1 sets the output, the state node and its partner} {
    list [flipflop::nodeset [flipflop::parse dr2cmos_1 {flipflop CLK Q {A A_N} {LATCH LATCH_N}}] 1 1.2] \
        [flipflop::nodeset [flipflop::parse dr2cmos_1 {flipflop CLK Q {A A_N}}] 0 1.2]
} {{Q 1.2 xdut.LATCH 1.2 xdut.LATCH_N 0} {Q 0}}

test flipflop-deck-nodeset {a search deck starts the state nodes from the old value} {
    set search [lindex [flipflop::searches dr2cmos_1 {flipflop CLK Q {A A_N} {LATCH LATCH_N}} [flipflop_corner] none.spice \
        {A A_N CLK Q VDD VSS} [file join [tcltest::temporaryDirectory] flipflop]] 0]
    join [lsearch -all -inline [split [lindex [flipflop::deck $search [lrepeat 16 0.1e-9]] 0] \n] .nodeset*] |
} {.nodeset v(q)=0|.nodeset v(xdut.latch)=0|.nodeset v(xdut.latch_n)=1.2}

# searches
test flipflop-searches {eight searches: setup and hold of each edge, and both pulses for each value} {
    lmap search [flipflop_searches] {dict get $search name}
} {setup_rise setup_fall hold_rise hold_fall pulse_high_rise pulse_high_fall pulse_low_rise pulse_low_fall}

test flipflop-search-points {a constraint table has 4 by 4 points, a pulse table 4} {
    lmap search [flipflop_searches] {llength [dict get $search points]}
} {16 16 16 16 4 4 4 4}

test flipflop-pulse-low-sources {the low pulse of a 0 evaluates a 1 first and then moves the pair to 0} {
    set plan [flipflop::sources [lindex [flipflop_searches] 7]]
    list [dict get $plan sources A] [dict get $plan sources A_N] [dict get $plan wanted] [dict get $plan old]
} {{pwl(0 1.2 {f1 + 0.3n} 1.2 {f1 + 0.35n} 0)} {pwl(0 0 {f1 + 0.3n} 0 {f1 + 0.35n} 1.2)} 0 1}

# trial sources
test flipflop-setup-rise-sources {setup of a rise: A rises before CLK, Q must end at 1} {
    set search [lindex [flipflop_searches] 0]
    set plan [flipflop::sources $search]
    list [dict get $plan sources A] [dict get $plan sources A_N] [dict get $plan wanted] [dict get $plan old]
} {{pwl(0 0 {d0} 0 {d1} 1.2)} {pwl(0 1.2 {d0} 1.2 {d1} 0)} 1 0}

test flipflop-hold-rise-sources {hold of a rise: A rises after CLK, Q must keep 0} {
    set search [lindex [flipflop_searches] 2]
    set plan [flipflop::sources $search]
    list [dict get $plan sources A] [dict get $plan wanted] [dict get $plan old]
} {{pwl(0 0 {d0} 0 {d1} 1.2)} 0 1}

test flipflop-setup-times {a setup offset of 50 ps puts the data's 50 % point 50 ps before CLK's} {
    set search [lindex [flipflop_searches] 0]
    set point [dict create data_slew 0.06 clock_slew 0.0186]
    set params [dict get [flipflop::trial $search $point 50e-12] params]
    set data [expr {([dict get $params d0] + [dict get $params d1]) / 2}]
    set clock [expr {([dict get $params c0] + [dict get $params c1]) / 2}]
    list [format %.1f [expr {($clock - $data) * 1e12}]] [format %.1f [expr {([dict get $params d1] - [dict get $params d0]) * 1e12}]]
} {50.0 100.0}

test flipflop-hold-times {a hold offset of 50 ps puts the data's 50 % point 50 ps after CLK's} {
    set search [lindex [flipflop_searches] 2]
    set point [dict create data_slew 0.06 clock_slew 0.0186]
    set params [dict get [flipflop::trial $search $point 50e-12] params]
    set data [expr {([dict get $params d0] + [dict get $params d1]) / 2}]
    set clock [expr {([dict get $params c0] + [dict get $params c1]) / 2}]
    format %.1f [expr {($data - $clock) * 1e12}]
} 50.0

test flipflop-pulse-wide {a high pulse wider than the ramp reaches VDD, 50 % to 50 % as asked} {
    set search [lindex [flipflop_searches] 4]
    set params [dict get [flipflop::trial $search [dict create clock_slew 0.06] 200e-12] params]
    set ramp [expr {[dict get $params c1] - [dict get $params c0]}]
    set width [expr {([dict get $params c2] + [dict get $params c3]) / 2 - ([dict get $params c0] + [dict get $params c1]) / 2}]
    list [format %.1f [expr {$ramp * 1e12}]] [format %.1f [expr {$width * 1e12}]] [dict get $params peak]
} {100.0 200.0 1.2}

test flipflop-pulse-triangle {a high pulse narrower than the ramp is a triangle that crosses 50 % that far apart} {
    set search [lindex [flipflop_searches] 4]
    set params [dict get [flipflop::trial $search [dict create clock_slew 0.06] 50e-12] params]
    set peak [dict get $params peak]
    set c0 [dict get $params c0]
    set c1 [dict get $params c1]
    set c3 [dict get $params c3]
    # 50 % on each straight side
    set up [expr {$c0 + ($c1 - $c0) * 0.6 / $peak}]
    set down [expr {$c1 + ($c3 - $c1) * (1 - 0.6 / $peak)}]
    list [format %.3f $peak] [format %.1f [expr {($down - $up) * 1e12}]]
} {0.900 50.0}

test flipflop-pulse-low-triangle {a low pulse narrower than the ramp dips to the level that a high one peaks at, mirrored} {
    set search [lindex [flipflop_searches] 6]
    set params [dict get [flipflop::trial $search [dict create clock_slew 0.06] 50e-12] params]
    format %.3f [dict get $params trough]
} 0.300

# results of a step
test flipflop-results {end levels within 10 % of a rail are 1 and 0, others undecided} {
    flipflop::results [file join $::flipflop_cases step.txt] 3 1.2
} {1 0 undecided}

test flipflop-results-margin {ends 0.1 % inside the 10 % margin are levels, 0.1 % outside undecided} {
    flipflop::results [file join $::flipflop_cases margin.txt] 4 1.2
} {1 0 undecided undecided}

test flipflop-results-missing-point {a log without one of the points fails} {
    catch {flipflop::results [file join $::flipflop_cases step.txt] 4 1.2} message
    set message
} "flipflop: [file join $::flipflop_cases step.txt] has no end level of point 3"

test flipflop-results-garbled {a point that printed no number fails} {
    catch {flipflop::results [file join $::flipflop_cases garbled.txt] 1 1.2} message
    string match "*point 0 printed 'end_0 = nan'" $message
} 1

test flipflop-results-no-log {a missing log fails} {
    catch {flipflop::results [file join $::flipflop_cases none.txt] 1 1.2} message
    string match "flipflop: no ngspice log at *" $message
} 1

# search with a stand-in cell: it captures from a boundary on, so the search
# needs no ngspice
namespace eval ::flipflop_stub {
    variable boundary
}
proc flipflop_stubbed {boundaries script} {
    rename ::flipflop::deck ::flipflop::deck_real
    rename ::flipflop::results ::flipflop::results_real
    rename ::sim::run ::sim::run_real
    rename ::sim::prepare ::sim::prepare_real
    set ::flipflop_stub::boundary $boundaries
    proc ::flipflop::deck {search offsets} {
        set boundary [dict get $::flipflop_stub::boundary [dict get $search name]]
        set ends [lmap offset $offsets {expr {$offset >= $boundary ? 1 : 0}}]
        return [list $ends [lrepeat [llength $offsets] 1]]
    }
    proc ::sim::prepare {folder text} {
        set ::flipflop_stub::ends($folder) $text
    }
    proc ::sim::run {jobs workers} {}
    proc ::flipflop::results {path count vdd} {
        return $::flipflop_stub::ends([file dirname $path])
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

proc flipflop_boundaries {setup hold pulse {pulse_zero ""}} {
    if {$pulse_zero eq ""} {
        set pulse_zero $pulse
    }
    return [dict create setup_rise $setup setup_fall $setup hold_rise $hold hold_fall $hold \
        pulse_high_rise $pulse pulse_high_fall $pulse_zero pulse_low_rise $pulse pulse_low_fall $pulse_zero]
}

test flipflop-search-converges {every table ends within 1 ps above the boundary, on the side that captures} {
    flipflop_stubbed [flipflop_boundaries -46e-12 56e-12 123e-12] {
        set tables [flipflop::constraints [flipflop::run [flipflop_searches] 1]]
    }
    set result {}
    foreach {name boundary} {setup_rise -0.046 hold_fall 0.056 pulse_high 0.123} {
        set value [lindex [dict get $tables $name values] 0 0]
        lappend result [expr {$value >= $boundary && $value - $boundary < 0.001}]
    }
    set result
} {1 1 1}

test flipflop-pulse-longer {a pulse table takes the longer of a 1 and a 0, in both orders} {
    set result {}
    foreach {one zero} {123e-12 167e-12 167e-12 123e-12} {
        flipflop_stubbed [flipflop_boundaries -46e-12 56e-12 $one $zero] {
            set tables [flipflop::constraints [flipflop::run [flipflop_searches] 1]]
        }
        foreach name {pulse_high pulse_low} {
            set value [lindex [dict get $tables $name values] 0 0]
            lappend result [expr {$value >= 0.167 && $value - 0.167 < 0.001}]
        }
    }
    list $result [lsort [dict keys $tables]]
} {{1 1 1 1} {hold_fall hold_rise pulse_high pulse_low setup_fall setup_rise}}

test flipflop-search-table-shape {a constraint table is 4 rows by 4, over data and clock slews} {
    flipflop_stubbed [flipflop_boundaries -46e-12 56e-12 123e-12] {
        set tables [flipflop::constraints [flipflop::run [flipflop_searches] 1]]
    }
    set table [dict get $tables setup_rise]
    list [dict get $table index_1] [dict get $table index_2] [llength [dict get $table values]] [llength [lindex [dict get $table values] 0]] \
        [dict get $tables pulse_low index_2] [llength [lindex [dict get $tables pulse_low values] 0]]
} {{0.0186 0.1 0.3 0.7} {0.0186 0.08 0.2 0.3} 4 4 {} 4}

test flipflop-search-just-inside {a boundary 1 ps inside the end of the range is found} {
    flipflop_stubbed [flipflop_boundaries 0.499e-9 0 0.1e-9] {
        set tables [flipflop::constraints [flipflop::run [flipflop_searches] 1]]
    }
    expr {[lindex [dict get $tables setup_rise values] 0 0] >= 0.499}
} 1

test flipflop-search-past-range {a cell that still fails 1 ps past the end of the range stops the search} {
    catch {
        flipflop_stubbed [flipflop_boundaries 0.501e-9 0 0.1e-9] {
            flipflop::run [flipflop_searches] 1
        }
    } message
    string match "flipflop: dr2cmos_1 setup_rise does not capture at 0.5 ns, the end of its range*" $message
} 1

test flipflop-search-never-fails {a pulse that captures even at zero width stops the search} {
    catch {
        flipflop_stubbed [flipflop_boundaries 0 0 -1e-12] {
            flipflop::run [flipflop_searches] 1
        }
    } message
    string match "flipflop: dr2cmos_1 pulse_high_rise does not fail at 0 ns, the end of its range*" $message
} 1

test flipflop-constraints-missing {a flip-flop without its pulse tables has no Liberty} {
    catch {char::flipflop_pins [flipflop::parse dr2cmos_1 {flipflop CLK Q {A A_N}}] {} \
        [dict create setup_rise {} setup_fall {} hold_rise {} hold_fall {}]} message
    set message
} {char: no pulse_high constraint of the flip-flop}

test flipflop-partner-edges {the partner's rise constraint is the data pin's fall} {
    set tables [dict create setup_rise R setup_fall F hold_rise HR hold_fall HF pulse_high PH pulse_low PL]
    set pins [char::flipflop_pins [flipflop::parse dr2cmos_1 {flipflop CLK Q {A A_N}}] {} $tables]
    set arcs [dict get $pins A_N timing]
    list [dict get [lindex $arcs 0] type] [dict get [lindex $arcs 0] tables rise_constraint] \
        [dict get [lindex $arcs 1] type] [dict get [lindex $arcs 1] tables rise_constraint] \
        [dict get [lindex [dict get $pins A timing] 0] tables rise_constraint]
} {setup_rising F hold_rising HF R}

# Liberty of a flip-flop
test liberty-one-index {a table of one index writes index_1 alone} {
    set text [liberty::table 0 rise_constraint pulse [dict create index_1 {0.1 0.2} index_2 {} values {{0.3 0.4}}]]
    list [string match "*index_1*" $text] [string match "*index_2*" $text] [string match {*"0.3, 0.4"*} $text]
} {1 0 1}

test liberty-one-index-two-rows {a table of one index with two rows is refused} {
    catch {liberty::table 0 rise_constraint pulse [dict create index_1 {0.1 0.2} index_2 {} values {{0.3 0.4} {0.5 0.6}}]} message
    set message
} {liberty: rise_constraint table of one index has 2 rows}

test liberty-one-index-short {a table of one index short of a point is refused} {
    catch {liberty::table 0 rise_constraint pulse [dict create index_1 {0.1 0.2} index_2 {} values {{0.3}}]} message
    set message
} {liberty: rise_constraint table has a row of 1 values for 2 index_1 points}

test liberty-constraint-template {a constraint template is indexed by the constrained and the related transition, with no power template} {
    set text [liberty::templates [dict create check {{0.1 0.2} {0.3 0.4} constraint}]]
    list [string match "*variable_1 : constrained_pin_transition;*variable_2 : related_pin_transition;*" $text] \
        [string match "*power_lut_template*" $text]
} {1 0}

test liberty-pulse-template {a pulse template has one index} {
    set text [liberty::templates [dict create width {{0.1 0.2} {} pulse}]]
    list [string match "*variable_1 : constrained_pin_transition;*" $text] [string match "*index_2*" $text]
} {1 0}

test liberty-unknown-template {a template of an unknown kind is refused} {
    catch {liberty::templates [dict create width {{0.1 0.2} {} wide}]} message
    set message
} {liberty: template width has unknown kind 'wide'}

test liberty-ff-group {a flip-flop cell has its ff group} {
    set text [liberty::cell [dict create name ff_probe area 1 leakage {} pins {} \
        ff [dict create clocked_on CLK next_state A]]]
    string match {*ff (IQ, IQN) {*clocked_on : "CLK";*next_state : "A";*}*} $text
} 1

# Verilog model of a flip-flop from its Liberty
test specify-flipflop {an edge-sensitive path and one setuphold for each data pin} {
    source [file join [file dirname $::ibcel_tests::here] char libread.tcl]
    ibcel::specify ff_probe [libread::load [file join $::flipflop_cases ff_probe.lib]]
} {{(posedge CLK => (Q +: A)) = (0.1500, 0.1600);} {$setuphold(posedge CLK, A, -0.0400, 0.0600);} {$setuphold(posedge CLK, A_N, -0.0400, 0.0600);}}
