package require tcltest 2
namespace import -force tcltest::*

source [file join $::ibcel_tests::here faults write.tcl]
set ::faults_root $faults::root
set ::faults_writer [file join $faults::here write.tcl]

# an empty project under a temporary folder, which the generator then reads
proc copy_root {} {
    set folder [fileutil::maketempdir -prefix ibcel_faults_test_]
    file mkdir [file join $folder tests faults]
    set faults::root $folder
    return $folder
}

proc drop_root {folder} {
    set faults::root $::faults_root
    dict unset faults::catalogue made_up
    file delete -force $folder
}

proc put {folder path text} {
    file mkdir [file dirname [file join $folder $path]]
    faults::write_text [file join $folder $path] $text
}

proc error_of {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

proc committed {} {
    lsort [lmap path [glob -directory [file join $::faults_root tests faults] *.patch] {
        file rootname [file tail $path]
    }]
}

# the committed patches
test faults-catalogue {the committed patches are the generator's faults} {
    expr {[committed] eq [lsort [dict keys $faults::catalogue]]}
} 1

test faults-apply {every committed patch applies to the tree as it is} {
    lmap name [committed] {
        set patch [file join $::faults_root tests faults $name.patch]
        if {[catch {exec git -C $::faults_root apply --check $patch 2>@1} message]} {
            string cat $name ": " $message
        } else {
            continue
        }
    }
} {}

test faults-headers {every patch says it is a deliberate test bug and names its generator} {
    lmap name [committed] {
        set lines [split [faults::read_text [file join $::faults_root tests faults $name.patch]] \n]
        set header [lrange $lines 0 [lsearch -exact $lines ""]-1]
        if {[string match "Deliberate test bug: *" [lindex $header 0]]
                && [lindex $header end] eq "Written by make fault-patches (tests/faults/write.tcl)."} {
            continue
        }
        set name
    }
} {}

test faults-check-passes {the committed patches are what the sources give now} {
    exec tclsh $::faults_writer --check
} {fault patches match the sources}

# the generator on made-up sources
test faults-exchange {two edits exchange two names, as a line changed once is not offered again} -setup {
    set folder [copy_root]
    put $folder notes.txt "first A\nsecond A_N\nthird A\n"
    faults::fault made_up notes.txt "Deliberate test bug: made up." {
        {regexp {\mA\M} A_N -lines 2}
        {regexp {\mA_N\M} A -lines 1}
    }
} -body {
    faults::write made_up
    faults::read_text [file join $folder tests faults made_up.patch]
} -cleanup {
    drop_root $folder
} -result {Deliberate test bug: made up.
Written by make fault-patches (tests/faults/write.tcl).

--- a/notes.txt
+++ b/notes.txt
@@ -1,3 +1,3 @@
-first A
-second A_N
-third A
+first A_N
+second A
+third A_N
}

test faults-count-wrong {an edit that changes fewer lines than stated stops the script and writes nothing} -setup {
    set folder [copy_root]
    put $folder notes.txt "alpha\nbeta\n"
    put $folder tests/faults/made_up.patch "old\n"
    faults::fault made_up notes.txt "Deliberate test bug: made up." {
        {literal alpha gamma -lines 2}
    }
} -body {
    list [error_of {faults::write made_up}] \
        [faults::read_text [file join $folder tests faults made_up.patch]] \
        [glob -nocomplain -directory [file join $folder tests faults] *.part]
} -cleanup {
    drop_root $folder
} -result {{made_up: edit 1, literal 'alpha' changes 1 line of notes.txt where the fault states 2} {old
} {}}

test faults-count-doubled {a doubled source line stops a real fault} -setup {
    set folder [copy_root]
    set text [faults::read_text [file join $::faults_root tcl ibcel current_mode.tcl]]
    set line {        lappend wiring "bar TAIL $tail_bar $first_terminal N2.left"}
    put $folder tcl/ibcel/current_mode.tcl [string map [list $line $line\n$line] $text]
} -body {
    error_of {faults::write dcml_cut_tail}
} -cleanup {
    drop_root $folder
} -result {dcml_cut_tail: edit 1, drop 'lappend wiring "bar TAIL $tail_bar $first_terminal N2.left"' changes 2 lines of tcl/ibcel/current_mode.tcl where the fault states 1}

test faults-source-missing {a missing source file stops the script} -setup {
    set folder [copy_root]
} -body {
    string match "dcml_swapped_outputs: no source cdl/dcml_buf_1.cdl under *" \
        [error_of {faults::write dcml_swapped_outputs}]
} -cleanup {
    drop_root $folder
} -result 1

test faults-stale {a committed patch that differs from the sources is named} -setup {
    set folder [copy_root]
    file mkdir [file join $folder cdl]
    file copy [file join $::faults_root cdl dcml_buf_1.cdl] [file join $folder cdl]
    put $folder tests/faults/dcml_swapped_outputs.patch "Deliberate test bug: stale.\n"
} -body {
    faults::check dcml_swapped_outputs
} -cleanup {
    drop_root $folder
} -result {{tests/faults/dcml_swapped_outputs.patch differs from what the sources give now}}

test faults-unknown {an unknown fault name stops the script} {
    list [catch {exec tclsh $::faults_writer dcml_swapped_inputs no_such_fault} message] \
        [lindex [split $message \n] 0]
} {1 {fault patches: unknown fault 'no_such_fault'; the faults are dcml_swapped_inputs, dcml_cut_tail, dcml_swapped_outputs, energy_supply_sign}}

cleanupTests
if {[file normalize $argv0] eq [file normalize [info script]]} {
    exit [expr {$tcltest::numTests(Failed) > 0}]
}
