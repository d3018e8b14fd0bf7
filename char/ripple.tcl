#!/usr/bin/env tclsh
# Ripple check of the current-mode data arcs. Every stage of a chain starts
# evaluating at the same clock edge, so the arcs cannot add up to the
# chain's 50 % crossings; the check is a bound instead. At each depth, the
# arrival that OpenSTA gives from our Liberty must be no earlier than the
# time at which the extracted chain's differential output first reaches
# 0.30 VDD in ngspice. Every depth that the depth rule allows is gated, and
# two more are reported.
#
#   tclsh char/ripple.tcl REPORT.md

set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]
source [file join $here rule.tcl]

namespace eval ripple {
    # chains of the depth rule's mixes, two stages past its limit: D is
    # dcml_buf_1, L is ldcml_buf_1
    variable rule [rule::read]
    variable beyond 2
    variable mixes [rule::mixes $rule [expr {[dict get $rule stages] + $beyond}]]
    variable cells {D dcml_buf_1 L ldcml_buf_1}
    variable threshold 0.30

    # ns: clock period, clock and first-input slews (20 % to 80 %), and the
    # rising clock edges of the two data values
    variable period 2.0
    variable clock_slew 0.05
    variable input_slew 0.1
    variable edges {1.0 3.0}
}

# time (ns) and voltage pairs of a PWL source
proc ripple::pairs {values} {
    return [join [lmap {time volts} $values {format "%.6gn %.6g" $time $volts}]]
}

proc ripple::node {mix depth {suffix ""}} {
    return "m${mix}_$depth$suffix"
}

# every stage of every mix, the SPICE deck's and the Verilog's alike:
# {mix depth cell input input_n output}, where the stage after the
# mix's last is its load, of the same cell
proc ripple::stages {} {
    variable mixes
    variable cells
    set result {}
    foreach mix $mixes {
        set input A
        set input_n A_N
        set kinds [split $mix ""]
        lappend kinds [lindex $kinds end]
        set depth 0
        foreach kind $kinds {
            incr depth
            set output [node $mix $depth]
            lappend result [list $mix $depth [dict get $cells $kind] $input $input_n $output]
            set input $output
            set input_n ${output}_n
        }
    }
    return $result
}

# The deck of one corner: every mix, eight stages (the eighth is the load),
# and two evaluate phases: A_N falls in the first, A in the second.
proc ripple::deck {corner root folder} {
    variable period
    variable clock_slew
    variable input_slew
    variable edges
    set vdd [dict get $corner vdd]
    set clock_full [expr {$clock_slew / 0.6}]
    set input_full [expr {$input_slew / 0.6}]
    set lines [list "* ripple chains at [dict get $corner name]" \
        ".lib $sim::models [dict get $corner section]" \
        ".include [file join $root build extracted dcml_buf_1.spice]" \
        ".include [file join $root build extracted ldcml_buf_1.spice]" \
        ".temp [dict get $corner temp]" ".option seed=1" \
        "vvdd vdd 0 [sim::number $vdd]" "vvbias vbias 0 [sim::number [dict get $corner vbias]]"]

    # clock with its 50 % points on the edges, and the first inputs, whose
    # 50 % points fall on the rising edges
    set clock [list 0 0]
    foreach edge $edges {
        lappend clock [expr {$edge - $clock_full / 2}] 0 [expr {$edge + $clock_full / 2}] $vdd \
            [expr {$edge + $period / 2 - $clock_full / 2}] $vdd [expr {$edge + $period / 2 + $clock_full / 2}] 0
    }
    lappend lines "vclk clk 0 pwl([pairs $clock])"
    foreach name {a_n a} edge $edges {
        set points [list 0 $vdd [expr {$edge - $input_full / 2}] $vdd [expr {$edge + $input_full / 2}] 0 \
            [expr {$edge + $period / 2}] 0 [expr {$edge + $period / 2 + 0.05}] $vdd]
        lappend lines "v$name $name 0 pwl([pairs $points])"
    }

    # chains
    set save [list v(clk)]
    foreach stage [stages] {
        lassign $stage mix depth cell input input_n output
        # the first stage takes the sources a and a_n
        set inputs [expr {$depth == 1 ? "a a_n" : "$input $input_n"}]
        lappend lines "x$output $inputs clk vbias $output ${output}_n vdd 0 $cell"
        if {$depth <= [string length $mix]} {
            lappend save v($output) v(${output}_n)
        }
    }
    set end [expr {[lindex $edges end] + $period / 2}]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" \
        "tran 1p ${end}n 0 5p" "wrdata [file join $folder chains.txt] [join $save]" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# ns after each rising edge at which the differential output of each
# stage first reaches the threshold, the right way round, within its
# evaluate phase: dict of {mix depth value} -> time or never. Value 1 is
# the first phase (Y_N falls).
proc ripple::measured {wave corner} {
    variable mixes
    variable threshold
    variable edges
    variable period
    set vdd [dict get $corner vdd]
    set level [expr {$threshold * $vdd}]
    set times [measure::vector $wave time]
    set result {}
    foreach mix $mixes {
        for {set depth 1} {$depth <= [string length $mix]} {incr depth} {
            set y [measure::vector $wave v([node $mix $depth])]
            set y_n [measure::vector $wave v([node $mix $depth _n])]
            foreach value {1 0} edge $edges {
                set clock [measure::cross $wave v(clk) [expr {0.5 * $vdd}] rise [expr {($edge - 0.5) * 1e-9}]]
                set difference [lmap a $y b $y_n {expr {$value ? $a - $b : $b - $a}}]
                set probe [dict create time $times difference $difference]

                # a stage that never gets the right sign in its evaluate
                # phase has no time; its depth is a miss, not an error
                set time never
                if {![catch {measure::cross $probe difference $level rise $clock} at]
                    && $at < $clock + 0.5 * $period * 1e-9} {
                    set time [expr {($at - $clock) * 1e9}]
                }
                dict set result [list $mix $depth $value] $time
            }
        }
    }
    return $result
}

proc ripple::verilog {} {
    set lines [list "module chains (CLK, A, A_N, VBIAS);" "  input CLK, A, A_N, VBIAS;"]
    foreach stage [stages] {
        lassign $stage mix depth cell input input_n output
        lappend lines "  wire $output, ${output}_n;" \
            "  $cell x$output (.A($input), .A_N($input_n), .CLK(CLK), .VBIAS(VBIAS), .Y($output), .Y_N(${output}_n));"
    }
    lappend lines "endmodule"
    return [join $lines \n]\n
}

# OpenSTA's latest falling arrival at each stage output, from the same
# clock and input edges: dict of {mix depth value} -> ns
proc ripple::arrivals {liberty folder} {
    variable mixes
    variable period
    variable clock_slew
    variable input_slew
    set netlist [file join $folder chains.v]
    set script [file join $folder arrivals.tcl]
    set channel [open $netlist w]
    puts -nonewline $channel [verilog]
    close $channel
    set lines [list "read_liberty $liberty" "read_verilog $netlist" "link_design chains" \
        "create_clock -name clk -period $period \[get_ports CLK\]" \
        "set_clock_transition $clock_slew \[get_clocks clk\]" \
        "set_input_delay 0 -clock clk \[get_ports {A A_N}\]" \
        "set_input_transition $input_slew \[get_ports {A A_N}\]"]
    foreach mix $mixes {
        for {set depth 1} {$depth <= [string length $mix]} {incr depth} {
            foreach value {1 0} pin {Y_N Y} {
                set instance x[node $mix $depth]
                lappend lines "puts \"arrival $mix $depth $value\"" "report_arrival -digits 4 \[get_pins $instance/$pin\]"
            }
        }
    }
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel
    if {[catch {exec sta -no_init -exit $script 2>@1} log]} {
        error "ripple: OpenSTA failed: [lindex [split $log \n] end]"
    }
    set channel [open [file join $folder arrivals.txt] w]
    puts -nonewline $channel $log
    close $channel
    return [parse_arrivals $log]
}

# the max of the falling arrivals after the clock's rising edge
proc ripple::parse_arrivals {log} {
    set result {}
    set key ""
    foreach line [split $log \n] {
        set line [string trim $line]
        if {[regexp {^arrival (\S+) (\d+) ([01])$} $line -> mix depth value]} {
            set key [list $mix $depth $value]
        } elseif {$key ne "" && [regexp {^\(clk \^\) r \S+ f (\S+):(\S+)$} $line -> early late]} {
            if {![measure::finite $late]} {
                error "ripple: OpenSTA gave no falling arrival for [join $key /]: '$line'"
            }
            dict set result $key $late
            set key ""
        }
    }
    return $result
}

# rows {mix depth value simulated arrival pessimism met gated}, in order;
# a depth past STAGES is reported and not gated
proc ripple::compare {simulated arrivals stages} {
    set rows {}
    dict for {key time} $simulated {
        if {![dict exists $arrivals $key]} {
            error "ripple: OpenSTA reported no arrival for [join $key /]"
        }
        set arrival [dict get $arrivals $key]
        set gated [expr {[lindex $key 1] <= $stages}]
        if {$time eq "never"} {
            lappend rows [list {*}$key never $arrival never 0 $gated]
            continue
        }
        if {![measure::finite $time] || $time <= 0} {
            error "ripple: the simulated time of [join $key /] is '$time', not a time after the clock"
        }
        lappend rows [list {*}$key $time $arrival [expr {$arrival / $time}] [expr {$arrival >= $time}] $gated]
    }
    return $rows
}

proc ripple::gated {rows {gated 1}} {
    return [lmap row $rows {expr {[lindex $row 7] == $gated ? $row : [continue]}}]
}

# the row with the least pessimism; a stage that never got its sign is
# worse than any
proc ripple::worst {rows} {
    if {$rows eq ""} {
        error "ripple: no depth to take the worst of"
    }
    set worst ""
    foreach row $rows {
        set pessimism [lindex $row 5]
        if {$pessimism eq "never"} {
            return $row
        }
        if {$worst eq "" || $pessimism < [lindex $worst 5]} {
            set worst $row
        }
    }
    return $worst
}

proc ripple::report {results} {
    variable threshold
    variable rule
    set stages [dict get $rule stages]
    set lines [list "# Ripple check" "" \
        "Written by `make ripple` (`char/ripple.tcl`). Each row compares the latest arrival that OpenSTA gives from our Liberty at a stage's output with the time at which the extracted chain's differential output first reaches [format %.2f $threshold] VDD in ngspice, both after the rising clock edge. The data arcs of the Liberty run between differential events, from the input pair's difference reaching [format %.2f $threshold] VDD to the output pair's. Value 1 is the phase in which A_N falls (Y_N falls down the chain), value 0 the one in which A falls. D is dcml_buf_1 and L ldcml_buf_1; each chain drives one more stage. STA must never be early at a depth that the depth rule allows ($stages stages per evaluate phase, at most [dict get $rule dcml_run] DCML stages before an LDCML, `char/depth_rule.txt`). The depths past it are reported and not gated." ""]
    dict for {corner rows} $results {
        lappend lines "## $corner" "" "| chain | depth | value | ngspice (ps) | OpenSTA (ps) | OpenSTA / ngspice | |" "|---|---:|---:|---:|---:|---:|---|"
        foreach row $rows {
            lassign $row mix depth value time arrival pessimism met gated
            set past [expr {$gated ? "" : ", past the rule"}]
            if {$time eq "never"} {
                lappend lines [format "| %s | %d | %d | never | %.1f | | wrong sign%s |" $mix $depth $value [expr {$arrival * 1e3}] $past]
                continue
            }
            lappend lines [format "| %s | %d | %d | %.1f | %.1f | %.2f | %s |" $mix $depth $value \
                [expr {$time * 1e3}] [expr {$arrival * 1e3}] $pessimism [expr {$met ? "[string range $past 2 end]" : "early$past"}]]
        }
        lappend lines ""
        foreach gated {1 0} where [list "at depths 1 to $stages" "past the rule"] {
            set worst [worst [gated $rows $gated]]
            if {[lindex $worst 5] eq "never"} {
                lappend lines [format "At %s %s a stage never reaches %.2f VDD of the right sign in its evaluate phase (first: %s, depth %d, value %d)." \
                    $corner $where $threshold [lindex $worst 0] [lindex $worst 1] [lindex $worst 2]]
            } else {
                lappend lines [format "Least pessimism at %s %s: %.2f (%s, depth %d, value %d)." $corner $where \
                    [lindex $worst 5] [lindex $worst 0] [lindex $worst 1] [lindex $worst 2]]
            }
        }
        lappend lines ""
    }
    return [join $lines \n]
}

# misses that the pending list does not name, as plan:ripple:CORNER/MIX/DEPTH
# or for a whole chain as plan:ripple:CORNER/MIX
proc ripple::unlisted {results pending} {
    set listed [rule::listed $pending]
    set result {}
    dict for {corner rows} $results {
        foreach row $rows {
            lassign $row mix depth value time arrival pessimism met gated
            set key plan:ripple:$corner/$mix/$depth
            if {$gated && !$met && $key ni $listed && "plan:ripple:$corner/$mix" ni $listed && $key ni $result} {
                lappend result $key
            }
        }
    }
    return $result
}

proc ripple::main {arguments} {
    variable root
    variable rule
    if {[llength $arguments] != 1} {
        error "usage: tclsh char/ripple.tcl REPORT.md"
    }
    set output [lindex $arguments 0]
    set root $::root
    set started [clock seconds]
    set results {}
    foreach name {tt ss} {
        set corner [dict merge [char::corner $name] [dict create name $name]]
        set folder [file join $root build ripple $name]
        sim::prepare $folder [deck $corner $root $folder]
        sim::run [list [list $folder "ripple chains at $name"]] 1
        set simulated [measured [measure::load [file join $folder chains.txt]] $corner]
        set library [file join $root build lib ibcel_${name}_[string map {. p} [format %.2fV [dict get $corner vdd]]]_[dict get $corner temp]C.lib]
        if {![file readable $library]} {
            error "ripple: no Liberty at $library; run make lib CORNER=$name first"
        }
        set arrivals [arrivals $library $folder]
        dict set results $name [compare $simulated $arrivals [dict get $rule stages]]
        puts "ripple: $name compared at [dict size $simulated] points"
    }
    set channel [open $output.part w]
    puts -nonewline $channel "[report $results]\n"
    close $channel
    file rename -force $output.part $output
    set missing [unlisted $results [file join $root signoff pending]]
    puts "ripple: report written to $output in [expr {[clock seconds] - $started}] s"
    if {$missing ne ""} {
        error "ripple: OpenSTA is early at [join $missing {, }], which signoff/pending does not list"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ripple::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
