#!/usr/bin/env tclsh
# Wiring capacitance of each net of extracted cells, from the Cw lines that
# Magic writes into build/extracted/CELL.spice. A capacitor between two
# nets counts once for each of them.
#
#   tclsh studies/wiring/wiring.tcl NETLIST ...   a Markdown table on stdout

namespace eval wiring {}

proc wiring::value {text} {
    set scale {f 1e-15 a 1e-18 p 1e-12 n 1e-9}
    if {[regexp {^([-+0-9.eE]+)([fapn]?)$} $text -> number suffix] && [string is double -strict $number]} {
        if {$suffix ne ""} {
            set number [expr {$number * [dict get $scale $suffix]}]
        }
        return $number
    }
    error "wiring: '$text' is not a capacitance"
}

# dict of cell -> dict of net -> farads
proc wiring::load {path} {
    if {![file readable $path]} {
        error "wiring: cannot read $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set cell ""
    set nets {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        switch -regexp -- $line {
            {^$} - {^\*} - {^X} - {^M} {}
            {^\.subckt } {
                set cell [lindex $line 1]
                foreach port [lrange $line 2 end] {
                    dict set nets $port 0.0
                }
            }
            {^\.ends} {}
            {^C} {
                if {[llength $line] != 4 || $cell eq ""} {
                    error "wiring: $path line $number cannot be read: '$line'"
                }
                lassign $line name first second text
                set farads [value $text]
                foreach net [list $first $second] {
                    if {![dict exists $nets $net]} {
                        dict set nets $net 0.0
                    }
                    dict set nets $net [expr {[dict get $nets $net] + $farads}]
                }
            }
            default {
                error "wiring: $path line $number cannot be read: '$line'"
            }
        }
    }
    if {$cell eq ""} {
        error "wiring: $path holds no .subckt"
    }
    return [dict create $cell $nets]
}

proc wiring::table {cells} {
    set rows [list "| cell | net | wiring (fF) |" "|---|---|---|"]
    dict for {cell nets} $cells {
        foreach net [lsort [dict keys $nets]] {
            lappend rows [format "| %s | %s | %.3f |" $cell $net [expr {[dict get $nets $net] * 1e15}]]
        }
    }
    return [join $rows \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc == 0} {
        puts stderr "usage: tclsh studies/wiring/wiring.tcl NETLIST ..."
        exit 2
    }
    set cells {}
    foreach path $argv {
        if {[catch {wiring::load $path} result]} {
            puts stderr $result
            exit 1
        }
        set cells [dict merge $cells $result]
    }
    puts [wiring::table $cells]
}
