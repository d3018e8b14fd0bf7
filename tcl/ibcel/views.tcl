# Views of a drawn cell. The schematic and the model are written from the
# description, never from the layout, so that LVS compares two renderings of
# one intent. The LEF is Magic's abstract of the layout.

proc ibcel::view_paths {cell} {
    variable build
    return [dict create \
        lef [file join $build lef $cell.lef] \
        cdl [file join $build cdl $cell.cdl]]
}

# the typical Liberty, whose delays the Verilog models carry
proc ibcel::typical_liberty {} {
    variable build
    return [file join $build lib ibcel_tt_1p20V_25C.lib]
}

proc ibcel::views {cell args} {
    variable plans
    if {$args ne ""} {
        error "ibcel: views of $cell take no options; they follow the options that ibcel::cell drew it with"
    }
    if {![dict exists $plans $cell]} {
        set mag [dict get [paths $cell] mag]
        family_of $cell
        if {![file exists $mag]} {
            error "ibcel: $cell is not drawn yet; run ibcel::cell $cell first"
        }
        addpath [file dirname $mag]
        load $cell
        set stored [property ibcel_options]
        if {[lindex $stored 0] ne "options"} {
            error "ibcel: $mag was not written by ibcel::cell"
        }
        set given {}
        foreach {name value} [lrange $stored 1 end] {
            lappend given -$name $value
        }
        dict set plans $cell [plan $cell $given]
    }
    set plan [dict get $plans $cell]
    set paths [view_paths $cell]
    dict for {kind path} $paths {
        file mkdir [file dirname $path]
    }
    write_file [dict get $paths cdl] [cdl $plan]
    write_lef $cell [dict get $paths lef]
    puts "ibcel: $cell views written"
    if {[file exists [typical_liberty]]} {
        verilog_view $cell
    } else {
        puts "ibcel: the Verilog model of $cell waits for [typical_liberty]"
    }
}

# The Verilog model of a cell, with a specify block whose delays come from
# the typical Liberty. It needs only the description, so it also runs in
# tclsh after the characteriser.
proc ibcel::verilog_view {cell {liberty ""}} {
    variable families
    variable build
    variable root
    if {$liberty eq ""} {
        set liberty [typical_liberty]
    }
    set family [family_of $cell]
    set body [dict get $families $family]
    set plan [dict create cell $cell family $family ports [dict get $body ports]]
    if {[dict exists $body verilog]} {
        dict set plan verilog [dict get $body verilog]
    }
    if {[dict exists $body timing]} {
        if {![namespace exists ::libread]} {
            source [file join $root char libread.tcl]
        }
        dict set plan specify [specify $cell [libread::load $liberty]]
    }
    set path [file join $build verilog $cell.v]
    file mkdir [file dirname $path]
    write_file $path [verilog $plan]
    puts "ibcel: $cell Verilog written"
    return $path
}

# One path delay for each arc of the Liberty: the table value at the
# fastest input edge and the middle load, rise and fall where both exist. A
# flip-flop's path is edge-sensitive, and its setup and hold are taken at
# the fastest edges, the larger of rise and fall.
proc ibcel::specify {cell library} {
    set group [libread::cell $library $cell]
    set flipflop [expr {![catch {libread::group $group ff}]}]
    set lines {}
    foreach output [libread::pins $group output] {
        set pin [libread::pin $group $output]
        set arcs {}
        foreach timing [libread::groups $pin timing] {
            set related [libread::attribute $timing related_pin]
            foreach edge {rise fall} {
                if {![catch {libread::table $timing cell_$edge} table]} {
                    set values [dict get $table values]
                    set middle [expr {[llength [lindex $values 0]] / 2}]
                    dict set arcs $related $edge [format %.4f [lindex $values 0 $middle]]
                }
            }
        }
        if {$arcs eq ""} {
            error "ibcel: the Liberty of $cell has no arc to $output"
        }
        dict for {related delays} $arcs {
            if {$flipflop} {
                set data [libread::attribute [libread::group $group ff] next_state]
                lappend lines "(posedge $related => ($output +: $data)) = ([dict get $delays rise], [dict get $delays fall]);"
            } elseif {[dict size $delays] == 2} {
                lappend lines "($related => $output) = ([dict get $delays rise], [dict get $delays fall]);"
            } else {
                lappend lines "($related => $output) = [lindex $delays 1];"
            }
        }
    }
    if {$flipflop} {
        foreach input [libread::pins $group input] {
            set pin [libread::pin $group $input]
            set checks {}
            foreach timing [libread::groups $pin timing] {
                set type [libread::attribute $timing timing_type]
                if {$type ni {setup_rising hold_rising}} continue
                set values {}
                foreach edge {rise fall} {
                    lappend values [lindex [dict get [libread::table $timing ${edge}_constraint] values] 0 0]
                }
                dict set checks $type [list [libread::attribute $timing related_pin] [format %.4f [tcl::mathfunc::max {*}$values]]]
            }
            if {[dict exists $checks setup_rising] && [dict exists $checks hold_rising]} {
                lassign [dict get $checks setup_rising] clock setup
                lassign [dict get $checks hold_rising] clock hold
                lappend lines "\$setuphold(posedge $clock, $input, $setup, $hold);"
            }
        }
    }
    return $lines
}

proc ibcel::write_file {path text} {
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}

proc ibcel::cdl {plan} {
    set cell [dict get $plan cell]
    set lines [list "* $cell, written by ibcel::views from cells/[dict get $plan family].tcl"]
    set ports [lmap {port kind} [dict get $plan ports] {set port}]
    lappend lines ".SUBCKT $cell [join $ports]"
    foreach device [dict get $plan devices] {
        lassign [dict get $device nets] left gate right
        set line [format "M%s %s %s %s %s %s W=%su L=%su" [dict get $device name] \
            $left $gate $right [dict get $device bulk] [dict get $device model] \
            [format %g [dict get $device w]] [format %g [dict get $device l]]]
        lappend lines $line
    }
    lappend lines ".ENDS"
    return [join $lines \n]\n
}

proc ibcel::verilog {plan} {
    set cell [dict get $plan cell]
    set lines [list "// $cell, written by ibcel::verilog_view from cells/[dict get $plan family].tcl and the typical Liberty"]
    set signals {}
    set declarations {}
    foreach {port kind} [dict get $plan ports] {
        switch -- $kind {
            input - clock - bias {lappend signals $port; lappend declarations "  input $port;"}
            output {lappend signals $port; lappend declarations "  output $port;"}
        }
    }
    lappend lines "`timescale 1ns/1ps" "`celldefine"
    lappend lines "module $cell ([join $signals {, }]);" {*}$declarations
    if {[dict exists $plan verilog]} {
        foreach line [split [string trim [dict get $plan verilog]] \n] {
            lappend lines "  [string trim $line]"
        }
    }
    if {[dict exists $plan specify]} {
        lappend lines "  specify"
        foreach line [dict get $plan specify] {
            lappend lines "    $line"
        }
        lappend lines "  endspecify"
    }
    lappend lines "endmodule" "`endcelldefine"
    return [join $lines \n]\n
}

# Plain lef write puts the input poly into the pin; -pinonly moves it to OBS.
proc ibcel::write_lef {cell path} {
    load $cell
    select top cell
    lef write $path.part -pinonly
    set channel [open $path.part]
    set text [read $channel]
    close $channel
    file delete $path.part
    set lines [split [string trimright $text \n] \n]
    write_file $path "# $cell, written by ibcel::views (Magic lef write -pinonly)\n[join $lines \n]\n"
}

proc ibcel::site_lef {} {
    variable build
    set path [file join $build lef ibcel_site.lef]
    file mkdir [file dirname $path]
    write_file $path [format {# ibcel_site, written by ibcel::site_lef from tcl/ibcel/template.tcl
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ibcel_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE %.3f BY %.3f ;
END ibcel_site

END LIBRARY
} $ibcel::template::site_width $ibcel::template::row_height]
    return $path
}
