#!/usr/bin/env tclsh
# Bound on the routed capacitance between Y and Y_N of a current-mode pair.
# The exit bench's DDDL lane runs at ss with the same extra capacitance on one
# output of every stage, stepped up until the exit reads a cycle wrong or the
# LDCML's differential at the sample falls under 0.30 VDD. block/sta.tcl
# reads the bound from the report.
#
#   tclsh studies/imbalance/imbalance.tcl REPORT.md

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root char char.tcl]
source [file join $root benches exit write.tcl]

namespace eval imbalance {
    variable root $::root
    variable command "make imbalance"
    variable corner ss
    variable cells {dcml_buf_1 ldcml_buf_1 inv_1 dr2cmos_1}
    variable stages {1 2 3 4}

    # fF
    variable step 0.05
    variable largest 2.0

    variable threshold 0.30

    # The bound keeps a quarter of the largest imbalance that held in hand,
    # because no bench simulates device mismatch yet and the extraction of
    # a short routed net has an error of its own.
    variable margin 0.25

    # Extra capacitance on Y_N slows the cycles of a 1, on Y those of a 0.
    variable sides {y_n y}
}

proc imbalance::format_ff {value} {
    return [format %.2f $value]
}

# The exit bench at one corner with IMBALANCE fF on the SIDE output of
# every stage; the bench's own title stays first, as ngspice wants.
proc imbalance::deck {corner side imbalance} {
    variable root
    variable cells
    variable stages
    set bench [exit_bench::bench]
    set lines [split [string trimright $bench \n] \n]
    if {[lindex $lines end] ne ".end" || [llength [lsearch -all -exact $lines .end]] != 1} {
        error "imbalance: the exit bench does not end in a single .end line"
    }
    foreach stage $stages {
        if {![llength [lsearch -regexp $lines "^xstage$stage \\S+ \\S+ clk_dcml vbias y$stage y${stage}_n "]]} {
            error "imbalance: the exit bench has no stage $stage driving y$stage and y${stage}_n"
        }
    }
    set node [dict get {y_n _n y ""} $side]

    # A stage that latches the wrong sign never reaches the 0.30 VDD point
    # that the resolve measures seek, and ngspice takes that as an error,
    # so those measures are left out.
    set lines [lsearch -all -inline -not -regexp $lines {^\.meas tran (resolve_|earliest_resolve_|latest_resolve_)}]

    set header [list [lindex $lines 0] \
        ".lib $sim::models [dict get $corner section]" \
        ".temp [dict get $corner temp]" \
        ".param vdd = [dict get $corner vdd]" \
        ".param vbias = [dict get $corner vbias]" \
        ".param imbalance = [format_ff $imbalance]f" \
        ".option seed=1"]
    foreach cell $cells {
        lappend header ".include [file join $root build extracted $cell.spice]"
    }
    set extra [list "" "* imbalance on the $side output of every stage"]
    foreach stage $stages {
        lappend extra "cimbalance$stage y$stage$node 0 {imbalance}"
    }
    return [join [concat $header [lrange $lines 1 end-1] $extra [list "" .end]] \n]\n
}

# the bench's figures from an ngspice log: errors and the least input for
# each value, in volts
proc imbalance::figures {log} {
    set printed [measure::printed $log {dr2cmos_1_errors least_input_one least_input_zero} imbalance]
    return [dict create errors [dict get $printed dr2cmos_1_errors] \
        one [dict get $printed least_input_one] zero [dict get $printed least_input_zero]]
}

# a run holds when the exit read every cycle right and both values kept
# THRESHOLD VDD at the sample
proc imbalance::holds {figures vdd} {
    variable threshold
    set least [expr {$threshold * $vdd}]
    return [expr {[dict get $figures errors] == 0
        && [dict get $figures one] >= $least && [dict get $figures zero] >= $least}]
}

# rows {imbalance side errors one zero holds} -> the largest imbalance at
# which every side held and every smaller step held too, or "" if none
proc imbalance::largest_held {rows} {
    set steps {}
    foreach row $rows {
        lassign $row value side errors one zero holds
        dict lappend steps $value $holds
    }
    set result ""
    foreach value [lsort -real [dict keys $steps]] {
        if {0 in [dict get $steps $value]} {
            break
        }
        set result $value
    }
    return $result
}

proc imbalance::bound {held} {
    variable margin
    return [expr {$held * (1.0 - $margin)}]
}

proc imbalance::report {rows held vdd} {
    variable command
    variable corner
    variable threshold
    variable margin
    variable step
    variable cells
    if {$held eq ""} {
        error "imbalance: the lane fails with no extra capacitance"
    }
    set lines [list "# Y and Y_N imbalance" "" \
        "Written by `$command` (`studies/imbalance/imbalance.tcl`), which runs the exit bench (`benches/exit.sp`, written by `tclsh benches/exit/write.tcl`) in ngspice at $corner on the netlists of `signoff extract signoff/ibcel.toml [join $cells { }]`." "" \
        "The router sets the wires of Y and Y_N apart, so a pair can carry more capacitance on one output than on the other. The bench's DDDL lane into dr2cmos_1 runs 32 random cycles at 500 MHz with the same extra capacitance on one output of each of its four stages, in steps of [format_ff $step] fF. Extra capacitance on every Y_N slows the cycles of a 1 and on every Y those of a 0. A step holds when the exit reads every cycle right and the LDCML's differential at the sense edge keeps at least [format %.2f $threshold] VDD ([format %.3f [expr {$threshold * $vdd}]] V) for both values. The least input is A - A_N over the cycles of a 1 and A_N - A over those of a 0." "" \
        "| extra capacitance (fF) | on | errors of 32 | least input for a 1 (V) | for a 0 (V) | holds |" \
        "|---:|---|---:|---:|---:|---|"]
    foreach row $rows {
        lassign $row value side errors one zero holds
        lappend lines [format "| %s | %s | %d | %.3f | %.3f | %s |" [format_ff $value] [string toupper $side] \
            [expr {round($errors)}] $one $zero [expr {$holds ? "yes" : "no"}]]
    }
    lappend lines "" "The bound is the largest imbalance that held less a margin of [expr {round($margin * 100)}] %, for device mismatch, which no bench simulates yet, and for the accuracy of the extraction. `block/sta.tcl` compares the difference of the routed wire capacitance of Y and Y_N of every current-mode pair with it." "" \
        "| figure | value |" "|---|---|" \
        "| largest imbalance that held | [format_ff $held] fF |" \
        "| margin | [expr {round($margin * 100)}] % |" \
        "| bound | [format %.3f [bound $held]] fF |"
    if {0 ni [lmap row $rows {lindex $row end}]} {
        lappend lines "" "The lane held at every step, so the bound is at least this."
    }
    return [join $lines \n]\n
}

proc imbalance::main {arguments} {
    variable root
    variable corner
    variable cells
    variable sides
    variable step
    variable largest
    if {[llength $arguments] != 1} {
        error "usage: tclsh studies/imbalance/imbalance.tcl REPORT.md"
    }
    set output [lindex $arguments 0]
    foreach cell $cells {
        set netlist [file join $root build extracted $cell.spice]
        if {![file readable $netlist]} {
            error "imbalance: no $netlist; run signoff extract signoff/ibcel.toml $cell first"
        }
    }
    set started [clock seconds]
    set values [char::corner $corner]
    set vdd [dict get $values vdd]

    # step both sides together and stop at the first step that fails
    set rows {}
    set count [expr {int(round($largest / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set value [expr {$index * $step}]
        set jobs {}
        foreach side $sides {
            set folder [file join $root build imbalance [format_ff $value]_$side]
            sim::prepare $folder [deck $values $side $value]
            lappend jobs [list $folder "imbalance [format_ff $value] fF on $side"]
        }
        sim::run $jobs 2
        set failed 0
        foreach side $sides job $jobs {
            set channel [open [file join [lindex $job 0] ngspice.log]]
            set figures [figures [read $channel]]
            close $channel
            set holds [holds $figures $vdd]
            lappend rows [list $value $side {*}[dict values $figures] $holds]
            if {!$holds} {
                set failed 1
            }
        }
        if {$failed} {
            break
        }
    }
    set held [largest_held $rows]
    set channel [open $output.part w]
    puts -nonewline $channel [report $rows $held $vdd]
    close $channel
    file rename -force $output.part $output
    puts "imbalance: largest imbalance that held [format_ff $held] fF, bound [format %.3f [bound $held]] fF, in [expr {[clock seconds] - $started}] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {imbalance::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
