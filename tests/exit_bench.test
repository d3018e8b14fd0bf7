package require tcltest 2
namespace import -force tcltest::*

source [file join [file dirname $::ibcel_tests::here] benches exit write.tcl]

proc bench_lines {pattern} {
    lsearch -all -inline -regexp [split [exit_bench::bench] \n] $pattern
}

# committed decks
test exit-bench-written {the committed decks are those that write.tcl writes} {
    exit_bench::main --check
} {write.tcl: benches/exit.sp and studies/exit/early.sp are as written}

test exit-bench-stale {a committed deck that differs fails the check} -setup {
    set saved $exit_bench::root
    set scratch [file join [tcltest::temporaryDirectory] exit_bench_stale]
    file delete -force $scratch
    file mkdir [file join $scratch benches] [file join $scratch studies exit]
    exit_bench::write_text [file join $scratch benches exit.sp] [string map {{.param edge = 30p} {.param edge = 40p}} [exit_bench::bench]]
    exit_bench::write_text [file join $scratch studies exit early.sp] [exit_bench::early]
    set exit_bench::root $scratch
} -body {
    catch {exit_bench::main --check} message
    set message
} -cleanup {
    set exit_bench::root $saved
    file delete -force $scratch
} -result {write.tcl: benches/exit.sp differ from what tclsh benches/exit/write.tcl writes}

# data
test exit-bench-data {fixed seed, four settling cycles, both values among the measured ones} {
    set data [exit_bench::data]
    set measured [lrange $data 4 end]
    list [llength $data] [expr {$data eq [exit_bench::data]}] [expr {0 in $measured && 1 in $measured}]
} {36 1 1}

# measures
test exit-bench-every-cycle {the error sum names each measured cycle once} {
    set sum [lindex [bench_lines {^\.meas tran dr2cmos_1_errors }] 0]
    regexp {param='([^']*)'} $sum -> terms
    set names [lmap term [split $terms +] {string trim $term}]
    set wanted {}
    for {set cycle 4} {$cycle < 36} {incr cycle} {
        lappend wanted error_$cycle
    }
    expr {$names eq $wanted}
} 1

test exit-bench-polarity {a cycle of a 1 reads A - A_N and a 0 A_N - A, each with its own Q bound} {
    set data [exit_bench::data]
    set problems {}
    for {set cycle 4} {$cycle < 36} {incr cycle} {
        if {[lindex $data $cycle]} {
            set difference {v(y4) - v(y4_n)}
            set wrong "q_$cycle < 0.9*vdd"
        } else {
            set difference {v(y4_n) - v(y4)}
            set wrong "q_$cycle > 0.1*vdd"
        }
        if {[llength [bench_lines "^\\.meas tran input_$cycle find par\\('[regsub -all {[()]} $difference {\\&}]'\\) "]] != 1} {
            lappend problems input_$cycle
        }
        if {[llength [bench_lines "^\\.meas tran error_$cycle param='[regsub -all {[.*]} $wrong {\\&}] \\? 1 : 0'\$"]] != 1} {
            lappend problems error_$cycle
        }
    }
    set problems
} {}

test exit-bench-sources {A falls in the cycles of a 0 and A_N in those of a 1} {
    set data [exit_bench::data]
    list [lindex [exit_bench::mask vzero zero $data 0] 0] [lindex [exit_bench::mask vone one $data 1] 0]
} {{vzero zero 0 pwl(0 0} {vone one 0 pwl(0 {vdd}}}
