#!/usr/bin/env tclsh
# Hand check of the energy bench. We run benches/energy.sp itself on stand-in
# cells of capacitors and ideal switches, so its own meters and arithmetic are
# judged against a hand calculation of C V squared per cycle.

namespace eval energy_check {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable failure "energy hand check failed"
    variable tolerance 0.02
    variable vdd 1.2

    # expected figures from C V squared, fJ per stage per cycle at 1.2 V (1.44 fJ per fF)
    # dcml_buf_1: 2 fF charged in 8 of 32 cycles, 3 fF of clock in every cycle
    # ldcml_buf_1: 5 fF charged in 8 of 32 cycles, 1 fF of clock in every cycle
    # inv_1: 3 fF charged in 16 of 32 cycles
    variable hand {
        dcml_buf_1_supply_fj  0.72
        dcml_buf_1_clock_fj   4.32
        dcml_buf_1_fj         5.04
        ldcml_buf_1_supply_fj 1.80
        ldcml_buf_1_clock_fj  1.44
        ldcml_buf_1_fj        3.24
        inv_1_fj              2.16
        dcml_buf_1_vs_inv_1   2.333333
    }
}

# name = value lines of an ngspice output
proc energy_check::figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^(\w+)\s*=\s*(\S+)} $line -> name value]} continue
        if {[dict exists $figures $name] && [dict get $figures $name] ne $value} {
            dict set figures $name "printed twice, as [dict get $figures $name] and $value"
            continue
        }
        dict set figures $name $value
    }
    return $figures
}

# problems of printed figures against the hand figures
proc energy_check::judge {figures} {
    variable hand
    variable tolerance
    set problems {}
    dict for {name expected} $hand {
        if {![dict exists $figures $name]} {
            lappend problems "$name not printed"
            continue
        }
        set value [dict get $figures $name]
        if {[string match "printed twice*" $value]} {
            lappend problems "$name $value"
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            lappend problems "$name is '$value', not a number"
            continue
        }
        set off [expr {($value - $expected) / $expected}]
        if {abs($off) > $tolerance} {
            lappend problems [format "%s = %g against %g expected, %+.1f %%" $name $value $expected [expr {100 * $off}]]
        }
    }
    return $problems
}

# the deck must hold the drivers that pattern.tcl prints
proc energy_check::pattern_holds {deck pattern} {
    set pattern [string trim $pattern]
    expr {$pattern ne "" && [string first "\n$pattern\n" "\n$deck\n"] >= 0}
}

proc energy_check::read_file {path what} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# run folder, deck and ngspice, as the characteriser runs them
proc energy_check::simulate {run deck} {
    variable here
    variable root
    variable vdd
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    uplevel #0 [list source [file join $root char sim.tcl]]

    # signoff's header, with the stand-ins in place of the extracted cells
    set lines [split [string trimright $deck \n] \n]
    sim::prepare $run [join [list "* energy hand check on stand-in cells" \
        ".param vdd = $vdd" ".param vbias = 0.7" ".include [file join $here standins.sp]" \
        {*}[lrange $lines 1 end]] \n]\n
    sim::run [list [list $run "energy hand check"]] 1
    return [read_file [file join $run ngspice.log] "ngspice output"]
}

proc energy_check::main {} {
    variable here
    variable root
    variable hand
    variable failure
    variable tolerance
    set problems {}

    if {[catch {
        set deck [read_file [file join $root benches energy.sp] "energy bench"]
        set pattern [exec tclsh [file join $here pattern.tcl]]
        if {![pattern_holds $deck $pattern]} {
            lappend problems "the drivers in benches/energy.sp are not those that benches/energy/pattern.tcl prints"
        }
        set figures [figures [simulate [file join $root build energy_check] $deck]]
    } message]} {
        puts "$failure: $message"
        return 1
    }
    lappend problems {*}[judge $figures]

    # table
    puts [format "%-24s %12s %12s" figure printed expected]
    dict for {name expected} $hand {
        set value [expr {[dict exists $figures $name] ? [dict get $figures $name] : "-"}]
        puts [format "%-24s %12s %12s" $name $value $expected]
    }

    if {[llength $problems] > 0} {
        foreach problem $problems {
            puts "$failure: $problem"
        }
        return 1
    }
    puts "energy hand check passed: [dict size $hand] figures within [expr {round(100 * $tolerance)}] % of C V squared"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [energy_check::main]
}
