#!/usr/bin/env tclsh
# Characteriser of ibcel: the Liberty of the listed cells at one corner,
# from ngspice runs on the netlists that signoff extract writes. The corner
# comes from the locked limits, each cell's arcs from its description.
#
#   tclsh char/char.tcl CORNER OUTPUT.lib CELL ...

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ibcel
foreach part {measure sim tables flipflop liberty} {
    source [file join $here $part.tcl]
}

namespace eval char {
    variable root $::root
    variable limits [file join $::root signoff ibcel.limits.toml]
}

# [[corner]] tables of the limits file, with the model section of each
proc char::corners {path} {
    if {![file readable $path]} {
        error "char: cannot read the limits file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set corners {}
    set inside 0
    set current {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend corners $current
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current {}
            continue
        }
        if {!$inside} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "char: $path line $number cannot be read: '$line'"
        }
        switch -- $key {
            name - process {dict set current $key [string trim $value \"]}
            vdd - temp {dict set current $key $value}
            params {
                if {![regexp {vbias\s*=\s*([-0-9.eE+]+)} $value -> vbias]} {
                    error "char: $path line $number has no vbias: '$line'"
                }
                dict set current vbias $vbias
            }
        }
    }
    if {$inside} {
        lappend corners $current
    }
    set result {}
    foreach corner $corners {
        foreach key {name process vdd temp vbias} {
            if {![dict exists $corner $key]} {
                error "char: a corner of $path has no $key"
            }
        }
        dict set corner section mos_[dict get $corner process]
        dict set result [dict get $corner name] $corner
    }
    return $result
}

proc char::corner {name} {
    variable limits
    set corners [corners $limits]
    if {![dict exists $corners $name]} {
        error "char: unknown corner '$name' (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

proc char::area {cell} {
    variable root
    set path [file join $root build lef $cell.lef]
    if {![file readable $path]} {
        error "char: no LEF of $cell at $path; run make views first"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        error "char: the LEF of $cell has no SIZE"
    }
    return [expr {$width * $height}]
}

# Liberty function of each output, from the description's Verilog lines
proc char::functions {cell} {
    set body [ibcel::family_body [ibcel::family_of $cell]]
    if {![dict exists $body verilog]} {
        return {}
    }
    set result {}
    foreach line [split [dict get $body verilog] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^assign\s+(\w+)\s*=\s*(.+);$} $line -> output expression]} {
            dict set result $output [string trim $expression]
        } elseif {[regexp {^not\s*\(\s*(\w+)\s*,\s*(\w+)\s*\)\s*;$} $line -> output input]} {
            dict set result $output "!$input"
        } else {
            error "char: the Verilog of $cell cannot be read as a function: '$line'"
        }
    }
    return $result
}

proc char::timing {cell} {
    set body [ibcel::family_body [ibcel::family_of $cell]]
    if {[dict exists $body timing]} {
        return [string trim [dict get $body timing]]
    }
    return ""
}

proc char::nproc {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "char: nproc gave no count of cores"
    }
    return $count
}

# measured tables of one delay deck
proc char::delay_tables {deck vdd} {
    set points [dict get $deck setup points]
    set related v([string tolower [dict get $deck related]])
    set output v([string tolower [dict get $deck output]])
    set edge [dict get $deck edge]
    set differential [expr {[dict exists $deck differential] ? [dict get $deck differential] : ""}]
    set unresolved {}
    set delays {}
    set slews {}
    set energies {}
    set columns [llength [dict get $deck loads]]
    set row_delay {}
    set row_slew {}
    set row_energy {}
    foreach point $points {
        set wave [measure::load [dict get $point file]]
        set start [dict get $point params start]
        if {$differential eq ""} {
            set delay [measure::delay $wave $related [dict get $deck input_edge] $output $edge $vdd]
        } elseif {[catch {measure::differential $wave $related v([string tolower [dict get $differential other]]) \
                $output v([string tolower [dict get $differential other_output]]) $vdd $tables::threshold \
                $start [dict get $differential until]} delay options]} {
            if {[dict get $options -errorcode] ne {MEASURE UNRESOLVED}} {
                return -options $options $delay
            }
            lappend unresolved "[dict get $point slew] ns and [expr {[dict get $point load] * 1e3}] fF"
            set delay 0.0
        }
        set slew [measure::slew $wave $output $edge $vdd $start]
        set energy [expr {-[measure::charge $wave i(vvdd) $start] * $vdd}]

        # the charge that the load took from VDD is the load's, not the cell's
        if {$edge eq "rise"} {
            set swing [expr {[lindex [measure::vector $wave $output] end] - [lindex [measure::vector $wave $output] 0]}]
            set energy [expr {$energy - [dict get $point load] * 1e-12 * $swing * $vdd}]
        }
        lappend row_delay [expr {$delay * 1e9}]
        lappend row_slew [expr {$slew * 1e9}]
        lappend row_energy [expr {$energy * 1e12}]
        if {[llength $row_delay] == $columns} {
            lappend delays $row_delay
            lappend slews $row_slew
            lappend energies $row_energy
            set row_delay {}
            set row_slew {}
            set row_energy {}
        }
    }
    if {$unresolved ne ""} {
        error "char: [dict get $deck cell] [dict get $deck name] at [dict get $deck setup corner name]:\
            the output pair never reaches [format %.2f $tables::threshold] VDD within the evaluate phase at\
            [join $unresolved {, }], inside max_transition and max_capacitance"
    }
    set index [dict create index_1 [dict get $deck slews] index_2 [dict get $deck loads]]
    return [dict create \
        delay [dict merge $index [dict create values $delays]] \
        slew [dict merge $index [dict create values $slews]] \
        energy [dict merge $index [dict create values $energies]]]
}

proc char::capacitance {deck} {
    set point [lindex [dict get $deck setup points] 0]
    set wave [measure::load [dict get $point file]]
    set source i(v[string tolower [dict get $deck pin]])
    set top [dict get $deck top]
    set whole [measure::charge $wave $source 0.1e-9]
    set fall [measure::charge $wave $source 2.1e-9]
    set rise [expr {-($whole - $fall) / $top * 1e12}]
    set fall [expr {$fall / $top * 1e12}]
    if {$rise <= 0 || $fall <= 0} {
        error "char: [dict get $deck cell] pin [dict get $deck pin] took no charge (rise [format %.3g $rise] pF, fall [format %.3g $fall] pF)"
    }
    # STA takes one figure, so the larger edge stands for both
    return [dict create rise $rise fall $fall capacitance [measure::worst [list $rise $fall]]]
}

proc char::leakage {deck vdd} {
    set path [file join [dict get $deck folder] ngspice.log]
    if {![file readable $path]} {
        error "char: no ngspice log of the leakage of [dict get $deck cell] at $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set currents {}
    set point ""
    foreach line $lines {
        if {[regexp {^point (\d+)$} [string trim $line] -> number]} {
            set point $number
        } elseif {$point ne "" && [regexp {^i\(vvdd\)\s*=\s*(\S+)$} [string trim $line] -> current]} {
            if {![measure::finite $current]} {
                error "char: ngspice printed '$current' as the supply current of leakage state $point ($path)"
            }
            dict set currents $point $current
            set point ""
        }
    }
    set result {}
    foreach point [dict get $deck setup points] {
        set k [dict get $point index]
        if {![dict exists $currents $k]} {
            error "char: ngspice printed no supply current for leakage state $k of [dict get $deck cell] ($path)"
        }
        set when [join [lmap {pin level} [dict get $point state] {expr {$level ? $pin : "!$pin"}}] &]
        lappend result [list $when [expr {abs([dict get $currents $k]) * $vdd * 1e9}]]
    }
    return $result
}

# Liberty cell of one characterised cell
proc char::assemble {cell timing decks corner {constraints {}}} {
    variable library_templates
    set vdd [dict get $corner vdd]
    set kind [lindex $timing 0]
    if {$kind eq "flipflop"} {
        set names [flipflop::parse $cell $timing]
        set functions [dict create [dict get $names output] IQ]
    } else {
        set functions [functions $cell]
    }
    set pins [dict create]
    set leakages {}
    foreach deck $decks {
        switch -- [dict get $deck kind] {
            capacitance {
                set pin [dict get $deck pin]
                dict set pins $pin [dict merge [dict create name $pin direction input] [capacitance $deck]]
            }
            leakage {
                lappend leakages {*}[leakage $deck $vdd]
            }
        }
    }
    foreach deck $decks {
        if {[dict get $deck kind] ne "delay"} continue
        set output [dict get $deck output]
        if {![dict exists $pins $output]} {
            dict set pins $output [dict create name $output direction output timing {} power {} \
                function [dict get $functions $output]]
        }
        if {[dict exists $deck from_level]} {
            check_start $deck [dict get $deck from_level] $vdd
        }
        set measured [delay_tables $deck $vdd]
        set edge [dict get $deck edge]
        if {[dict exists $deck template]} {
            set template [dict get $deck template]
        } else {
            set template [expr {[dict get $deck type] eq "combinational" ? "delay_data" : "delay_clock"}]
        }
        set arc [dict create related [dict get $deck related] type [dict get $deck type] \
            sense [dict get $deck sense] template $template \
            tables [dict create cell_$edge [dict get $measured delay] ${edge}_transition [dict get $measured slew]]]
        set power [dict create related [dict get $deck related] template $template \
            tables [dict create ${edge}_power [dict get $measured energy]]]
        dict set pins $output timing [merge [dict get $pins $output timing] $arc {related type}]
        dict set pins $output power [merge [dict get $pins $output power] $power {related}]
    }
    if {$kind eq "clocked"} {
        set clock [lindex $timing 1]
        dict set pins $clock clock 1
        dict set pins $clock max_transition [lindex $tables::clock_slews end]
        foreach pair [lrange $timing 3 end] {
            lassign $pair input output
            dict set pins $input max_transition [lindex $tables::data_slews end]
            dict set pins $output max_capacitance [lindex $tables::current_loads end]
        }
    } elseif {$kind eq "combinational"} {
        foreach deck $decks {
            if {[dict get $deck kind] ne "delay"} continue
            dict set pins [dict get $deck related] max_transition [lindex [dict get $deck slews] end]
            dict set pins [dict get $deck output] max_capacitance [lindex [dict get $deck loads] end]
        }
    }
    if {$kind eq "flipflop"} {
        set pins [flipflop_pins $names $pins $constraints]
    }
    set pins [limits $cell $pins [description_limits $cell]]
    set result [dict create name $cell area [area $cell] leakage $leakages pins [dict values $pins]]
    if {$kind eq "flipflop"} {
        dict set result ff [dict create clocked_on [dict get $names clock] next_state [dict get $names data]]
    }
    return $result
}

# A latch started from the other state would time nothing, so each point
# must begin with its output at the level that the nodeset asked for.
proc char::check_start {deck level vdd} {
    set output v([string tolower [dict get $deck output]])
    foreach point [dict get $deck setup points] {
        set first [lindex [measure::vector [measure::load [dict get $point file]] $output] 0]
        if {abs($first - $level) > 0.1 * $vdd} {
            error "char: [dict get $deck cell] [dict get $deck name] point [dict get $point slew] ns,\
                [expr {[dict get $point load] * 1e3}] fF starts with [dict get $deck output] at [format %.3f $first] V, not [format %.3f $level] V"
        }
    }
}

# Flip-flop pins: limits, setup and hold on both pins of the pair (the
# partner's rise is the data pin's fall, since the pair moves together) and
# the least pulse of the clock.
proc char::flipflop_pins {names pins constraints} {
    dict with names {}
    foreach name {setup_rise setup_fall hold_rise hold_fall pulse_high pulse_low} {
        if {![dict exists $constraints $name]} {
            error "char: no $name constraint of the flip-flop"
        }
    }
    dict set pins $clock clock 1
    dict set pins $clock max_transition [lindex $flipflop::clock_slews end]
    dict set pins $clock timing [list [dict create related $clock type min_pulse_width sense non_unate \
        template pulse_sense tables [dict create \
            rise_constraint [dict get $constraints pulse_high] fall_constraint [dict get $constraints pulse_low]]]]
    foreach pin [list $data $data_n] rise {rise fall} fall {fall rise} {
        dict set pins $pin max_transition [lindex $flipflop::data_slews end]
        set arcs {}
        foreach kind {setup hold} {
            lappend arcs [dict create related $clock type ${kind}_rising sense non_unate template constraint_sense \
                tables [dict create rise_constraint [dict get $constraints ${kind}_$rise] \
                    fall_constraint [dict get $constraints ${kind}_$fall]]]
        }
        dict set pins $pin timing $arcs
    }
    dict set pins $output max_capacitance [lindex $tables::cmos_loads end]
    return $pins
}

proc char::description_limits {cell} {
    set body [ibcel::family_body [ibcel::family_of $cell]]
    if {[dict exists $body limits]} {
        return [string trim [dict get $body limits]]
    }
    return ""
}

# A description's limits (lines of PIN max_transition|max_capacitance
# VALUE) tighten the table's own; a limit past a table's index would
# promise what was never simulated, so it is refused.
proc char::limits {cell pins limits} {
    foreach line [split $limits \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != 3 || ![measure::finite [lindex $line 2]]} {
            error "char: $cell has a limit that cannot be read: '$line'"
        }
        lassign $line pin attribute value
        if {![dict exists $pins $pin]} {
            error "char: $cell has a limit on $pin, which is no pin of its Liberty"
        }
        if {$attribute ni {max_transition max_capacitance}} {
            error "char: $cell limit '$attribute' on $pin is neither max_transition nor max_capacitance"
        }
        if {![dict exists $pins $pin $attribute]} {
            error "char: $cell has a $attribute on $pin, which has no table to bound"
        }
        set table [dict get $pins $pin $attribute]
        if {$value <= 0 || $value > $table + 1e-12} {
            error "char: $cell $attribute of $pin is $value, which is not within the characterised 0 to $table"
        }
        dict set pins $pin $attribute $value
    }
    return $pins
}

# groups with the same KEYS values join their tables
proc char::merge {groups group keys} {
    set found 0
    set result {}
    foreach existing $groups {
        set same 1
        foreach key $keys {
            if {[dict get $existing $key] ne [dict get $group $key]} {set same 0}
        }
        if {$same} {
            dict set existing tables [dict merge [dict get $existing tables] [dict get $group tables]]
            set found 1
        }
        lappend result $existing
    }
    if {!$found} {
        lappend result $group
    }
    return $result
}

# the templates that the cells' arcs name, in the order given
proc char::used_templates {cells templates} {
    set used {}
    foreach cell $cells {
        foreach pin [dict get $cell pins] {
            if {![dict exists $pin timing]} continue
            foreach arc [dict get $pin timing] {
                lappend used [dict get $arc template]
            }
        }
    }
    return [dict filter $templates script {name indices} {expr {$name in $used}}]
}

proc char::main {arguments} {
    variable root
    if {[llength $arguments] < 3} {
        error "usage: tclsh char/char.tcl CORNER OUTPUT.lib CELL ..."
    }
    set cells [lassign $arguments name output]
    set corner [corner $name]
    ibcel::load_families
    set started [clock seconds]
    set workers [nproc]
    set folder [file join $root build char $name]
    set plans {}
    set jobs {}
    foreach cell $cells {
        ibcel::family_of $cell
        set timing [timing $cell]
        set decks {}
        if {$timing ne ""} {
            set netlist [file join $root build extracted $cell.spice]
            set decks [tables::plan $cell $timing $corner $netlist [file join $folder $cell]]
            foreach deck $decks {
                sim::prepare [dict get $deck folder] [sim::deck [dict get $deck setup]]
                lappend jobs [list [dict get $deck folder] "$cell [dict get $deck name] at $name"]
            }
        }
        set searches {}
        if {[lindex $timing 0] eq "flipflop"} {
            set searches [flipflop::searches $cell $timing $corner $netlist \
                [sim::ports $netlist $cell] [file join $folder $cell constraints]]
        }
        dict set plans $cell [list $timing $decks $searches]
    }
    puts "char: $name, [llength $cells] cells, [llength $jobs] decks on $workers workers"
    sim::run $jobs $workers
    set library_cells {}
    foreach cell $cells {
        lassign [dict get $plans $cell] timing decks searches
        if {$timing eq ""} {
            lappend library_cells [dict create name $cell area [area $cell] leakage {} pins {}]
        } else {
            set constraints {}
            if {$searches ne ""} {
                puts "char: $cell constraints, [llength $searches] tables by bisection"
                set constraints [flipflop::constraints [flipflop::run $searches $workers]]
            }
            lappend library_cells [assemble $cell $timing $decks $corner $constraints]
        }
        puts "char: $cell tables measured"
    }
    set notes [list "Delay is taken at 50 % and slew from 20 % to 80 % of VDD on every arc but the current-mode" \
        "data arcs (A to Y, A_N to Y_N). Each of those runs from the time at which the input pair's" \
        "difference (A_N - A for A to Y) reaches [format %.2f $tables::threshold] VDD to the time at which the output pair's" \
        "difference reaches [format %.2f $tables::threshold] VDD with the same sign, from a both-high start, with the table" \
        "load on both outputs. It is negative where the output pair leads, and it is written as measured."]
    set flipflops [lmap cell $library_cells {expr {[dict exists $cell ff] ? [dict get $cell name] : [continue]}}]
    if {$flipflops ne ""} {
        lappend notes \
            "Setup, hold and pulse width of a flip-flop are found by bisection to 1 ps between 50 % points:" \
            "each is the offset at which Q still ended within 10 % of the right rail, with the data pair" \
            "moving together, so the partner's rise constraint is the data pin's fall constraint."
    }
    set library_name ibcel_${name}_[string map {. p} [format %.2fV [dict get $corner vdd]]]_[dict get $corner temp]C
    set text [liberty::write [dict create name $library_name corner $corner \
        generator "char/char.tcl $name" max_transition [lindex $tables::cmos_slews end] \
        notes $notes \
        templates [used_templates $library_cells [dict create \
            delay_cmos [list $tables::cmos_slews $tables::cmos_loads] \
            delay_entry [list $tables::cmos_slews $tables::current_loads] \
            delay_clock [list $tables::clock_slews $tables::current_loads] \
            delay_data [list $tables::data_slews $tables::current_loads] \
            delay_sense [list $tables::clock_slews $tables::cmos_loads] \
            constraint_sense [list $flipflop::data_slews $flipflop::clock_slews constraint] \
            pulse_sense [list $flipflop::clock_slews {} pulse]]] \
        cells $library_cells]]
    file mkdir [file dirname $output]
    set channel [open $output.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $output.part $output
    puts "char: $name written to $output in [expr {[clock seconds] - $started}] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
