# Views that need no Magic, in tclsh: the site LEF and the Verilog models,
# and the library's cell list (the [library] cells of signoff/ibcel.toml)
# for make.
#   tclsh models.tcl site
#   tclsh models.tcl verilog CELL ...
#   tclsh models.tcl cells | timed | clocked
lappend auto_path [file join [file dirname [file normalize [info script]]] tcl]
package require ibcel

set status [catch {
    set cells [lassign $argv what]
    ibcel::load_families
    switch -- $what {
        site {ibcel::site_lef}
        verilog {
            if {$cells eq ""} {
                error "usage: tclsh models.tcl verilog CELL ..."
            }
            foreach cell $cells {
                ibcel::verilog_view $cell
            }
        }
        cells - timed - clocked {
            set library [ibcel::library_cells [file join [file dirname [file normalize [info script]]] signoff ibcel.toml]]
            set listed {}
            foreach cell $library {
                set body [ibcel::family_body [ibcel::family_of $cell]]
                set timing [expr {[dict exists $body timing] ? [string trim [dict get $body timing]] : ""}]
                if {$what eq "cells" || ($what eq "timed" && $timing ne "") ||
                    ($what eq "clocked" && [lindex $timing 0] eq "clocked")} {
                    lappend listed $cell
                }
            }
            puts [join $listed]
        }
        default {error "usage: tclsh models.tcl site | verilog CELL ... | cells | timed | clocked"}
    }
} message]
if {$status} {
    puts stderr $message
    exit 1
}
