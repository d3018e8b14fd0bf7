#!/usr/bin/env tclsh
# Static timing of the entry-pipeline-exit block at tt and ss. tclsh runs
# OpenSTA once per corner on a short command file that sources this file and
# calls block_timing::measure, which prints every figure as a line tagged
# "ibcel". tclsh reads those lines back, judges them and writes the report.
# Any other line from OpenSTA stops the run.
#
#   tclsh block/sta.tcl [-spef CORNER=FILE]... [-input fall|rise OFFSET] [-report FILE]

namespace eval block_timing {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable corners {tt ss}
    variable libraries {tt ibcel_tt_1p20V_25C ss ibcel_ss_1p08V_125C}

    # ns, and pF on each Q
    variable period 2.0
    variable port_slew 0.05
    variable output_load 0.005

    # multicycle of the entry's setup and hold data checks
    variable pairing {1 -1}

    # ns: the shortest and longest period that the frequency search tries,
    # and its resolution
    variable search {0.2 20.0 0.001}

    # failures that a longer period does not mend
    variable fixed_checks {
        plan:block:entry_hold "the entry hold"
        plan:block:exit_hold "the exit's hold against precharge"
        plan:block:slew "a slew"
        plan:block:load "a load"
        plan:block:imbalance "a pair's imbalance"
    }

    variable imbalance_report [file join $root reports imbalance.md]
    variable pending [file join $root signoff pending]
}

# OpenSTA side

proc block_timing::emit {text} {
    puts "ibcel $text"
}

proc block_timing::emit_text {tag text} {
    foreach line [split [string trimright $text \n] \n] {
        emit "$tag $line"
    }
}

proc block_timing::lanes {} {
    set lanes {}
    foreach instance [get_cells lane*_entry] {
        if {![regexp {^lane(\d+)_entry$} [get_full_name $instance] -> lane]} {
            error "unexpected entry instance [get_full_name $instance]"
        }
        lappend lanes $lane
    }
    if {![llength $lanes]} {
        error "the netlist has no lane*_entry instance"
    }
    return [lsort -integer $lanes]
}

# worst path of the kind asked: {slack startpoint endpoint is_data_check}
proc block_timing::worst {min_max args} {
    set ends [find_timing_paths -path_delay $min_max -group_path_count 1000 {*}$args]
    if {![llength $ends]} {
        error "OpenSTA found no $min_max path [join $args]"
    }
    set result ""
    foreach end $ends {
        set slack [get_property $end slack]
        if {$result eq "" || $slack < [lindex $result 0]} {
            set result [list $slack [get_full_name [get_property $end startpoint]] \
                [get_full_name [get_property $end endpoint]] [$end is_data_check]]
        }
    }
    return $result
}

proc block_timing::pulse_slack {} {
    sta::with_output_to_variable text {report_check_types -min_pulse_width -max_count 100000 -digits 4}
    set rows [table_rows pulse_width $text]
    if {![llength $rows]} {
        error "OpenSTA reported no pulse width check"
    }
    return [tcl::mathfunc::min {*}[lmap row $rows {lindex $row 3}]]
}

# Latest arrival of the DCML clock at the first stages, after the port's
# rising and falling edges.
proc block_timing::first_stage_latency {lanes period} {
    set rise {}
    set fall {}
    foreach lane $lanes {
        set pin [get_pins lane${lane}_stage1/CLK]
        lappend rise [get_property $pin arrival_max_rise]
        lappend fall [expr {[get_property $pin arrival_max_fall] - $period / 2.0}]
    }
    return [list [tcl::mathfunc::max {*}$rise] [tcl::mathfunc::max {*}$fall]]
}

# D's input delay after the port's falling edge: OFFSET after the DCML
# clock's latest fall at the first stages, or after its next rise there
proc block_timing::input_delay {latency period edge offset} {
    lassign $latency rise fall
    switch -- $edge {
        fall {return [expr {$fall + $offset}]}
        rise {return [expr {$period / 2.0 + $rise + $offset}]}
    }
    error "unknown input edge '$edge'"
}

proc block_timing::apply_period {period latency input} {
    create_clock -name clk -period $period [get_ports CLK]
    set_input_delay [input_delay $latency $period {*}$input] -clock clk -clock_fall [get_ports {D[*]}]
}

# every timing check at PERIOD, or every one but the holds
proc block_timing::passes {period latency input kind} {
    apply_period $period $latency $input
    if {[lindex [worst max] 0] < 0 || [pulse_slack] < 0} {
        return 0
    }
    return [expr {$kind eq "setup" || [lindex [worst min] 0] >= 0}]
}

proc block_timing::shortest_period {latency input kind} {
    variable search
    lassign $search low high resolution
    if {![passes $high $latency $input $kind]} {
        return none
    }
    if {[passes $low $latency $input $kind]} {
        return $low
    }
    while {$high - $low > $resolution} {
        set middle [expr {($low + $high) / 2.0}]
        if {[passes $middle $latency $input $kind]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

proc block_timing::measure {settings} {
    set period [dict get $settings period]
    set input [dict get $settings input]

    # design and clock
    read_liberty [dict get $settings liberty]
    read_verilog [dict get $settings netlist]
    link_design pipeline
    create_clock -name clk -period $period [get_ports CLK]
    set_propagated_clock [all_clocks]
    set_input_transition [dict get $settings port_slew] [get_ports {CLK D[*]}]
    set_load [dict get $settings output_load] [get_ports {Q[*]}]
    if {[dict get $settings spef] ne ""} {
        read_spef [dict get $settings spef]
        sta::with_output_to_variable text {report_parasitic_annotation -report_unannotated}
        emit_text annotation $text
    }
    foreach instance [get_cells *] {
        emit "cell [get_full_name $instance] [get_property $instance ref_name]"
    }
    set lanes [lanes]

    # OpenSTA 3.1 crashes on an arrival property read before the first
    # timing update, so one is forced here.
    find_timing_paths -path_delay max
    foreach pin [get_pins {lane*_stage*/CLK lane*_exit/CLK}] {
        emit "clock [get_full_name $pin] [get_property $pin arrival_min_rise] [get_property $pin arrival_max_rise]\
            [get_property $pin arrival_min_fall] [get_property $pin arrival_max_fall]"
    }

    # entry checks
    # OpenSTA takes a data check as zero-cycle, with setup against the DCML
    # clock's last rise before the launch and hold against its fall one
    # cycle before the launch. The multicycles move setup to the next rise
    # and hold to the fall of the launching cycle.
    foreach lane $lanes {
        set clock [get_pins lane${lane}_stage1/CLK]
        foreach pin {A A_N} {
            set_data_check -rise_from $clock -to [get_pins lane${lane}_stage1/$pin] -setup 0
            set_data_check -fall_from $clock -to [get_pins lane${lane}_stage1/$pin] -hold 0
        }
    }
    lassign [dict get $settings pairing] setup hold
    set entries [get_pins {lane*_entry/Y lane*_entry/Y_N}]
    if {$setup != 0} {
        set_multicycle_path $setup -setup -through $entries
    }
    if {$hold != 0} {
        set_multicycle_path $hold -hold -through $entries
    }

    # An input settles before its first stage evaluates, and the stage's
    # clock arc launches the lane. The stage's data arcs describe ripple in
    # evaluate, so paths from D through them are false.
    set_false_path -from [get_ports {D[*]}] -through [get_pins {lane*_stage1/Y lane*_stage1/Y_N}]

    set latency [first_stage_latency $lanes $period]
    set delay [input_delay $latency $period {*}$input]
    set_input_delay $delay -clock clk -clock_fall [get_ports {D[*]}]
    emit "input_delay $delay"

    foreach lane $lanes {
        set pins [get_pins "lane${lane}_stage1/A lane${lane}_stage1/A_N"]
        set setup [worst max -to $pins]
        set hold [worst min -to $pins]
        if {![lindex $setup 3] || ![lindex $hold 3]} {
            error "the entry check of lane $lane is not a data check"
        }
        emit "entry $lane [lindex $setup 0] [lindex $hold 0]"
    }

    # exit checks: evaluate against the sample, and the sample against the
    # driver's precharge and its next evaluate
    foreach lane $lanes {
        set pins [get_pins "lane${lane}_exit/A lane${lane}_exit/A_N"]
        set setup [worst max -fall_to $pins]
        set precharge [worst min -rise_to $pins]
        set evaluate [worst min -fall_to $pins]
        emit "exit $lane [lindex $setup 0] [lindex $precharge 0] [lindex $evaluate 0] [lindex $precharge 1]"
    }

    foreach {kind min_max} {setup max hold min} {
        lassign [worst $min_max] slack start end
        emit "worst $kind $slack $end"
    }

    # limits
    sta::with_output_to_variable text {report_check_types -min_pulse_width -max_count 100000 -digits 4}
    emit_text pulse_width $text
    sta::with_output_to_variable text {report_check_types -max_slew -max_count 100000 -digits 4}
    emit_text slew $text
    sta::with_output_to_variable text {report_check_types -max_capacitance -max_count 100000 -digits 4}
    emit_text load $text

    # routed capacitance of every pair, fF
    if {[dict get $settings spef] ne ""} {
        set scene [sta::cmd_scene]
        foreach lane $lanes {
            for {set stage 0} {$stage <= 4} {incr stage} {
                foreach net [list lane${lane}_$stage lane${lane}_${stage}_n] {
                    emit "wire $net [expr {[[get_nets $net] wire_capacitance $scene max] * 1e15}]"
                }
            }
        }
    }

    # highest frequency, last because it moves the clock
    if {[dict get $settings search]} {
        foreach kind {all setup} {
            emit "period $kind [shortest_period $latency $input $kind]"
        }
    }
    emit end
}

# tclsh side

proc block_timing::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Rows of one of OpenSTA's check tables as
# {pin limit value slack}, where the pin of a pulse width check carries its
# phase ("lane0_exit/CLK high"). Any other line is an error.
proc block_timing::table_rows {kind text} {
    set headers [dict get {
        pulse_width {{Required Actual} {Pin Width Width Slack}}
        slew {{max slew} {Pin Limit Slew Slack}}
        load {{max capacitance} {Pin Limit Cap Slack}}
    } $kind]
    set number {[-+]?[0-9]+\.?[0-9]*(?:[eE][-+]?[0-9]+)?}
    set rows {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {$words eq "" || [regexp {^-+$} [string trim $line]] || [join $words] in $headers} {
            continue
        }
        if {![regexp "^(\\S+)(?: \\((high|low)\\))?\\s+($number)\\s+($number)\\s+($number) \\((MET|VIOLATED)\\)\$" \
                [string trim $line] -> pin phase limit value slack verdict]} {
            error "block_timing: cannot read this line of OpenSTA's $kind checks: '$line'"
        }
        # A slack that rounds to zero in the printed digits can still fail.
        if {$verdict eq "VIOLATED" && $slack == 0} {
            set slack -0.00005
        }
        if {($slack < 0) != ($verdict eq "VIOLATED")} {
            error "block_timing: OpenSTA's $kind slack $slack is marked $verdict: '$line'"
        }
        lappend rows [list [string trim "$pin $phase"] $limit $value $slack]
    }
    return $rows
}

proc block_timing::annotation {lines} {
    set text [join $lines \n]
    set counts {}
    foreach kind {unannotated {partially unannotated}} {
        if {![regexp "(?:^|\\n)Found (\\d+) $kind drivers\\." $text -> count]} {
            error "block_timing: OpenSTA's parasitic annotation report gives no count of $kind drivers"
        }
        lappend counts $count
    }
    if {[tcl::mathfunc::max {*}$counts] > 0} {
        set names [lmap line $lines {expr {[string match "Found *" $line] ? [continue] : [string trim $line]}}]
        error "block_timing: the SPEF leaves [lindex $counts 0] drivers unannotated and [lindex $counts 1] partly so: [join [lrange $names 0 9] {, }]"
    }
}

# OpenSTA's output -> dict of what it measured
proc block_timing::parse {text} {
    set result [dict create cells {} clocks {} entry {} exit {} worst {} period {} wire {} \
        annotation {} pulse_width {} slew {} load {} end 0]
    foreach line [split $text \n] {
        if {![regexp {^ibcel (\S+)(?: (.*))?$} $line -> tag rest]} {
            error "block_timing: OpenSTA printed a line that the script cannot read: '$line'"
        }
        set values [regexp -all -inline {\S+} $rest]
        set numbers {}
        switch -- $tag {
            error {
                error "block_timing: OpenSTA stopped: $rest"
            }
            cell {
                lassign $values instance cell
                dict set result cells $instance $cell
                set count 2
            }
            clock {
                dict set result clocks [lindex $values 0] [lrange $values 1 end]
                set numbers [lrange $values 1 end]
                set count 5
            }
            input_delay {
                dict set result input_delay [lindex $values 0]
                set numbers $values
                set count 1
            }
            entry {
                dict set result entry [lindex $values 0] [lrange $values 1 end]
                set numbers [lrange $values 1 end]
                set count 3
            }
            exit {
                dict set result exit [lindex $values 0] [lrange $values 1 end]
                set numbers [lrange $values 1 3]
                set count 5
            }
            worst {
                dict set result worst [lindex $values 0] [lrange $values 1 end]
                set numbers [lindex $values 1]
                set count 3
            }
            wire {
                dict set result wire [lindex $values 0] [lindex $values 1]
                set numbers [lindex $values 1]
                set count 2
            }
            period {
                dict set result period [lindex $values 0] [lindex $values 1]
                if {[lindex $values 1] ne "none"} {
                    set numbers [lindex $values 1]
                }
                set count 2
            }
            annotation - pulse_width - slew - load {
                dict lappend result $tag $rest
                set count [llength $values]
            }
            end {
                dict set result end 1
                set count 0
            }
            default {
                error "block_timing: OpenSTA printed a line that the script cannot read: '$line'"
            }
        }
        if {[llength $values] != $count} {
            error "block_timing: OpenSTA's '$tag' line holds [llength $values] values, not $count: '$line'"
        }
        foreach value $numbers {
            if {![number $value]} {
                error "block_timing: OpenSTA's '$tag' line gives '$value' where a number belongs: '$line'"
            }
        }
    }
    if {![dict get $result end]} {
        error "block_timing: OpenSTA stopped before the end of its measurements"
    }
    return $result
}

proc block_timing::library {corner} {
    variable root
    variable libraries
    if {![dict exists $libraries $corner]} {
        error "block_timing: unknown corner '$corner'"
    }
    return [file join $root lib [dict get $libraries $corner].lib]
}

# Runs OpenSTA on one corner. OPTIONS holds spef, input and folder, and may
# override pairing and search.
proc block_timing::run_corner {corner options} {
    variable root
    variable here
    variable period
    variable port_slew
    variable output_load
    variable pairing
    set liberty [library $corner]
    if {![file readable $liberty]} {
        error "block_timing: no Liberty of $corner at $liberty"
    }
    set netlist [expr {[dict exists $options netlist] ? [dict get $options netlist] : [file join $root block pipeline.v]}]
    if {![file readable $netlist]} {
        error "block_timing: no netlist at $netlist; run tclsh block/pipeline.tcl"
    }
    set spef [expr {[dict exists $options spef] ? [dict get $options spef] : ""}]
    if {$spef ne ""} {
        if {![file readable $spef]} {
            error "block_timing: no SPEF of $corner at $spef"
        }
        set spef [file normalize $spef]
    }
    set settings [dict create liberty $liberty netlist $netlist spef $spef period $period \
        port_slew $port_slew output_load $output_load pairing $pairing search 1 input {fall 0.0}]
    foreach key {input pairing search} {
        if {[dict exists $options $key]} {
            dict set settings $key [dict get $options $key]
        }
    }

    set folder [file join [dict get $options folder] $corner]
    file mkdir $folder
    set script [file join $folder run.tcl]
    set channel [open $script w]
    puts $channel [list source [file join $here sta.tcl]]
    puts $channel "if {\[catch {block_timing::measure [list $settings]} message\]} {"
    puts $channel "    puts \"ibcel error \[string map {\\n { }} \$message\]\""
    puts $channel "    exit 1"
    puts $channel "}"
    close $channel
    set status [catch {exec sta -no_init -no_splash -exit $script 2>@1} output]
    set log [open [file join $folder sta.log] w]
    puts -nonewline $log $output
    close $log
    if {$status && ![string match "*ibcel error *" $output]} {
        error "block_timing: OpenSTA failed at $corner: [lindex [split $output \n] end]"
    }
    set measured [parse $output]
    if {$spef ne ""} {
        annotation [dict get $measured annotation]
    }
    return [dict merge $measured [dict create spef $spef liberty $liberty input [dict get $settings input]]]
}

# judged figures of one corner
proc block_timing::judge {measured bound} {
    variable period
    set cells [dict get $measured cells]
    set clocks [dict get $measured clocks]
    set lanes [lsort -integer [lmap instance [dict keys $cells] {
        expr {[regexp {^lane(\d+)_entry$} $instance -> lane] ? $lane : [continue]}
    }]]
    foreach kind {entry exit} {
        foreach lane $lanes {
            if {![dict exists $measured $kind $lane]} {
                error "block_timing: OpenSTA gave no $kind check of lane $lane"
            }
        }
    }
    foreach kind {setup hold} {
        if {![dict exists $measured worst $kind]} {
            error "block_timing: OpenSTA gave no worst $kind slack"
        }
    }

    # clock latencies, ns after the port's edges
    set first_rise {}
    set first_fall {}
    set sense {}
    foreach lane $lanes {
        foreach pin [list lane${lane}_stage1/CLK lane${lane}_exit/CLK] {
            if {![dict exists $clocks $pin]} {
                error "block_timing: OpenSTA gave no clock arrival at $pin"
            }
        }
        lassign [dict get $clocks lane${lane}_stage1/CLK] rise_min rise_max fall_min fall_max
        lappend first_rise $rise_min $rise_max
        lappend first_fall [expr {$fall_min - $period / 2.0}] [expr {$fall_max - $period / 2.0}]
        lassign [dict get $clocks lane${lane}_exit/CLK] rise_min rise_max
        lappend sense [expr {$rise_min - $period / 2.0}] [expr {$rise_max - $period / 2.0}]
    }
    set latency [dict create]
    foreach name {first_rise first_fall sense} {
        dict set latency $name [list [tcl::mathfunc::min {*}[set $name]] [tcl::mathfunc::max {*}[set $name]]]
    }

    # entry and its window after the port's falling edge
    set entry_setup [tcl::mathfunc::min {*}[lmap lane $lanes {lindex [dict get $measured entry $lane] 0}]]
    set entry_hold [tcl::mathfunc::min {*}[lmap lane $lanes {lindex [dict get $measured entry $lane] 1}]]
    set delay [dict get $measured input_delay]
    set window [list [expr {$delay - $entry_hold}] [expr {$delay + $entry_setup}]]

    # exit
    set exit_setup [tcl::mathfunc::min {*}[lmap lane $lanes {lindex [dict get $measured exit $lane] 0}]]
    set exit_precharge [tcl::mathfunc::min {*}[lmap lane $lanes {lindex [dict get $measured exit $lane] 1}]]
    set exit_evaluate [tcl::mathfunc::min {*}[lmap lane $lanes {lindex [dict get $measured exit $lane] 2}]]
    foreach lane $lanes {
        set start [lindex [dict get $measured exit $lane] 3]
        if {![regexp "^lane${lane}_stage4/Y(_N)?\$" $start]} {
            error "block_timing: the hold of lane ${lane}'s exit against precharge starts at $start, not at its fourth stage"
        }
    }

    # pulse width, slews of clock and data pins, loads of outputs
    set pulse [table_rows pulse_width [join [dict get $measured pulse_width] \n]]
    if {![llength $pulse]} {
        error "block_timing: OpenSTA reported no pulse width check"
    }
    set pulse_worst [lindex [lsort -real -index 3 $pulse] 0]
    set slews [worst_by_pin slew [table_rows slew [join [dict get $measured slew] \n]] $cells {A A_N CLK}]
    set loads [worst_by_pin load [table_rows load [join [dict get $measured load] \n]] $cells {Y Y_N Q}]

    # pairs
    set pairs {}
    if {[dict get $measured spef] ne ""} {
        if {$bound eq ""} {
            error "block_timing: a SPEF is given but reports/imbalance.md holds no bound; run make imbalance"
        }
        foreach lane $lanes {
            for {set stage 1} {$stage <= 4} {incr stage} {
                set y lane${lane}_$stage
                foreach net [list $y ${y}_n] {
                    if {![dict exists $measured wire $net]} {
                        error "block_timing: OpenSTA gave no wire capacitance of $net"
                    }
                }
                set plain [dict get $measured wire $y]
                set inverse [dict get $measured wire ${y}_n]
                lappend pairs [list lane${lane}_stage$stage $plain $inverse [expr {abs($plain - $inverse)}]]
            }
        }
    }

    # A failing path outside the named checks is a setup or hold failure
    # of its own.
    set worst_setup [lindex [dict get $measured worst setup] 0]
    set worst_hold [lindex [dict get $measured worst hold] 0]
    set violations {}
    foreach {key failed} [list \
        plan:block:entry_setup [expr {$entry_setup < 0}] \
        plan:block:entry_hold [expr {$entry_hold < 0}] \
        plan:block:exit_setup [expr {$exit_setup < 0}] \
        plan:block:exit_hold [expr {$exit_precharge < 0}] \
        plan:block:exit_hold_evaluate [expr {$exit_evaluate < 0}] \
        plan:block:setup [expr {$worst_setup < 0 && $worst_setup < min($entry_setup, $exit_setup)}] \
        plan:block:hold [expr {$worst_hold < 0 && $worst_hold < min($entry_hold, $exit_precharge, $exit_evaluate)}] \
        plan:block:pulse_width [expr {[lindex $pulse_worst 3] < 0}] \
        plan:block:slew [expr {[llength [lmap row $slews {expr {[lindex $row 5] < 0 ? 1 : [continue]}}]] > 0}] \
        plan:block:load [expr {[llength [lmap row $loads {expr {[lindex $row 5] < 0 ? 1 : [continue]}}]] > 0}] \
        plan:block:imbalance [expr {[llength [lmap pair $pairs {expr {[lindex $pair 3] > $bound ? 1 : [continue]}}]] > 0}]] {
        if {$failed} {
            lappend violations $key
        }
    }

    # Slews, loads and the pairs do not depend on the period, so a failure
    # among them leaves no frequency at which every check is met.
    set periods [dict get $measured period]
    set shortest [expr {[dict exists $periods all] ? [dict get $periods all] : "not searched"}]
    if {[llength [lsearch -all -inline -regexp $violations {slew|load|imbalance}]]} {
        set shortest none
    }
    return [dict create lanes $lanes latency $latency input_delay $delay window $window \
        entry [dict get $measured entry] exit [dict get $measured exit] \
        entry_setup $entry_setup entry_hold $entry_hold exit_setup $exit_setup exit_precharge $exit_precharge \
        worst [dict get $measured worst] pulse $pulse_worst slews $slews loads $loads pairs $pairs \
        shortest $shortest shortest_setup [expr {[dict exists $periods setup] ? [dict get $periods setup] : "not searched"}] \
        violations $violations bound $bound spef [dict get $measured spef] liberty [dict get $measured liberty] input [dict get $measured input]]
}

# worst row for each cell and pin name among the instances' pins NAMES:
# {cell pin instance_pin limit value slack}. Every such pin must be checked.
proc block_timing::worst_by_pin {kind rows cells names} {
    set checked {}
    foreach row $rows {
        dict set checked [lindex $row 0] $row
    }
    set worst {}
    foreach instance [lsort -dictionary [dict keys $cells]] {
        set cell [dict get $cells $instance]
        foreach name $names {
            set pin $instance/$name
            if {![dict exists $checked $pin]} {
                if {[pin_exists $cell $name]} {
                    error "block_timing: OpenSTA reported no $kind check on $pin"
                }
                continue
            }
            lassign [dict get $checked $pin] - limit value slack
            set key [list $cell $name]
            if {![dict exists $worst $key] || $slack < [lindex [dict get $worst $key] 5]} {
                dict set worst $key [list $cell $name $pin $limit $value $slack]
            }
        }
    }
    return [dict values $worst]
}

proc block_timing::pin_exists {cell name} {
    set pins {
        inv_1 {A Y} dcml_buf_1 {A A_N CLK Y Y_N} ldcml_buf_1 {A A_N CLK Y Y_N}
        cmos2dr_1 {A Y Y_N} dr2cmos_1 {A A_N CLK Q}
    }
    if {![dict exists $pins $cell]} {
        error "block_timing: the block holds a cell $cell that the script does not know"
    }
    return [expr {$name in [dict get $pins $cell]}]
}

# the bound of reports/imbalance.md in fF, or "" without one
proc block_timing::bound {path} {
    if {![file readable $path]} {
        return ""
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found [regexp -all -line -inline {^\| bound \| ([^|]*) fF \|$} $text]
    if {[llength $found] != 2 || ![number [string trim [lindex $found 1]]]} {
        error "block_timing: $path holds no single row '| bound | VALUE fF |'"
    }
    return [string trim [lindex $found 1]]
}

proc block_timing::ns {value} {
    return [format %.3f $value]
}

proc block_timing::femto {value} {
    return [format %.2f [expr {$value * 1e3}]]
}

proc block_timing::megahertz {period} {
    if {![number $period]} {
        return $period
    }
    return "[format %.0f [expr {1e3 / $period}]] MHz ([ns $period] ns)"
}

proc block_timing::span {range} {
    lassign $range low high
    if {[ns $low] eq [ns $high]} {
        return [ns $low]
    }
    return "[ns $low] to [ns $high]"
}

proc block_timing::slack_text {value} {
    return "[ns $value][expr {$value < 0 ? " (fails)" : ""}]"
}

proc block_timing::report {results invocation bound} {
    variable period
    variable port_slew
    variable output_load
    variable corners
    set lines [list "# Block timing" "" \
        "Written by `$invocation` with OpenSTA on `block/pipeline.v` and the committed Liberty of each corner, at [format %.0f [expr {1e3 / $period}]] MHz (CLK period [format %g $period] ns)." "" \
        "Both clocks are propagated through their inv_1 trees from the port CLK, which has a [format %g [expr {$port_slew * 1e3}]] ps edge, as has D. Each Q drives [format %g [expr {$output_load * 1e3}]] fF and has no output delay. The exit samples the evaluate result of its LDCML stage at clk_sense's rise, one inverter after the port's fall, and its hold against precharge is checked against the same edge of clk_dcml one inverter later. Each first stage holds its A and A_N to a data check against its own CLK pin: setup against the next rising DCML clock and hold against the falling one of the same cycle. Paths from D through the first stages' data arcs are false, because the entry settles in precharge and the stage's clock arc launches the lane." "" \
        "| corner | Liberty | parasitics |" "|---|---|---|"]
    foreach corner $corners {
        set result [dict get $results $corner]
        set spef [dict get $result spef]
        set here [file normalize $block_timing::root]/
        if {[string first $here [file normalize $spef]] == 0} {
            set spef [string range [file normalize $spef] [string length $here] end]
        }
        set parasitics [expr {$spef eq "" ? "none (ideal wires, pin loads only)" : "`$spef` (read_spef)"}]
        lappend lines "| $corner | `lib/[file tail [dict get $result liberty]]` | $parasitics |"
    }

    lappend lines "" "## Summary" "" "Slacks are in ns, and a negative slack fails." "" \
        "| check | [join $corners { | }] |" "|---|[string repeat ---:| [llength $corners]]"
    foreach {label key} {
        "worst setup slack" worst_setup
        "worst hold slack" worst_hold
        "entry setup, worst lane" entry_setup
        "entry hold, worst lane" entry_hold
        "exit setup against clk_sense, worst exit" exit_setup
        "exit hold against the driver's precharge, worst exit" exit_precharge
        "dr2cmos_1 CLK pulse width" pulse
        "largest current-mode output load against max_capacitance (fF)" load
        "largest CLK or data pin slew against max_transition (ns)" slew
        "largest Y and Y_N difference against the bound (fF)" pairs
        "highest frequency with every check met" shortest
        "highest frequency with every setup and pulse width check met" shortest_setup
    } {
        set cells {}
        foreach corner $corners {
            lappend cells [summary [dict get $results $corner] $key]
        }
        lappend lines "| $label | [join $cells { | }] |"
    }

    set fixed {}
    foreach corner $corners {
        set result [dict get $results $corner]
        if {[dict get $result shortest] eq "none"} {
            foreach key [dict get $result violations] {
                if {[dict exists $block_timing::fixed_checks $key]} {
                    dict lappend fixed [dict get $block_timing::fixed_checks $key] $corner
                }
            }
        }
    }
    dict for {words where} $fixed {
        lappend lines "" "No period meets every check at [join $where { and }], because $words fails there whatever the period."
    }

    # input window
    lappend lines "" "## Entry" "" \
        "Entry times are taken from the DCML clock's arrival at the first stages' CLK pins. D's input delay is set after the port's falling edge, and the window is the span after that edge within which D may change with every entry check met. The block requires D to change within the window of every corner." "" \
        "| corner | clk_dcml at the first stages after the port's rise (ns) | after its fall (ns) | D input delay after the port's fall (ns) | D window after the port's fall (ns) |" \
        "|---|---:|---:|---:|---:|"
    set opens {}
    set closes {}
    foreach corner $corners {
        set result [dict get $results $corner]
        set latency [dict get $result latency]
        lassign [dict get $result window] open close
        lappend opens $open
        lappend closes $close
        lappend lines "| $corner | [span [dict get $latency first_rise]] | [span [dict get $latency first_fall]] |\
            [ns [dict get $result input_delay]] | [ns $open] to [ns $close] |"
    }
    set open [tcl::mathfunc::max {*}$opens]
    set close [tcl::mathfunc::min {*}$closes]
    if {$open < $close} {
        lappend lines "" "Interface requirement: D changes between [ns $open] and [ns $close] ns after the falling edge of CLK."
    } else {
        lappend lines "" "No time after the falling edge of CLK meets every entry check at every corner."
    }
    lappend lines "" [input_words [dict get [lindex [dict values $results] 0] input]] ""
    lappend lines "| lane | [join [lmap corner $corners {expr {"setup $corner"}}] { | }] | [join [lmap corner $corners {expr {"hold $corner"}}] { | }] |" \
        "|---|[string repeat ---:| [expr {2 * [llength $corners]}]]"
    foreach lane [dict get [dict get $results [lindex $corners 0]] lanes] {
        set setups [lmap corner $corners {slack_text [lindex [dict get $results $corner entry $lane] 0]}]
        set holds [lmap corner $corners {slack_text [lindex [dict get $results $corner entry $lane] 1]}]
        lappend lines "| $lane | [join $setups { | }] | [join $holds { | }] |"
    }

    # exit
    lappend lines "" "## Exit" "" \
        "clk_sense reaches the exits [join [lmap corner $corners {expr {"[span [dict get $results $corner latency sense]] ns ($corner)"}}] { and }] after the port's falling edge, and clk_dcml falls at the first stages [join [lmap corner $corners {expr {"[span [dict get $results $corner latency first_fall]] ns ($corner)"}}] { and }] after it. The setup is the evaluate path, from clk_dcml's rise through the lane's four stages to the sample. The hold against precharge is the rise of the driving LDCML's outputs after clk_dcml falls, against the same sample." "" \
        "| exit | [join [lmap corner $corners {expr {"setup $corner"}}] { | }] | [join [lmap corner $corners {expr {"hold against precharge $corner"}}] { | }] |" \
        "|---|[string repeat ---:| [expr {2 * [llength $corners]}]]"
    foreach lane [dict get [dict get $results [lindex $corners 0]] lanes] {
        set setups [lmap corner $corners {slack_text [lindex [dict get $results $corner exit $lane] 0]}]
        set holds [lmap corner $corners {slack_text [lindex [dict get $results $corner exit $lane] 1]}]
        lappend lines "| lane${lane}_exit | [join $setups { | }] | [join $holds { | }] |"
    }

    # limits
    lappend lines "" "## Loads and slews" "" \
        "Each row is the worst pin of its kind, by OpenSTA's max_capacitance and max_transition checks. Loads are in fF and slews in ns." "" \
        "| corner | cell | pin | worst | load | max_capacitance |" "|---|---|---|---|---:|---:|"
    foreach corner $corners {
        foreach row [dict get $results $corner loads] {
            lassign $row cell name pin limit value slack
            lappend lines "| $corner | $cell | $name | $pin | [femto $value] | [femto $limit][expr {$slack < 0 ? " (exceeded)" : ""}] |"
        }
    }
    lappend lines "" "| corner | cell | pin | worst | slew | max_transition |" "|---|---|---|---|---:|---:|"
    foreach corner $corners {
        foreach row [dict get $results $corner slews] {
            lassign $row cell name pin limit value slack
            lappend lines "| $corner | $cell | $name | $pin | [ns $value] | [ns $limit][expr {$slack < 0 ? " (exceeded)" : ""}] |"
        }
    }

    # pairs
    lappend lines "" "## Y and Y_N" ""
    set measured [lmap corner $corners {expr {[llength [dict get $results $corner pairs]] ? $corner : [continue]}}]
    set bound_text [expr {$bound eq "" ? "no bound yet (make imbalance)" : "the bound of [format %.3f $bound] fF from `make imbalance` (reports/imbalance.md)"}]
    if {![llength $measured]} {
        lappend lines "Not measured: the difference of routed capacitance between Y and Y_N needs a SPEF of the routed block, and none was given. It will be held to $bound_text."
    } else {
        lappend lines "The difference of routed wire capacitance between Y and Y_N of each current-mode pair is held to $bound_text. Each row is the lane's worst pair." "" \
            "| corner | worst pair of its lane | Y (fF) | Y_N (fF) | difference (fF) | |" "|---|---|---:|---:|---:|---|"
        foreach corner $measured {
            set worst {}
            foreach pair [dict get $results $corner pairs] {
                regexp {^lane(\d+)_} [lindex $pair 0] -> lane
                if {![dict exists $worst $lane] || [lindex $pair 3] > [lindex [dict get $worst $lane] 3]} {
                    dict set worst $lane $pair
                }
            }
            dict for {lane pair} $worst {
                lassign $pair stage plain inverse difference
                lappend lines [format "| %s | %s | %.3f | %.3f | %.3f | %s |" $corner $stage $plain $inverse $difference \
                    [expr {$difference > $bound ? "over the bound" : ""}]]
            }
        }
        foreach corner $corners {
            if {$corner ni $measured} {
                lappend lines "" "Not measured at $corner, for which no SPEF was given."
            }
        }
    }

    # verdict
    set keys {}
    foreach corner $corners {
        foreach key [dict get $results $corner violations] {
            dict lappend keys $key $corner
        }
    }
    set failed [lmap {key where} $keys {expr {"$key ([join $where {, }])"}}]
    lappend lines "" "## Failures" ""
    if {![llength $failed]} {
        lappend lines "Every check is met at every corner."
    } else {
        lappend lines "These checks fail, each named by its key in `signoff/pending`: [join $failed {, }]."
    }
    return [join $lines \n]\n
}

proc block_timing::summary {result key} {
    switch -- $key {
        worst_setup - worst_hold {
            lassign [dict get $result worst [string range $key 6 end]] slack endpoint
            return "[ns $slack] at $endpoint[expr {$slack < 0 ? " (fails)" : ""}]"
        }
        pulse {
            return [slack_text [lindex [dict get $result pulse] 3]]
        }
        shortest - shortest_setup {
            return [megahertz [dict get $result $key]]
        }
        load - slew {
            set rows [dict get $result ${key}s]
            if {$key eq "load"} {
                set rows [lmap row $rows {expr {[lindex $row 0] in {dcml_buf_1 ldcml_buf_1} ? $row : [continue]}}]
            }
            set worst [lindex [lsort -real -decreasing -command {apply {{a b} {
                expr {[lindex $a 4] / [lindex $a 3] < [lindex $b 4] / [lindex $b 3] ? -1 : 1}
            }}} $rows] 0]
            lassign $worst cell name pin limit value slack
            set unit [expr {$key eq "load" ? "femto" : "ns"}]
            return "[$unit $value] of [$unit $limit] at $pin[expr {$slack < 0 ? " (fails)" : ""}]"
        }
        pairs {
            set pairs [dict get $result pairs]
            if {![llength $pairs]} {
                return "not measured"
            }
            lassign [lindex [lsort -real -decreasing -index 3 $pairs] 0] stage plain inverse difference
            return "[format %.3f $difference] of [format %.3f [dict get $result bound]] at $stage[expr {$difference > [dict get $result bound] ? " (fails)" : ""}]"
        }
    }
    return [slack_text [dict get $result $key]]
}

proc block_timing::input_words {input} {
    lassign $input edge offset
    set when [expr {$edge eq "fall" ? "the DCML clock's latest fall at the first stages" : "the DCML clock's latest rise at the first stages, in evaluate"}]
    if {$offset == 0} {
        return "D is launched at $when."
    }
    return "D is launched [format %g [expr {abs($offset) * 1e3}]] ps [expr {$offset > 0 ? "after" : "before"}] $when."
}

# failures that signoff/pending does not list
proc block_timing::unlisted {results pending} {
    variable root
    if {![namespace exists ::rule]} {
        source [file join $root char rule.tcl]
    }
    set listed [rule::listed $pending]
    set result {}
    dict for {corner result_of_corner} $results {
        foreach key [dict get $result_of_corner violations] {
            if {$key ni $listed && $key ni $result} {
                lappend result $key
            }
        }
    }
    return $result
}

proc block_timing::options {arguments} {
    variable root
    variable corners
    set options [dict create spef {} input {fall 0.0} report [file join $root reports block_timing.md]]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -spef {
                set arguments [lassign $arguments value]
                if {![regexp {^(\w+)=(.+)$} $value -> corner path] || $corner ni $corners} {
                    error "block_timing: -spef takes CORNER=FILE with a corner of [join $corners {, }], got '$value'"
                }
                dict set options spef $corner $path
            }
            -input {
                set arguments [lassign $arguments edge offset]
                if {$edge ni {fall rise} || ![number $offset]} {
                    error "block_timing: -input takes fall or rise and an offset in ns, got '$edge $offset'"
                }
                dict set options input [list $edge $offset]
            }
            -report {
                set arguments [lassign $arguments path]
                if {$path eq ""} {
                    error "block_timing: -report takes a file"
                }
                dict set options report $path
            }
            default {
                error "usage: tclsh block/sta.tcl \[-spef CORNER=FILE\]... \[-input fall|rise OFFSET\] \[-report FILE\]"
            }
        }
    }
    return $options
}

proc block_timing::main {arguments} {
    variable root
    variable corners
    variable imbalance_report
    variable pending
    set options [options $arguments]
    set bound [bound $imbalance_report]
    set output [dict get $options report]
    set results {}
    foreach corner $corners {
        set run [dict create input [dict get $options input] folder [file join $root build block_timing]]
        if {[dict exists $options spef $corner]} {
            dict set run spef [dict get $options spef $corner]
        }
        dict set results $corner [judge [run_corner $corner $run] $bound]
        puts "block_timing: $corner timed"
    }
    set invocation [string trim "tclsh block/sta.tcl [join $arguments]"]
    file mkdir [file dirname $output]
    set channel [open $output.part w]
    puts -nonewline $channel [report $results $invocation $bound]
    close $channel
    file rename -force $output.part $output
    puts "block_timing: report written to $output"
    set missing [unlisted $results $pending]
    if {$missing ne ""} {
        error "block_timing: [join $missing {, }] [expr {[llength $missing] > 1 ? "fail and signoff/pending does not list them" : "fails and signoff/pending does not list it"}]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {block_timing::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
