# Unit tests of the generator and the band step. A failing test named in
# misses.md is counted as a listed miss and does not fail the run.
package require tcltest 2
namespace eval ::ibcel_tests {
    variable here [file dirname [file normalize [info script]]]
    variable failed {}
}

# record each failed test by name
rename tcltest::test tcltest::test_counted
proc tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list tcltest::test_counted $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::ibcel_tests::failed $name
    }
}
proc tcltest::cleanupTests {args} {}

lappend auto_path [file join [file dirname $::ibcel_tests::here] tcl]
package require ibcel
ibcel::load_families

tcltest::configure -verbose {error}
set broken 0
foreach path [lsort [glob -directory $::ibcel_tests::here *.test]] {
    puts "== [file tail $path]"
    if {[catch {source $path} message]} {
        puts "[file tail $path] stopped: $message"
        incr broken
    }
}

# listed misses
set misses {}
set channel [open [file join $::ibcel_tests::here misses.md]]
foreach line [split [read $channel] \n] {
    if {[regexp {^\|\s*`([^`]+)`\s*\|} $line -> name]} {
        lappend misses $name
    }
}
close $channel

set failed $broken
set missed 0
foreach name $::ibcel_tests::failed {
    if {$name in $misses} {
        incr missed
        puts "listed miss: $name"
    } else {
        incr failed
    }
}
foreach name $misses {
    if {$name ni $::ibcel_tests::failed} {
        puts "listed miss $name did not fail: take it off tests/misses.md"
        incr failed
    }
}
set passed $::tcltest::numTests(Passed)
set skipped $::tcltest::numTests(Skipped)
puts "listed misses: $missed"
puts "unit: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
