package require tcltest 2
namespace import -force tcltest::*

source [file join [file dirname $::ibcel_tests::here] benches energy check.tcl]
set cases [file join $energy_check::root tests cases energy]

proc output {name} {
    energy_check::read_file [file join $::cases $name] "test output"
}

# one printed figure set to a share of its hand figure
proc scaled {name share} {
    set value [expr {[dict get $energy_check::hand $name] * $share}]
    regsub -line "^$name\\s*=.*$" [output standin.txt] "$name = $value" text
    energy_check::judge [energy_check::figures $text]
}

# recorded runs
test standin-passes {the clean deck on the stand-ins meets every hand figure} {
    energy_check::judge [energy_check::figures [output standin.txt]]
} {}

test flipped-supply-fails {the measured supply taken with ngspice's sign fails its term, the total and the ratio} {
    set problems [energy_check::judge [energy_check::figures [output flipped_supply.txt]]]
    lmap problem $problems {lindex $problem 0}
} {dcml_buf_1_supply_fj dcml_buf_1_fj dcml_buf_1_vs_inv_1}

test short-run-fails {a run that stops before the last measured cycle prints failed, which is no number} {
    set problems [energy_check::judge [energy_check::figures [output short_run.txt]]]
    list [llength $problems] [lindex $problems 0]
} {8 {dcml_buf_1_supply_fj is 'failed', not a number}}

test figure-missing {a figure not printed fails} {
    energy_check::judge [energy_check::figures [output no_ratio.txt]]
} {{dcml_buf_1_vs_inv_1 not printed}}

test output-empty {an empty output fails every figure} {
    llength [energy_check::judge [energy_check::figures ""]]
} 8

test output-absent {a missing output file fails} {
    catch {energy_check::read_file [file join $::cases absent.txt] "ngspice output"} message
    string match "no ngspice output at *absent.txt" $message
} 1

test figure-garbled {nan is no number} {
    regsub -line {^inv_1_fj\s*=.*$} [output standin.txt] "inv_1_fj = nan" text
    energy_check::judge [energy_check::figures $text]
} {{inv_1_fj is 'nan', not a number}}

test figure-twice {a figure printed twice with two values fails} {
    set text "[output standin.txt]\ndcml_buf_1_clock_fj = 4.40\n"
    energy_check::judge [energy_check::figures $text]
} {{dcml_buf_1_clock_fj printed twice, as 4.32000e+00 and 4.40}}

# the 2 % bound, from above and from below
test above-inside {1.9 % above passes} {
    scaled dcml_buf_1_clock_fj 1.019
} {}

test above-past {2.1 % above fails} {
    scaled dcml_buf_1_clock_fj 1.021
} {{dcml_buf_1_clock_fj = 4.41072 against 4.32 expected, +2.1 %}}

test below-inside {1.9 % below passes} {
    scaled ldcml_buf_1_supply_fj 0.981
} {}

test below-past {2.1 % below fails} {
    scaled ldcml_buf_1_supply_fj 0.979
} {{ldcml_buf_1_supply_fj = 1.7622 against 1.8 expected, -2.1 %}}

test negative-fails {a supply term printed negative fails} {
    llength [scaled inv_1_fj -1]
} 1

# drivers against the generator
set pattern [exec tclsh [file join $energy_check::here pattern.tcl]]
set deck [energy_check::read_file [file join $energy_check::root benches energy.sp] "energy bench"]

test pattern-held {the bench holds the generator's drivers} {
    energy_check::pattern_holds $deck $pattern
} 1

test pattern-changed {a driver line moved by one cycle is found} {
    set changed [string map {{+ {4*period + launch}} {+ {5*period + launch}}} $deck]
    energy_check::pattern_holds $changed $pattern
} 0

test pattern-empty {an empty generator output is no match} {
    energy_check::pattern_holds $deck ""
} 0

cleanupTests
if {[file normalize $argv0] eq [file normalize [info script]]} {
    exit [expr {$tcltest::numTests(Failed) > 0}]
}
