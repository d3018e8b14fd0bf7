package require tcltest 2
namespace import -force tcltest::*

source [file join [file dirname $::ibcel_tests::here] block sta.tcl]
set ::block_timing_cases [file join $::ibcel_tests::here cases block_timing]
set ::block_timing_folder [file join [tcltest::temporaryDirectory] block_timing_test]
file delete -force $::block_timing_folder
file mkdir $::block_timing_folder

proc timing_case {name} {
    set channel [open [file join $::block_timing_cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# One corner of the block without the frequency search, judged; runs are
# kept by their options, since several tests read the same one.
proc timing_run {corner args} {
    set options [dict merge [dict create folder $::block_timing_folder search 0] $args]
    set key [list $corner $options]
    if {![info exists ::block_timing_runs($key)]} {
        set ::block_timing_runs($key) [block_timing::judge [block_timing::run_corner $corner $options] 0.15]
    }
    return $::block_timing_runs($key)
}

proc lane_slacks {result kind index} {
    lmap lane [dict get $result lanes] {lindex [dict get $result $kind $lane] $index}
}

proc all_below {values limit} {
    expr {[llength [lmap value $values {expr {$value < $limit ? [continue] : $value}}]] == 0}
}

proc all_above {values limit} {
    expr {[llength [lmap value $values {expr {$value > $limit ? [continue] : $value}}]] == 0}
}

# D's offset after the DCML clock's fall at the first stages that puts it
# SHIFT ns past the window edge EDGE (0 opens, 1 closes) of a default run
proc past_window {corner edge shift} {
    set result [timing_run $corner]
    expr {[lindex [dict get $result window] $edge] - [dict get $result input_delay] + $shift}
}

# A SPEF of the block with a lumped capacitance on every net: CAPACITANCE
# fF, and INVERSE fF on each net of a pair's Y_N. Nets in SKIP are left out.
proc block_spef {path capacitance inverse {skip {}}} {
    set channel [open [file join [file dirname $::ibcel_tests::here] block pipeline.v]]
    set text [read $channel]
    close $channel
    set drivers {}
    set loads {}
    foreach port {CLK VBIAS} {
        dict set drivers $port "*P $port I"
    }
    for {set bit 0} {$bit < 8} {incr bit} {
        dict set drivers "D\[$bit\]" "*P D\[$bit\] I"
        dict lappend loads "Q\[$bit\]" "*P Q\[$bit\] O"
    }
    foreach {- cell instance connections} [regexp -all -inline {\n  (\w+) (\w+)\s*\(([^;]*)\);} $text] {
        foreach {- pin net} [regexp -all -inline {\.(\w+)\(([^)]+)\)} $connections] {
            if {$pin in {Y Y_N Q}} {
                dict set drivers $net "*I $instance:$pin O"
            } else {
                dict lappend loads $net "*I $instance:$pin I"
            }
        }
    }
    set lines [list {*SPEF "IEEE 1481-1998"} {*DESIGN "pipeline"} {*DATE "test"} {*VENDOR "test"} \
        {*PROGRAM "block_timing.test"} {*VERSION "1"} {*DESIGN_FLOW "NETLIST_TYPE_VERILOG"} \
        {*DIVIDER /} {*DELIMITER :} {*BUS_DELIMITER [ ]} {*T_UNIT 1 NS} {*C_UNIT 1 FF} {*R_UNIT 1 OHM} {*L_UNIT 1 HENRY} ""]
    dict for {net driver} $drivers {
        if {$net in $skip} {
            continue
        }
        set value [expr {[regexp {^lane\d+_\d_n$} $net] ? $inverse : $capacitance}]
        set node [lindex $driver 1]
        lappend lines "*D_NET $net $value" "*CONN" $driver {*}[dict get $loads $net] "*CAP" "1 $node $value" "*RES"
        set index 0
        foreach load [dict get $loads $net] {
            lappend lines "[incr index] $node [lindex $load 1] 10"
        }
        lappend lines "*END" ""
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# entry: the pairing of the data checks
test block-timing-entry-met {an input launched at the DCML clock's fall meets both entry checks in every lane} {
    lmap corner {tt ss} {
        set result [timing_run $corner]
        list [all_above [lane_slacks $result entry 0] 0] [all_above [lane_slacks $result entry 1] 0]
    }
} {{1 1} {1 1}}

test block-timing-entry-setup-evaluate {an input that changes as the DCML clock rises fails setup in every lane and meets hold} {
    lmap corner {tt ss} {
        set result [timing_run $corner input {rise 0.0}]
        list [all_below [lane_slacks $result entry 0] 0] [all_above [lane_slacks $result entry 1] 0] \
            [expr {"plan:block:entry_setup" in [dict get $result violations]}]
    }
} {{1 1 1} {1 1 1}}

test block-timing-entry-setup-closing {5 ps before the window closes setup is met, 5 ps after it fails} {
    lmap shift {-0.005 0.005} {
        set slack [dict get [timing_run ss input [list fall [past_window ss 1 $shift]]] entry_setup]
        expr {abs($slack + $shift) < 1e-4 ? ($slack < 0 ? "fails" : "met") : $slack}
    }
} {met fails}

test block-timing-entry-hold-precharge {an input 200 ps before the DCML clock falls fails hold in every lane and meets setup} {
    lmap corner {tt ss} {
        set result [timing_run $corner input {fall -0.2}]
        list [all_above [lane_slacks $result entry 0] 0] [all_below [lane_slacks $result entry 1] 0] \
            [expr {"plan:block:entry_hold" in [dict get $result violations]}]
    }
} {{1 1 1} {1 1 1}}

test block-timing-entry-hold-opening {5 ps before the window opens hold fails, 5 ps after it is met} {
    lmap shift {-0.005 0.005} {
        set slack [dict get [timing_run ss input [list fall [past_window ss 0 $shift]]] entry_hold]
        expr {abs($slack - $shift) < 1e-4 ? ($slack < 0 ? "fails" : "met") : $slack}
    }
} {fails met}

test block-timing-plain-setup {without the pairing a correct input fails setup against the rise before its launch} {
    set result [timing_run ss pairing {0 0}]
    list [all_below [lane_slacks $result entry 0] -0.5] [all_above [lane_slacks $result entry 1] 0]
} {1 1}

test block-timing-plain-hold {without the pairing an input in evaluate still meets hold} {
    set result [timing_run ss pairing {0 0} input {fall -0.2}]
    all_above [lane_slacks $result entry 1] 1.0
} 1

test block-timing-setup-pairing-only {the setup multicycle alone leaves hold a cycle early, where it cannot fail} {
    set result [timing_run ss pairing {1 0} input {fall -0.2}]
    list [all_above [lane_slacks $result entry 0] 0] [all_above [lane_slacks $result entry 1] 1.0]
} {1 1}

test block-timing-late-input {the script with D 90 ps into evaluate at the first stages fails the entry check at both corners} -setup {
    set report [file join $::block_timing_folder late.md]
    file delete -force $report
} -body {
    set script [file join [file dirname $::ibcel_tests::here] block sta.tcl]
    set status [catch {exec tclsh $script -input rise 0.090 -report $report 2>@1} output]
    set channel [open $report]
    set text [read $channel]
    close $channel
    set rows [regexp -all -line -inline {^\| \d \| (-[0-9.]+) \(fails\) \| (-[0-9.]+) \(fails\) \| [0-9.]+ \| [0-9.]+ \|$} $text]
    list $status [string match "*plan:block:entry_setup fails*" $output] [expr {[llength $rows] / 3}] \
        [string match "*D is launched 90 ps after the DCML clock's latest rise*" $text]
} -result {1 1 8 1}

# exit
test block-timing-exit-precharge {every exit's hold against precharge starts at its own fourth stage} {
    set result [timing_run ss]
    lmap lane [dict get $result lanes] {
        string match "lane${lane}_stage4/Y*" [lindex [dict get $result exit $lane] 3]
    }
} {1 1 1 1 1 1 1 1}

test block-timing-exit-setup {the evaluate path meets its sample at both corners} {
    lmap corner {tt ss} {all_above [lane_slacks [timing_run $corner] exit 0] 0}
} {1 1}

test block-timing-exit-hold-listed {a failing exit hold against precharge is named plan:block:exit_hold, not a hold failure of its own} {
    set result [timing_run ss netlist [file join $::ibcel_tests::here cases block_timing one_sense.v]]
    list [expr {[dict get $result exit_precharge] < 0}] [lsearch -all -inline -glob [dict get $result violations] *hold*]
} {1 plan:block:exit_hold}

test block-timing-exit-hold-met {the block's own exit hold against precharge is met, each pair of exits with its own sense inverter} {
    expr {[dict get [timing_run ss] exit_precharge] > 0}
} 1

# parasitics
test block-timing-spef-pairs {the wire capacitance of each pair comes from the SPEF, and a difference over the bound fails} -setup {
    set spef [block_spef [file join $::block_timing_folder pairs.spef] 1.0 1.2]
} -body {
    set result [timing_run ss spef $spef]
    set differences [lsort -unique [lmap pair [dict get $result pairs] {format %.3f [lindex $pair 3]}]]
    list [llength [dict get $result pairs]] $differences [expr {"plan:block:imbalance" in [dict get $result violations]}]
} -result {32 0.200 1}

test block-timing-spef-within {a difference under the bound passes} -setup {
    set spef [block_spef [file join $::block_timing_folder within.spef] 1.0 1.1]
} -body {
    expr {"plan:block:imbalance" in [dict get [timing_run ss spef $spef] violations]}
} -result 0

test block-timing-spef-missing {a SPEF that is asked for and missing fails} {
    catch {block_timing::run_corner ss [dict create folder $::block_timing_folder spef /nonexistent/pipeline.spef search 0]} message
    set message
} {block_timing: no SPEF of ss at /nonexistent/pipeline.spef}

test block-timing-spef-partial {a SPEF that leaves a net out fails} -setup {
    set spef [block_spef [file join $::block_timing_folder partial.spef] 1.0 1.0 {lane3_2_n}]
} -body {
    catch {block_timing::run_corner ss [dict create folder $::block_timing_folder spef $spef search 0]} message
    set message
} -result {block_timing: the SPEF leaves 1 drivers unannotated and 0 partly so: lane3_stage2/Y_N}

test block-timing-spef-no-bound {a SPEF without a bound to hold it to fails} -setup {
    set spef [block_spef [file join $::block_timing_folder bound.spef] 1.0 1.0]
} -body {
    catch {block_timing::judge [block_timing::run_corner ss [dict create folder $::block_timing_folder spef $spef search 0]] ""} message
    set message
} -result {block_timing: a SPEF is given but reports/imbalance.md holds no bound; run make imbalance}

test block-timing-no-liberty {a missing Liberty fails} -setup {
    set saved $block_timing::libraries
    set block_timing::libraries {ss ibcel_ss_missing}
} -body {
    catch {block_timing::run_corner ss [dict create folder $::block_timing_folder search 0]} message
    string map [list $block_timing::root ROOT] $message
} -cleanup {
    set block_timing::libraries $saved
} -result {block_timing: no Liberty of ss at ROOT/lib/ibcel_ss_missing.lib}

# frequency
test block-timing-frequency {the shortest period of the setup checks is found to 1 ps, and a failing exit hold leaves none for every check} {
    set result [block_timing::judge [block_timing::run_corner ss [dict create folder $::block_timing_folder \
        netlist [file join $::ibcel_tests::here cases block_timing one_sense.v]]] 0.15]
    set shortest [dict get $result shortest_setup]
    list [dict get $result shortest] [expr {$shortest > 0.2 && $shortest < 2.0}]
} {none 1}

test block-timing-frequency-block {the block without parasitics meets every check up to a period of its own} {
    set result [block_timing::judge [block_timing::run_corner ss [dict create folder $::block_timing_folder]] 0.15]
    set shortest [dict get $result shortest]
    expr {$shortest ne "none" && $shortest >= [dict get $result shortest_setup] - 1e-9 && $shortest < 2.0}
} 1

# OpenSTA's output
test block-timing-parse-stray {a line without the tag fails with the line} {
    catch {block_timing::parse "ibcel input_delay 0.1\nWarning 1650: pipeline.spef line 3, net x not found.\nibcel end"} message
    set message
} {block_timing: OpenSTA printed a line that the script cannot read: 'Warning 1650: pipeline.spef line 3, net x not found.'}

test block-timing-parse-unfinished {output without its end fails} {
    catch {block_timing::parse "ibcel input_delay 0.1"} message
    set message
} {block_timing: OpenSTA stopped before the end of its measurements}

test block-timing-parse-garbled {a slack that is no number fails} {
    catch {block_timing::parse "ibcel entry 0 0.8 nan\nibcel end"} message
    set message
} {block_timing: OpenSTA's 'entry' line gives 'nan' where a number belongs: 'ibcel entry 0 0.8 nan'}

test block-timing-parse-short {a line with a value missing fails} {
    catch {block_timing::parse "ibcel exit 0 0.8 -0.1 lane0_stage4/Y\nibcel end"} message
    set message
} {block_timing: OpenSTA's 'exit' line holds 4 values, not 5: 'ibcel exit 0 0.8 -0.1 lane0_stage4/Y'}

test block-timing-parse-error {an error inside OpenSTA is passed on} {
    catch {block_timing::parse "ibcel error OpenSTA found no max path"} message
    set message
} {block_timing: OpenSTA stopped: OpenSTA found no max path}

test block-timing-parse-lines {tagged lines become figures} {
    set parsed [block_timing::parse "ibcel input_delay 0.18\nibcel entry 0 0.86 0.10\nibcel period all none\nibcel end"]
    list [dict get $parsed input_delay] [dict get $parsed entry] [dict get $parsed period]
} {0.18 {0 {0.86 0.10}} {all none}}

# OpenSTA's check tables
test block-timing-table-slew {a slew table gives one row per pin} {
    block_timing::table_rows slew [timing_case slew.txt]
} {{lane6_stage1/CLK 0.1800 0.0909 0.0891} {lane0_exit/CLK 0.3000 0.3100 -0.0100}}

test block-timing-table-pulse {a pulse width row keeps its phase} {
    lindex [block_timing::table_rows pulse_width [timing_case pulse_width.txt]] 1
} {{lane0_exit/CLK low} 0.2643 1.0227 0.7584}

test block-timing-table-load {rows of the capacitance table come apart by blank lines} {
    llength [block_timing::table_rows load [timing_case load.txt]]
} 2

test block-timing-table-garbled {a row that cannot be read fails} {
    catch {block_timing::table_rows slew [timing_case slew_garbled.txt]} message
    set message
} {block_timing: cannot read this line of OpenSTA's slew checks: 'lane6_stage1/CLK                        0.1800    fast      0.0891 (MET)'}

test block-timing-table-verdict {a negative slack marked as met fails} {
    catch {block_timing::table_rows slew "lane0_exit/CLK 0.3000 0.3100 -0.0100 (MET)"} message
    set message
} {block_timing: OpenSTA's slew slack -0.0100 is marked MET: 'lane0_exit/CLK 0.3000 0.3100 -0.0100 (MET)'}

test block-timing-table-rounded {a slack printed as zero and marked as failing fails} {
    lindex [block_timing::table_rows pulse_width "lane0_exit/CLK (high)                   0.2331    0.2330    0.0000 (VIOLATED)"] 0 3
} -0.00005

test block-timing-worst-pin {the worst pin of each kind, given in both orders} {
    set cells {lane0_exit dr2cmos_1 lane1_exit dr2cmos_1}
    set first {{lane0_exit/CLK 0.3 0.10 0.20} {lane1_exit/CLK 0.3 0.25 0.05}}
    lmap rows [list $first [lreverse $first]] {
        lindex [lsearch -inline -index 1 [block_timing::worst_by_pin slew $rows $cells CLK] CLK] 2
    }
} {lane1_exit/CLK lane1_exit/CLK}

test block-timing-worst-pin-missing {a clock pin without a check fails} {
    catch {block_timing::worst_by_pin slew {{lane0_exit/CLK 0.3 0.10 0.20}} {lane0_exit dr2cmos_1 lane1_exit dr2cmos_1} CLK} message
    set message
} {block_timing: OpenSTA reported no slew check on lane1_exit/CLK}

# parasitic annotation
test block-timing-annotation-met {a fully annotated SPEF passes} {
    block_timing::annotation {{Found 0 unannotated drivers.} {Found 0 partially unannotated drivers.}}
} {}

test block-timing-annotation-count {a report without its counts fails} {
    catch {block_timing::annotation {{Found 0 unannotated drivers.}}} message
    set message
} {block_timing: OpenSTA's parasitic annotation report gives no count of partially unannotated drivers}

# the bound
test block-timing-bound {the bound is read from its row} -setup {
    set path [file join $::block_timing_folder imbalance_bound.md]
    set channel [open $path w]
    puts $channel "| figure | value |\n|---|---|\n| largest imbalance that held | 0.20 fF |\n| bound | 0.150 fF |"
    close $channel
} -body {
    block_timing::bound $path
} -result 0.150

test block-timing-bound-none {no report gives no bound} {
    block_timing::bound /nonexistent/imbalance.md
} {}

test block-timing-bound-garbled {a report without a readable bound fails} -setup {
    set path [file join $::block_timing_folder imbalance_garbled.md]
    set channel [open $path w]
    puts $channel "| bound | small fF |"
    close $channel
} -body {
    catch {block_timing::bound $path} message
    string map [list $path PATH] $message
} -result {block_timing: PATH holds no single row '| bound | VALUE fF |'}

# options and the pending list
test block-timing-option-spef {a SPEF of an unknown corner is refused} {
    catch {block_timing::options {-spef ff=pipeline.spef}} message
    set message
} {block_timing: -spef takes CORNER=FILE with a corner of tt, ss, got 'ff=pipeline.spef'}

test block-timing-option-input {an input edge other than fall or rise is refused} {
    catch {block_timing::options {-input late 0.09}} message
    set message
} {block_timing: -input takes fall or rise and an offset in ns, got 'late 0.09'}

test block-timing-unlisted {a failure that signoff/pending lists passes, another does not} {
    block_timing::unlisted {ss {violations {plan:block:exit_hold plan:block:entry_setup}}} \
        [file join $::block_timing_cases pending.txt]
} {plan:block:entry_setup}

test block-timing-unlisted-no-pending {a pending list that is not there fails} {
    catch {block_timing::unlisted {ss {violations {plan:block:exit_hold}}} \
        [file join $::block_timing_cases no_such_pending.txt]} message
    string match "rule: cannot read the pending list *no_such_pending.txt" $message
} 1

file delete -force $::block_timing_folder
