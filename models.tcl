# Views that need no Magic, in tclsh: the site LEF and the Verilog models.
#   tclsh models.tcl site
#   tclsh models.tcl verilog CELL ...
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
        default {error "usage: tclsh models.tcl site | verilog CELL ..."}
    }
} message]
if {$status} {
    puts stderr $message
    exit 1
}
