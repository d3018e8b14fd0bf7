#!/usr/bin/env tclsh
# Depth rule of one evaluate phase: how many stages, how many DCML stages
# in a row before an LDCML, and the deepest LDCML that may feed dr2cmos_1.
#
#   tclsh char/rule.tcl [RULE]    prints the rule as "stages N dcml_run N sense N"

namespace eval rule {
    variable path [file join [file dirname [file dirname [file normalize [info script]]]] char depth_rule.txt]
    variable keys {stages dcml_run sense}
}

proc rule::read {{path ""}} {
    variable keys
    if {$path eq ""} {
        set path $rule::path
    }
    if {![file readable $path]} {
        error "rule: cannot read the depth rule $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel
    set result {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {![regexp {^(\w+)\s+(\d+)$} $line -> key value]} {
            error "rule: $path line $number cannot be read: '$line'"
        }
        if {$key ni $keys} {
            error "rule: $path line $number names no part of the rule: '$key' (known: [join $keys {, }])"
        }
        if {[dict exists $result $key]} {
            error "rule: $path line $number gives $key a second time"
        }
        if {$value < 1} {
            error "rule: $path line $number: $key must be at least 1, got $value"
        }
        dict set result $key [scan $value %d]
    }
    foreach key $keys {
        if {![dict exists $result $key]} {
            error "rule: $path has no $key"
        }
    }
    if {[dict get $result sense] > [dict get $result stages]} {
        error "rule: $path puts the sense LDCML at depth [dict get $result sense], past [dict get $result stages] stages"
    }
    return $result
}

# keys of the pending list, the first word of each row
proc rule::listed {path} {
    if {![file readable $path]} {
        error "rule: cannot read the pending list $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel
    set result {}
    foreach line $lines {
        if {[regexp {^\s*([^#\s]\S*)} $line -> key]} {
            lappend result $key
        }
    }
    return $result
}

# Chains of the ripple check: for each run of DCML stages from the rule's
# down to none, that many D before each L, cut to DEPTH stages
proc rule::mixes {rule depth} {
    set result {}
    for {set run [dict get $rule dcml_run]} {$run >= 0} {incr run -1} {
        set pattern [string repeat D $run]L
        set mix [string range [string repeat $pattern [expr {$depth / [string length $pattern] + 1}]] 0 [expr {$depth - 1}]]
        lappend result $mix
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {puts [rule::read {*}$argv]} message]} {
        puts stderr $message
        exit 1
    }
}
