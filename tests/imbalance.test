package require tcltest 2
namespace import -force tcltest::*

source [file join [file dirname $::ibcel_tests::here] studies imbalance imbalance.tcl]

proc imbalance_log {errors one zero} {
    return "least_input_one     =  $one\nleast_input_zero    =  $zero\ndr2cmos_1_errors    =  $errors\n"
}

set ::imbalance_corner {name ss process ss vdd 1.08 temp 125 vbias 0.7 section mos_ss}

# deck
test imbalance-deck-nodes {the extra capacitance sits on the chosen output of every stage} {
    lmap side {y_n y} {
        lsearch -all -inline -regexp [split [imbalance::deck $::imbalance_corner $side 0.2] \n] {^cimbalance}
    }
} {{{cimbalance1 y1_n 0 {imbalance}} {cimbalance2 y2_n 0 {imbalance}} {cimbalance3 y3_n 0 {imbalance}} {cimbalance4 y4_n 0 {imbalance}}} {{cimbalance1 y1 0 {imbalance}} {cimbalance2 y2 0 {imbalance}} {cimbalance3 y3 0 {imbalance}} {cimbalance4 y4 0 {imbalance}}}}

test imbalance-deck-order {the bench's title stays first, the corner and the step follow it, and .end closes the deck} {
    set lines [split [string trimright [imbalance::deck $::imbalance_corner y_n 0.25] \n] \n]
    list [string match "* ibcel exit:*" [lindex $lines 0]] [lindex $lines 5] [lindex $lines end] \
        [llength [lsearch -all -exact $lines .end]]
} {1 {.param imbalance = 0.25f} .end 1}

test imbalance-deck-no-resolve {the resolve measures, which fail on a wrong sign, are left out and the errors kept} {
    set text [imbalance::deck $::imbalance_corner y_n 0.25]
    list [regexp {\.meas tran (resolve_|earliest_resolve|latest_resolve)} $text] [regexp {\.meas tran dr2cmos_1_errors } $text]
} {0 1}

# figures
test imbalance-figures {errors and both least inputs are read} {
    imbalance::figures [imbalance_log 0.00000e+00 5.47537e-01 1.04198e+00]
} {errors 0.00000e+00 one 5.47537e-01 zero 1.04198e+00}

test imbalance-figures-failed {a measure that failed stops the study} {
    catch {imbalance::figures [imbalance_log 0 failed 1.0]} message
    set message
} {imbalance: the log gives 'failed' for least_input_one}

test imbalance-figures-missing {a log without the error count stops the study} {
    catch {imbalance::figures "least_input_one = 0.5\nleast_input_zero = 0.9\n"} message
    set message
} {imbalance: the log prints 0 values of dr2cmos_1_errors, not one}

# a step holds
test imbalance-holds-at {a least input of exactly 0.30 VDD holds} {
    imbalance::holds {errors 0 one 0.324 zero 0.9} 1.08
} 1

test imbalance-holds-under {a least input 1 mV under 0.30 VDD fails, for either value} {
    list [imbalance::holds {errors 0 one 0.323 zero 0.9} 1.08] [imbalance::holds {errors 0 one 0.9 zero 0.323} 1.08]
} {0 0}

test imbalance-holds-error {one wrong sample fails with a full differential} {
    imbalance::holds {errors 1 one 1.0 zero 1.0} 1.08
} 0

# the largest imbalance that held
test imbalance-largest {the last step at which both sides held, given in both orders} {
    set rows {{0.0 y_n 0 0.7 0.9 1} {0.0 y 0 0.7 0.9 1} {0.05 y_n 0 0.6 1.0 1} {0.05 y 0 0.8 0.8 1} {0.1 y_n 0 0.2 1.0 0} {0.1 y 0 0.9 0.7 1}}
    list [imbalance::largest_held $rows] [imbalance::largest_held [lreverse $rows]]
} {0.05 0.05}

test imbalance-largest-none {a lane that fails with no imbalance has no bound} {
    imbalance::largest_held {{0.0 y_n 1 -0.2 0.9 0} {0.0 y 0 0.7 0.9 1}}
} {}

test imbalance-bound {the bound keeps its margin} {
    format %.3f [imbalance::bound 0.2]
} 0.150

test imbalance-report-none {no report is written without a bound} {
    catch {imbalance::report {{0.0 y_n 1 -0.2 0.9 0}} "" 1.08} message
    set message
} {imbalance: the lane fails with no extra capacitance}

test imbalance-report-bound {the report's bound row is the one block/sta.tcl reads} -setup {
    set path [file join [tcltest::temporaryDirectory] imbalance_report.md]
    set channel [open $path w]
    puts -nonewline $channel [imbalance::report {{0.2 y_n 0 0.4 0.9 1} {0.2 y 0 0.9 0.6 1} {0.25 y_n 0 0.2 1.0 0}} 0.2 1.08]
    close $channel
    source [file join [file dirname $::ibcel_tests::here] block sta.tcl]
} -body {
    block_timing::bound $path
} -cleanup {
    file delete $path
} -result 0.150

test imbalance-report-held-throughout {a lane that never failed says that its bound is a floor} {
    list [string match "*at least this*" [imbalance::report {{0.0 y_n 0 0.7 0.9 1} {0.0 y 0 0.7 0.9 1}} 0.0 1.08]] \
        [string match "*at least this*" [imbalance::report {{0.0 y_n 0 0.7 0.9 1} {0.05 y_n 0 0.2 0.9 0} {0.05 y 0 0.9 0.6 1}} 0.0 1.08]]
} {1 0}
