#!/usr/bin/env tclsh
# Writes the planted faults of tests/faults from the sources as they are now.
# Each fault is a list of edits on the lines of one file, and each edit states
# how many lines it must change, so a reworked source stops the script rather
# than giving a patch that plants nothing or plants it in the wrong place.

package require Tcl 8.6
package require fileutil

namespace eval faults {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable command "make fault-patches (tests/faults/write.tcl)"
    variable catalogue [dict create]
}

proc faults::fault {name path header edits} {
    variable catalogue
    dict set catalogue $name [dict create path $path header $header edits $edits]
}

# catalogue
faults::fault dcml_swapped_inputs tcl/ibcel/current_mode.tcl {
Deliberate test bug: A and A_N exchanged on dcml_buf_1 in the device gates and
in the wiring and pin lines of both its layout procedures, so that the layout
and the schematic agree and only the function is wrong.
} {
    {literal {{Y_N A TAIL}} {{Y_N A_N TAIL}} -lines 1 -within ibcel::current_mode::layout}
    {literal {{TAIL A_N Y}} {{TAIL A Y}} -lines 1 -within ibcel::current_mode::layout}
    {regexp {"(contact|poly|pin) A } {"\1 A_N } -lines 4 -within ibcel::current_mode::layout}
    {regexp {"(contact|poly|pin) A_N } {"\1 A } -lines 4 -within ibcel::current_mode::layout}
    {literal {{Y_N A TAIL}} {{Y_N A_N TAIL}} -lines 1 -within ibcel::current_mode::spread}
    {literal {{TAIL A_N Y}} {{TAIL A Y}} -lines 1 -within ibcel::current_mode::spread}
    {regexp {"(contact|poly|pin) A } {"\1 A_N } -lines 3 -within ibcel::current_mode::spread}
    {regexp {"(contact|poly|pin) A_N } {"\1 A } -lines 3 -within ibcel::current_mode::spread}
}

faults::fault dcml_cut_tail tcl/ibcel/current_mode.tcl {
Deliberate test bug: the Metal1 bar that joins N2's source to the tail of
dcml_buf_1 is left out of the wiring of both its layout procedures. The
device lines keep TAIL, so the schematic still joins it.
} {
    {drop {lappend wiring "bar TAIL $tail_bar $first_terminal N2.left"} -lines 1 -within ibcel::current_mode::spread}
    {drop {lappend wiring "bar TAIL $tail_bar $first_terminal N2.left"} -lines 1 -within ibcel::current_mode::layout}
}

faults::fault dcml_swapped_outputs cdl/dcml_buf_1.cdl {
Deliberate test bug: Y and Y_N exchanged in the subcircuit line of the
committed schematic of dcml_buf_1.
} {
    {regexp {^(\.SUBCKT dcml_buf_1 .*) Y Y_N } {\1 Y_N Y } -lines 1}
}

faults::fault energy_supply_sign benches/energy.sp {
Deliberate test bug: dcml_buf_1's measured supply is metered with gain 1, so
its charge keeps the negative sign that ngspice gives a delivered current and
the supply term subtracts from the clock term.
} {
    {regexp {^(fmeter_dcml_supply .*) -1$} {\1 1} -lines 1}
}

proc faults::known {names} {
    variable catalogue
    foreach name $names {
        if {![dict exists $catalogue $name]} {
            error "unknown fault '$name'; the faults are [join [dict keys $catalogue] {, }]"
        }
    }
}

proc faults::read_text {path} {
    set channel [open $path r]
    fconfigure $channel -translation lf -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc faults::write_text {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

# first and last line of a procedure, counted from 0
proc faults::scope {lines procedure label} {
    set starts [lsearch -all -regexp $lines "^proc [regsub -all {\W} $procedure {\\&}] "]
    if {[llength $starts] != 1} {
        error "$label: [llength $starts] definitions of proc $procedure, not 1"
    }
    set first [lindex $starts 0]
    set last [lsearch -start $first -regexp $lines {^\}}]
    if {$last < 0} {
        error "$label: proc $procedure has no closing brace at the start of a line"
    }
    return [list $first $last]
}

proc faults::plural {count noun} {
    return [expr {$count == 1 ? "1 $noun" : "$count ${noun}s"}]
}

# A line that one edit has changed or dropped is not offered to the edits
# after it, so that two edits can exchange two names. A drop names its line
# without the indent.
proc faults::apply_edits {name path text edits} {
    set lines [split $text \n]
    set touched [lrepeat [llength $lines] 0]
    set number 0
    foreach edit $edits {
        incr number
        set kind [lindex $edit 0]
        set label "$name: edit $number, $kind '[lindex $edit 1]'"
        switch -- $kind {
            literal - regexp {
                set arguments [lrange $edit 1 2]
                set options [lrange $edit 3 end]
            }
            drop {
                set arguments [lrange $edit 1 1]
                set options [lrange $edit 2 end]
            }
            default {
                error "$label: unknown kind of edit '$kind'; the kinds are literal, regexp and drop"
            }
        }
        if {[llength $options] % 2 != 0} {
            error "$label: options come in pairs, not [list $options]"
        }
        dict for {option value} $options {
            if {$option ni {-lines -within}} {
                error "$label: unknown option '$option'; the options are -lines and -within"
            }
        }
        if {![dict exists $options -lines] || ![string is integer -strict [dict get $options -lines]]} {
            error "$label: no -lines count"
        }
        set wanted [dict get $options -lines]

        set first 0
        set last [expr {[llength $lines] - 1}]
        if {[dict exists $options -within]} {
            lassign [scope $lines [dict get $options -within] $label] first last
        }

        set count 0
        for {set index $first} {$index <= $last} {incr index} {
            if {[lindex $touched $index]} {
                continue
            }
            set line [lindex $lines $index]
            switch -- $kind {
                literal {
                    set changed [string map $arguments $line]
                }
                regexp {
                    lassign $arguments pattern to
                    if {[catch {regsub -all -- $pattern $line $to changed} message]} {
                        error "$label: $message"
                    }
                }
                drop {
                    if {[string trim $line] eq [lindex $arguments 0]} {
                        lset touched $index 2
                        incr count
                    }
                    continue
                }
            }
            if {$changed ne $line} {
                lset lines $index $changed
                lset touched $index 1
                incr count
            }
        }
        if {$count != $wanted} {
            error "$label changes [plural $count line] of $path where the fault states $wanted"
        }
    }

    set kept {}
    foreach line $lines mark $touched {
        if {$mark != 2} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

# diff of a file and its edited copy, named a/PATH and b/PATH
proc faults::diff {name path before after} {
    set channel [open |[list diff -u --label a/$path --label b/$path $before $after 2>@1] r]
    fconfigure $channel -translation lf -encoding utf-8
    set output [read $channel]
    set status [catch {close $channel} message options]
    if {$status == 0} {
        error "$name: the edits leave $path as it was"
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] != 1} {
        error "$name: diff of $path failed: $output$message"
    }
    return $output
}

proc faults::patch {name} {
    variable root
    variable catalogue
    variable command
    known $name
    set fault [dict get $catalogue $name]
    set path [dict get $fault path]
    set source [file join $root $path]
    if {![file isfile $source]} {
        error "$name: no source $path under $root"
    }

    # git apply and patch would read a header line that looks like a diff line
    set header [string trim [dict get $fault header] \n]
    foreach line [split $header \n] {
        if {[regexp {^(--- |\+\+\+ |@@|diff |Index:|\*\*\* )} $line]} {
            error "$name: header line '$line' would be read as part of the diff"
        }
    }

    set folder [fileutil::maketempdir -prefix ibcel_fault_]
    try {
        set before [file join $folder before]
        set after [file join $folder after]
        file copy $source $before
        set text [read_text $before]
        write_text $after [apply_edits $name $path $text [dict get $fault edits]]
        set body [diff $name $path $before $after]
    } finally {
        file delete -force $folder
    }
    return "$header\nWritten by $command.\n\n$body"
}

# Every patch is made before any is written, so a failing edit leaves all
# committed patches as they were.
proc faults::write {names {folder ""}} {
    variable root
    if {$folder eq ""} {
        set folder [file join $root tests faults]
    }
    set texts [dict create]
    foreach name $names {
        dict set texts $name [patch $name]
    }
    set written {}
    dict for {name text} $texts {
        set target [file join $folder $name.patch]
        write_text $target.part $text
        file rename -force $target.part $target
        lappend written $target
    }
    return $written
}

# committed patches that differ from what the sources give now
proc faults::check {names} {
    variable root
    set folder [fileutil::maketempdir -prefix ibcel_faults_]
    try {
        write $names $folder
        set problems {}
        foreach name $names {
            set committed [file join $root tests faults $name.patch]
            if {![file isfile $committed]} {
                lappend problems "tests/faults/$name.patch is missing"
            } elseif {[read_text $committed] ne [read_text [file join $folder $name.patch]]} {
                lappend problems "tests/faults/$name.patch differs from what the sources give now"
            }
        }
    } finally {
        file delete -force $folder
    }
    return $problems
}

proc faults::main {arguments} {
    variable root
    variable catalogue
    set checking [expr {[lindex $arguments 0] eq "--check"}]
    if {$checking} {
        set arguments [lrange $arguments 1 end]
    }
    set names $arguments
    if {![llength $names]} {
        set names [dict keys $catalogue]
    }
    known $names

    if {$checking} {
        set problems [check $names]
        foreach problem $problems {
            puts stderr $problem
        }
        if {[llength $problems]} {
            puts stderr "make fault-patches writes them again"
            return 1
        }
        puts "fault patches match the sources"
        return 0
    }
    foreach target [write $names] {
        puts "wrote [fileutil::relative $root $target]"
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {faults::main $::argv} result]} {
        puts stderr "fault patches: $result"
        exit 1
    }
    exit $result
}
