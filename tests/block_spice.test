package require tcltest 2
namespace import -force tcltest::*

source [file join [file dirname $::ibcel_tests::here] block spice.tcl]

set ::block_spice_instances [depth::parse $block_spice::netlist]
set ::block_spice_lanes [block_spice::lanes $::block_spice_instances]

# stand-in wiring of every net, so that the writer runs without a routed block
proc block_spice_wiring {} {
    set result {}
    dict for {instance data} $::block_spice_instances {
        foreach net [dict values [dict get $data pins]] {
            dict set result $net 1e-15
        }
    }
    return $result
}

proc block_spice_deck {{wiring {}}} {
    if {$wiring eq ""} {
        set wiring [block_spice_wiring]
    }
    return [block_spice::deck [char::corner tt] $::block_spice_instances $::block_spice_lanes $wiring {}]
}

# a log of every figure, each a number
proc block_spice_log {} {
    set lines {}
    foreach name [block_spice::names $::block_spice_lanes] {
        lappend lines [format "%-20s=  %s" $name 1.0e-01]
    }
    return [join $lines \n]\n
}

set ::block_spice_extracted [expr {[llength [glob -nocomplain [file join $block_spice::root build extracted *.spice]]] >= 5}]
testConstraint extracted $::block_spice_extracted

# lanes of the committed netlist
test block-spice-lanes {the committed netlist has eight lanes, odd ones inverting} {
    lmap {lane data} $::block_spice_lanes {string cat $lane [dict get $data inverts] [block_spice::node [dict get $data output]]}
} {00q_0 11q_1 20q_2 31q_3 40q_4 51q_5 60q_6 71q_7}

test block-spice-expected {an inverting lane expects the inverse of its D} {
    list [block_spice::bit 1 0] [block_spice::expected $::block_spice_lanes 1 0] \
        [block_spice::bit 2 3] [block_spice::expected $::block_spice_lanes 2 3]
} {1 0 1 1}

# the writer
test block-spice-every-lane {the deck names every lane's cells, source and samples} -constraints extracted -body {
    set deck [block_spice_deck]
    set missing {}
    foreach lane {0 1 2 3 4 5 6 7} {
        foreach pattern [list "^xlane${lane}_entry d_$lane " "^xlane${lane}_exit .* q_$lane " \
            "^vd_$lane d_$lane 0 pwl" "^.meas tran q_${lane}_9 " "^.meas tran input_${lane}_0 "] {
            if {![regexp -line $pattern $deck]} {
                lappend missing $pattern
            }
        }
    }
    set missing
} -result {}

test block-spice-missing-lane {a deck without a lane of the netlist is refused} -constraints extracted -body {
    set deck [block_spice_deck]
    set cut [join [lsearch -all -inline -not -regexp [split $deck \n] {^xlane3_}] \n]
    catch {block_spice::check $::block_spice_instances $cut} message
    set message
} -result {spice.tcl: the deck has 0 lines of lane3_entry (cmos2dr_1), not one}

test block-spice-missing-net {a net without routed capacitance is refused} -constraints extracted -body {
    set wiring [dict remove [block_spice_wiring] lane5_2_n]
    catch {block_spice_deck $wiring} message
    set message
} -result {spice.tcl: the SPEF has no capacitance for net lane5_2_n}

# the result reader
test block-spice-reader {a whole log gives every figure} {
    dict size [block_spice::figures [block_spice_log] [block_spice::names $::block_spice_lanes]]
} 172

test block-spice-missing-print {a log without one figure is refused} {
    set log [regsub -line {^q_6_4 .*$} [block_spice_log] ""]
    catch {block_spice::figures $log [block_spice::names $::block_spice_lanes]} message
    set message
} {spice.tcl: the log prints 0 values of q_6_4, not one}

test block-spice-garbled-print {a figure that is not a number is refused} {
    set log [regsub -line {^(input_2_7\s*=).*$} [block_spice_log] {\1  1.2.3e}]
    catch {block_spice::figures $log [block_spice::names $::block_spice_lanes]} message
    set message
} {spice.tcl: the log gives '1.2.3e' for input_2_7}

test block-spice-failed-measure {a failed measure is refused} {
    set log "[block_spice_log]meas: q_0_9 failed!\n"
    catch {block_spice::figures $log [block_spice::names $::block_spice_lanes]} message
    set message
} {spice.tcl: a measure failed: meas: q_0_9 failed!}

test block-spice-judge {a Q between the rails and a wrong sign are counted} {
    set figures {}
    foreach name [block_spice::names $::block_spice_lanes] {
        dict set figures $name 0
    }
    dict for {lane data} $::block_spice_lanes {
        for {set cycle 0} {$cycle < $block_spice::cycles} {incr cycle} {
            set expected [block_spice::expected $::block_spice_lanes $lane $cycle]
            dict set figures q_${lane}_$cycle [expr {$expected ? 1.2 : 0.0}]
            dict set figures input_${lane}_$cycle [expr {$expected ? 0.5 : -0.5}]
        }
    }
    dict set figures q_0_1 0.6
    dict set figures input_3_2 [expr {-[dict get $figures input_3_2]}]
    set results [block_spice::judge $::block_spice_lanes $figures 1.2]
    list [dict get $results 0 wrong] [dict get $results 3 least] [dict get $results 4 least] [block_spice::count $results]
} {1 -0.5 0.5 1}

# clock load of the energy hand check
test block-spice-clock-wire {the clock nets are those that inv_1 cells drive: a root, four leaves and four sense nets} {
    lassign [block_spice::clock_load $::block_spice_instances [block_spice_wiring] tt] wire pins
    format %.1f [expr {$wire * 1e15}]
} 9.0

test block-spice-clock-pins {the pins on the clock nets: four leaf inputs, 32 stage clocks and 8 exit clocks, from the Liberty} {
    source [file join [file dirname $::ibcel_tests::here] char libread.tcl]
    set library [libread::load [file join [file dirname $::ibcel_tests::here] lib ibcel_tt_1p20V_25C.lib]]
    set expected 0.0
    foreach {cell pin count} {inv_1 A 4 dcml_buf_1 CLK 14 ldcml_buf_1 CLK 18 dr2cmos_1 CLK 8} {
        set group [libread::pin [libread::cell $library $cell] $pin]
        set expected [expr {$expected + $count * [libread::attribute $group capacitance] * 1e-12}]
    }
    lassign [block_spice::clock_load $::block_spice_instances [block_spice_wiring] tt] wire pins
    expr {abs($pins - $expected) < 1e-18}
} 1

test block-spice-clock-missing {a clock net without SPEF capacitance fails} {
    set wiring [dict remove [block_spice_wiring] {clk_sense[2]}]
    catch {block_spice::clock_load $::block_spice_instances $wiring tt} message
    set message
} {spice.tcl: the SPEF has no capacitance of the clock net clk_sense[2]}
