#!/usr/bin/env tclsh
# Depth rule of a structural netlist of our cells. Each path from a
# cmos2dr_1 through DCML and LDCML stages to a dr2cmos_1 is followed pair by
# pair and judged against char/depth_rule.txt. A break fails unless
# signoff/pending lists the path's mix as plan:depth:lane/MIX, and a listed
# mix under which nothing breaks fails too. A netlist that cannot be read
# to the end always fails.
#
#   tclsh block/depth.tcl [-rule RULE] [-pending PENDING] NETLIST

namespace eval depth {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable prefix plan:depth:lane/

    # pins of each cell; kind D and L are the stages, and pairs name the
    # dual-rail pins
    variable cells {
        inv_1       {kind cmos pins {A Y} outputs {Y}}
        tap_1       {kind cmos pins {} outputs {}}
        cmos2dr_1   {kind entry pins {A Y Y_N} outputs {Y Y_N} pairs {{Y Y_N}}}
        dcml_buf_1  {kind D pins {A A_N CLK VBIAS Y Y_N} outputs {Y Y_N} pairs {{A A_N} {Y Y_N}}}
        ldcml_buf_1 {kind L pins {A A_N CLK VBIAS Y Y_N} outputs {Y Y_N} pairs {{A A_N} {Y Y_N}}}
        dr2cmos_1   {kind exit pins {A A_N CLK Q} outputs {Q} pairs {{A A_N}}}
    }
}

source [file join $depth::root char rule.tcl]

proc depth::cell {name key} {
    variable cells
    return [dict get $cells $name $key]
}

# input pairs and output pairs of a cell, by direction
proc depth::pairs {name direction} {
    variable cells
    set outputs [cell $name outputs]
    set result {}
    if {[dict exists $cells $name pairs]} {
        foreach pair [cell $name pairs] {
            if {([lindex $pair 0] in $outputs) == ($direction eq "out")} {
                lappend result $pair
            }
        }
    }
    return $result
}

# instances: dict of name -> {cell pins}, pins a dict of pin -> net
proc depth::parse {path} {
    variable cells
    if {![file readable $path]} {
        error "depth: cannot read the netlist $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set net {(?:[A-Za-z_][\w$]*(?:\[\d+\])?|\d+'[bBhHdD][0-9a-fA-F_]+)}
    set instances {}
    set modules 0
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {//.*$} $line ""]]
        if {$text eq ""} continue
        set where "$path line $number"
        if {$ended} {
            error "depth: $where follows endmodule: '$text'"
        }

        # declarations
        if {[regexp {^module\s+\w+\s*\([^()]*\)\s*;$} $text]} {
            if {[incr modules] > 1} {
                error "depth: $where opens a second module"
            }
            continue
        }
        if {$modules == 0} {
            error "depth: $where comes before the module line: '$text'"
        }
        if {[regexp {^(input|output|wire)\s+(\[\d+:\d+\]\s*)?[\w$]+(\s*,\s*[\w$]+)*\s*;$} $text]} {
            continue
        }
        if {$text eq "endmodule"} {
            set ended 1
            continue
        }

        # one instance with named connections
        if {![regexp {^([A-Za-z_]\w*)\s+([A-Za-z_][\w$]*)\s*\((.*)\)\s*;$} $text -> name instance connections]} {
            error "depth: $where cannot be read: '$text'"
        }
        if {![dict exists $cells $name]} {
            error "depth: $where: $instance is an unknown cell $name (known: [join [dict keys $cells] {, }])"
        }
        if {[dict exists $instances $instance]} {
            error "depth: $where gives instance $instance a second time"
        }
        set pins {}
        set rest [string trim $connections]
        set connection [string map [list NET $net] {^\.(\w+)\s*\(\s*(NET)?\s*\)\s*(,\s*|$)(.*)$}]
        while {$rest ne ""} {
            set before $rest
            if {![regexp $connection $rest -> pin value comma rest] || ($comma eq "") != ($rest eq "")} {
                error "depth: $where: the connections of $instance cannot be read at '$before'"
            }
            if {$pin ni [cell $name pins]} {
                error "depth: $where: $name has no pin $pin ($instance)"
            }
            if {[dict exists $pins $pin]} {
                error "depth: $where connects $instance/$pin twice"
            }
            if {$value ne ""} {
                dict set pins $pin $value
            }
        }
        dict set instances $instance [dict create cell $name pins $pins]
    }
    if {$modules == 0 || !$ended} {
        error "depth: $path holds no whole module"
    }
    return $instances
}

# Each input pair must be driven by one output pair of one cell, in either
# order, and each output pair must be read by input pairs only.
# Result: dict of instance -> list of {reader pair} that its output pair drives
proc depth::graph {instances} {
    set drivers {}
    set readers {}
    dict for {instance data} $instances {
        set name [dict get $data cell]
        dict for {pin value} [dict get $data pins] {
            if {$pin in [cell $name outputs]} {
                if {[dict exists $drivers $value]} {
                    error "depth: net $value is driven by both [join [dict get $drivers $value] /] and $instance/$pin"
                }
                dict set drivers $value [list $instance $pin]
            } else {
                dict lappend readers $value [list $instance $pin]
            }
        }
    }

    # input pairs
    set fanout {}
    dict for {instance data} $instances {
        set name [dict get $data cell]
        set pins [dict get $data pins]
        foreach pair [pairs $name in] {
            set sources {}
            foreach pin $pair {
                if {![dict exists $pins $pin]} {
                    error "depth: $instance/$pin is not connected, a dangling pair"
                }
                set value [dict get $pins $pin]
                if {![dict exists $drivers $value]} {
                    error "depth: $instance/$pin (net $value) is driven by no cell, a dangling pair"
                }
                lappend sources [dict get $drivers $value]
            }
            lassign $sources first second
            if {[dict get $pins [lindex $pair 0]] eq [dict get $pins [lindex $pair 1]]} {
                error "depth: the pair [join $pair /] of $instance is one net, [dict get $pins [lindex $pair 0]]"
            }
            if {[lindex $first 0] ne [lindex $second 0]} {
                error "depth: the pair [join $pair /] of $instance comes from different cells, [join $first /] and [join $second /]"
            }
            set driver [lindex $first 0]
            set outputs [list [lindex $first 1] [lindex $second 1]]
            set matched 0
            foreach output [pairs [dict get $instances $driver cell] out] {
                if {[lsort $outputs] eq [lsort $output]} {
                    set matched 1
                }
            }
            if {!$matched} {
                error "depth: the pair [join $pair /] of $instance comes from $driver/[join $outputs /], which is no output pair"
            }
            dict lappend fanout $driver [list $instance $pair]
        }
    }

    # output pairs
    dict for {instance data} $instances {
        set name [dict get $data cell]
        set pins [dict get $data pins]
        foreach pair [pairs $name out] {
            foreach pin $pair {
                if {![dict exists $pins $pin] || ![dict exists $readers [dict get $pins $pin]]} {
                    error "depth: $instance/$pin drives nothing, a dangling pair"
                }
                set value [dict get $pins $pin]
                foreach reader [dict get $readers $value] {
                    if {[lindex $reader 1] ni [concat {*}[pairs [dict get $instances [lindex $reader 0] cell] in]]} {
                        error "depth: $instance/$pin (net $value) is read single-ended by [join $reader /]"
                    }
                }
            }
        }
    }
    return $fanout
}

# every path: {entry stages exit}, stages a list of {instance kind}
proc depth::paths {instances} {
    set fanout [graph $instances]
    set result {}
    set visited {}
    dict for {instance data} $instances {
        if {[cell [dict get $data cell] kind] eq "entry"} {
            lappend visited $instance
            follow $instances $fanout $instance {} result visited
        }
    }
    dict for {instance data} $instances {
        if {[cell [dict get $data cell] kind] in {D L exit} && $instance ni $visited} {
            error "depth: $instance is on no path from a cmos2dr_1"
        }
    }
    if {$result eq ""} {
        error "depth: the netlist has no path from a cmos2dr_1 to a dr2cmos_1"
    }
    return $result
}

proc depth::follow {instances fanout entry stages resultName visitedName} {
    upvar 1 $resultName result $visitedName visited
    set last [expr {$stages eq "" ? $entry : [lindex $stages end 0]}]
    foreach reader [dict get $fanout $last] {
        set instance [lindex $reader 0]
        set kind [cell [dict get $instances $instance cell] kind]
        if {$instance ni $visited} {
            lappend visited $instance
        }
        if {$kind eq "exit"} {
            lappend result [list $entry $stages $instance]
            continue
        }
        if {$instance in [lmap stage $stages {lindex $stage 0}]} {
            error "depth: the path from $entry loops through $instance"
        }
        follow $instances $fanout $entry [linsert $stages end [list $instance $kind]] result visited
    }
}

proc depth::mix {path} {
    return [join [lmap stage [lindex $path 1] {lindex $stage 1}] ""]
}

# breaks of the rule: {mix instance part message}, once each
proc depth::breaks {instances paths rule} {
    set result {}
    foreach path $paths {
        lassign $path entry stages exit
        set mix [mix $path]
        set found {}
        set depth 0
        set run 0
        foreach stage $stages {
            lassign $stage instance kind
            set cell [dict get $instances $instance cell]
            incr depth
            if {$depth == [dict get $rule stages] + 1} {
                lappend found [list $instance stages "$instance ($cell) is stage $depth after $entry, past the rule's stages [dict get $rule stages]"]
            }
            set run [expr {$kind eq "D" ? $run + 1 : 0}]
            if {$run == [dict get $rule dcml_run] + 1} {
                lappend found [list $instance dcml_run "$instance ($cell) is DCML stage $run in a row, past the rule's dcml_run [dict get $rule dcml_run]"]
            }
        }
        if {$stages eq ""} {
            lappend found [list $exit ldcml "$exit (dr2cmos_1) is fed by $entry (cmos2dr_1), not by the LDCML that the rule requires"]
        } else {
            lassign [lindex $stages end] instance kind
            set cell [dict get $instances $instance cell]
            if {$kind ne "L"} {
                lappend found [list $exit ldcml "$exit (dr2cmos_1) is fed by $instance ($cell), not by the LDCML that the rule requires"]
            } elseif {$depth > [dict get $rule sense]} {
                lappend found [list $instance sense "$instance ($cell) feeds $exit at depth $depth, past the rule's sense [dict get $rule sense]"]
            }
        }
        foreach item $found {
            set item [linsert $item 0 $mix]
            if {$item ni $result} {
                lappend result $item
            }
        }
    }
    return $result
}

# listed and unlisted breaks, and the pending rows under which nothing breaks
proc depth::judge {breaks listed} {
    variable prefix
    set result [dict create listed {} unlisted {} stale {}]
    set broken {}
    foreach item $breaks {
        set key $prefix[lindex $item 0]
        lappend broken $key
        dict lappend result [expr {$key in $listed ? "listed" : "unlisted"}] [list $key [lindex $item 3]]
    }
    foreach key $listed {
        if {[string match $prefix* $key] && $key ni $broken && $key ni [dict get $result stale]} {
            dict lappend result stale $key
        }
    }
    return $result
}

# the listed breaks as lines, or an error with every reason to fail
proc depth::check {netlist rule_path pending} {
    set rule [rule::read $rule_path]
    set instances [parse $netlist]
    set paths [paths $instances]
    set verdict [judge [breaks $instances $paths $rule] [rule::listed $pending]]
    set lines {}
    foreach item [dict get $verdict listed] {
        lappend lines "depth: listed as [lindex $item 0]: [lindex $item 1]"
    }
    set problems {}
    foreach item [dict get $verdict unlisted] {
        lappend problems "depth: [lindex $item 1] (not listed as [lindex $item 0])"
    }
    foreach key [dict get $verdict stale] {
        lappend problems "depth: $pending lists $key, but no path of that mix breaks the rule"
    }
    if {$problems ne ""} {
        error [join [concat $lines $problems] \n]
    }
    set count [llength $paths]
    set listed [llength [dict get $verdict listed]]
    lappend lines [format "depth: %s passes on %d path%s (stages %d, dcml_run %d, sense %d), with %d listed break%s" \
        $netlist $count [expr {$count == 1 ? "" : "s"}] [dict get $rule stages] [dict get $rule dcml_run] \
        [dict get $rule sense] $listed [expr {$listed == 1 ? "" : "s"}]]
    return [join $lines \n]
}

proc depth::main {arguments} {
    variable root
    set rule_path [file join $root char depth_rule.txt]
    set pending [file join $root signoff pending]
    set usage "usage: tclsh block/depth.tcl \[-rule RULE\] \[-pending PENDING\] NETLIST"
    while {[llength $arguments] > 1} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -rule {set rule_path $value}
            -pending {set pending $value}
            default {error $usage}
        }
    }
    if {[llength $arguments] != 1 || [string match -* [lindex $arguments 0]]} {
        error $usage
    }
    return [check [lindex $arguments 0] $rule_path $pending]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {depth::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    puts $message
}
