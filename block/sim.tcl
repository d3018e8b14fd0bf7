#!/usr/bin/env tclsh
# The block in Icarus on the cells' Verilog models. The testbench must pass
# with no mismatch, and the same testbench with clk_sense forced in phase
# with the port clock must fail with mismatches, so that the run is shown
# to see a wrong clock phase.
#
#   tclsh block/sim.tcl [FOLDER]

namespace eval block_sim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable testbench block/pipeline_test.v
    variable netlist block/pipeline.v
    variable checks 256
}

proc block_sim::sources {} {
    variable root
    variable testbench
    variable netlist
    set models [lsort [glob -nocomplain -directory [file join $root verilog] *.v]]
    if {$models eq ""} {
        error "sim.tcl: no cell models in [file join $root verilog]"
    }
    set result {}
    foreach path [list [file join $root $testbench] [file join $root $netlist] {*}$models] {
        if {![file readable $path]} {
            error "sim.tcl: cannot read $path"
        }
        lappend result $path
    }
    return $result
}

# the testbench's one PASS or FAIL line: {verdict mismatches checks}
proc block_sim::result {log} {
    set lines [regexp -all -inline -line {pipeline_test: (?:PASS|FAIL)[^\n]*} $log]
    if {[llength $lines] != 1} {
        error "sim.tcl: the log has [llength $lines] result lines, not one"
    }
    set line [lindex $lines 0]
    if {[regexp {pipeline_test: (PASS|FAIL), (\d+) mismatches in (\d+) checks} $line -> verdict mismatches checks]} {
        return [list $verdict $mismatches $checks]
    }
    if {[regexp {pipeline_test: FAIL} $line]} {
        return [list FAIL {} {}]
    }
    error "sim.tcl: cannot read the result line '$line'"
}

# Compile with specify delays. Without them the sense inverter and the
# DCML clock tree switch in the same time step, and the exit's sample
# would race its driver's precharge.
proc block_sim::run {folder name defines} {
    file mkdir $folder
    set program [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    set options [lmap define $defines {string cat -D $define}]
    file delete $program
    if {[catch {exec iverilog -g2012 -gspecify {*}$options -o $program {*}[sources] 2>@1} message]} {
        error "sim.tcl: iverilog failed on $name: $message"
    }
    set status [catch {exec vvp -n $program >& $log}]
    set channel [open $log]
    set text [read $channel]
    close $channel
    return [list $status {*}[result $text]]
}

proc block_sim::main {arguments} {
    variable root
    variable checks
    if {[llength $arguments] > 1} {
        error "usage: tclsh block/sim.tcl \[FOLDER\]"
    }
    set folder [expr {[llength $arguments] ? [lindex $arguments 0] : [file join $root build block-sim]}]

    # product clocks
    lassign [run $folder pipeline {}] status verdict mismatches count
    if {$status != 0 || $verdict ne "PASS" || $mismatches != 0 || $count != $checks} {
        error "sim.tcl: block-sim FAIL, $mismatches mismatches in $count checks (vvp status $status, log [file join $folder pipeline.log])"
    }
    puts "sim.tcl: block-sim PASS, 0 mismatches in $count checks"

    # sense clock in phase
    lassign [run $folder sense_in_phase SENSE_IN_PHASE] status verdict mismatches count
    if {$status == 0 || $verdict ne "FAIL" || $mismatches eq "" || $mismatches == 0} {
        error "sim.tcl: the run with clk_sense in phase was not refused (vvp status $status, $verdict, mismatches '$mismatches', log [file join $folder sense_in_phase.log])"
    }
    puts "sim.tcl: clk_sense in phase refused as it must be, $mismatches mismatches in $count checks"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {block_sim::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
