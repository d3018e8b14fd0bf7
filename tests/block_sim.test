package require tcltest 2
namespace import -force tcltest::*

source [file join [file dirname $::ibcel_tests::here] block sim.tcl]
set ::block_sim_folder [file join [file dirname $::ibcel_tests::here] build tests block_sim]

# the result line
test block-sim-pass-line {a PASS line gives its counts} {
    block_sim::result "pipeline_test: PASS, 0 mismatches in 256 checks (32 cycles, 8 lanes)\n"
} {PASS 0 256}

test block-sim-fail-line {a FAIL line gives its counts} {
    block_sim::result "pipeline_test: cycle 3 lane 1: Q is 1, expected 0 (D 1)\nFATAL: block/pipeline_test.v:80: pipeline_test: FAIL, 1 mismatches in 256 checks (32 cycles, 8 lanes)\n"
} {FAIL 1 256}

test block-sim-timeout-line {a FAIL line without counts is a failure without counts} {
    block_sim::result "FATAL: pipeline_test: FAIL, the run timed out after 24 of 256 checks\n"
} {FAIL {} {}}

test block-sim-no-line {a log without a result fails} {
    catch {block_sim::result "VCD info: dumpfile opened\n"} message
    set message
} {sim.tcl: the log has 0 result lines, not one}

test block-sim-garbled-line {a PASS line without its counts fails} {
    catch {block_sim::result "pipeline_test: PASS, some mismatches\n"} message
    set message
} {sim.tcl: cannot read the result line 'pipeline_test: PASS, some mismatches'}

# Icarus runs
test block-sim-product {the block passes with its own clocks} {
    block_sim::run $::block_sim_folder pipeline {}
} {0 PASS 0 256}

test block-sim-sense-in-phase {a sense clock in phase with the port gives mismatches and a failing run} {
    lassign [block_sim::run $::block_sim_folder sense_in_phase SENSE_IN_PHASE] status verdict mismatches checks
    list [expr {$status != 0}] $verdict [expr {$mismatches > 0}] $checks
} {1 FAIL 1 256}

test block-sim-main {make block-sim's script passes the product and refuses the phase variant} -body {
    block_sim::main [list $::block_sim_folder]
} -cleanup {
    file delete -force $::block_sim_folder
} -match glob -output "sim.tcl: block-sim PASS, 0 mismatches in 256 checks\nsim.tcl: clk_sense in phase refused as it must be, * mismatches in 256 checks\n" -result {}
