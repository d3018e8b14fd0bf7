# Sense flip-flop tables: CLK to Q from the characteriser's ordinary decks,
# and setup, hold and pulse width by bisection. Each bisection step runs one
# deck per table, every point of the table at its own offset, and keeps the
# half in which the cell changes from capturing to failing.

namespace eval flipflop {
    # constraint index, ns: data slew (index_1) by clock slew (index_2)
    variable data_slews {0.0186 0.1 0.3 0.7}
    variable clock_slews {0.0186 0.08 0.2 0.3}

    # the measured clock edge's 50 % point, and how long Q has to settle
    variable edge 1.5e-9
    variable settle 1.0e-9

    # search range and steps: 1 ns in 10 halvings is 1 ps
    variable range {-0.5e-9 0.5e-9}
    variable pulse_range 1.0e-9
    variable steps 10

    # Q counts as a level within 10 % of its rail
    variable margin 0.10
}

# timing: flipflop CLOCK OUTPUT {DATA DATA_N} ?{STATE STATE_N}?, where
# STATE and STATE_N are the nodes inside the cell that hold the state, STATE
# at the level of OUTPUT
proc flipflop::parse {cell timing} {
    if {[llength $timing] ni {4 5} || [llength [lindex $timing 3]] != 2
            || ([llength $timing] == 5 && [llength [lindex $timing 4]] != 2)} {
        error "flipflop: $cell timing must read 'flipflop CLOCK OUTPUT {DATA DATA_N} ?{STATE STATE_N}?', got '$timing'"
    }
    lassign $timing kind clock output pair state
    lassign $pair data data_n
    lassign $state state state_n
    return [dict create clock $clock output $output data $data data_n $data_n state $state state_n $state_n]
}

# Nodesets that start the cell with OUTPUT at VALUE: the output, and the
# state nodes inside the instance xdut
proc flipflop::nodeset {names value vdd} {
    set level [expr {$value ? $vdd : 0}]
    set result [dict create [dict get $names output] $level]
    if {[dict get $names state] ne ""} {
        dict set result xdut.[dict get $names state] $level
        dict set result xdut.[dict get $names state_n] [expr {$value ? 0 : $vdd}]
    }
    return $result
}

# levels of the pair for a value of DATA
proc flipflop::pair {names value vdd} {
    set high [expr {$value ? $vdd : 0}]
    set low [expr {$value ? 0 : $vdd}]
    return [dict create [dict get $names data] $high [dict get $names data_n] $low]
}

# CLK to Q, pin capacitance and leakage: the characteriser's ordinary decks
proc flipflop::decks {cell timing corner netlist ports folder} {
    set names [parse $cell $timing]
    dict with names {}
    set vdd [dict get $corner vdd]
    set decks {}

    # CLK rising to Q, from the opposite state
    foreach edge {rise fall} value {1 0} {
        set name ${clock}_${output}_$edge
        set setup [tables::base $cell $corner $netlist $ports "$clock rising to $output ${edge}"]
        dict set setup sources [dict merge [tables::levels [pair $names $value $vdd]] \
            [dict create $clock [tables::ramp 0 $vdd]]]
        dict set setup nodeset [nodeset $names [expr {!$value}] $vdd]
        dict set setup load $output
        dict set setup save [list v([string tolower $clock]) v([string tolower $output]) i(vvdd)]
        dict set setup points [tables::points $tables::clock_slews $tables::cmos_loads $output $edge \
            $clock rise $corner [file join $folder $name]]
        lappend decks [dict create name $name kind delay cell $cell related $clock output $output \
            type rising_edge sense non_unate edge $edge input_edge rise template delay_sense \
            from_level [expr {$value ? 0 : $vdd}] \
            slews $tables::clock_slews loads $tables::cmos_loads setup $setup folder [file join $folder $name]]
    }

    lappend decks {*}[tables::capacitance $cell $corner $netlist $ports $folder \
        [list $data $data_n $clock] [dict create flipflop $names]]

    # leakage with Q as last sampled, one deck for each state of Q
    foreach value {0 1} {
        set states [list [dict create $clock 0 $data $value $data_n [expr {!$value}]] \
            [dict create $clock 1 $data $value $data_n [expr {!$value}]]]
        set deck [tables::leakage $cell $corner $netlist $ports [file join $folder q$value] $states {}]
        dict set deck setup nodeset [nodeset $names $value $vdd]
        dict set deck name leakage_q$value
        lappend decks $deck
    }
    return $decks
}

# Constraint searches of one cell: setup and hold of each edge of DATA
# (DATA_N moves with it), and the least high and low pulse of CLOCK that
# captures a 1 (rise) and a 0 (fall). Each is a table whose points each
# hold a range {captures fails} that the search narrows. The two searches
# of a pulse share one Liberty table (table), which takes the longer.
proc flipflop::searches {cell timing corner netlist ports folder} {
    variable data_slews
    variable clock_slews
    variable range
    variable pulse_range
    set names [parse $cell $timing]
    set searches {}
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            set points {}
            foreach data_slew $data_slews {
                foreach clock_slew $clock_slews {
                    # setup captures with the data early, hold with it late
                    lappend points [dict create data_slew $data_slew clock_slew $clock_slew \
                        captures [lindex $range 1] fails [lindex $range 0]]
                }
            }
            lappend searches [dict create name ${kind}_$edge kind $kind edge $edge cell $cell \
                names $names corner $corner netlist $netlist ports $ports points $points \
                folder [file join $folder ${kind}_$edge]]
        }
    }
    foreach level {high low} {
        foreach edge {rise fall} {
            set points {}
            foreach clock_slew $clock_slews {
                lappend points [dict create clock_slew $clock_slew captures $pulse_range fails 0.0]
            }
            lappend searches [dict create name pulse_${level}_$edge table pulse_$level kind pulse_$level \
                edge $edge cell $cell names $names corner $corner netlist $netlist ports $ports \
                points $points folder [file join $folder pulse_${level}_$edge]]
        }
    }
    return $searches
}

# Sources of one search, with the times and levels of each trial as
# parameters, and the level that Q starts from and must end at.
#   setup, hold: CLK rises at edge; the pair moves to the new value of EDGE
#     OFFSET before it (setup), or away from the held value OFFSET after it
#   pulse_high: CLK high for OFFSET between its 50 % points, capturing the
#     value of EDGE
#   pulse_low: an evaluation of the other value, the pair moves to the
#     value of EDGE while CLK is high, then CLK low for OFFSET
# A pulse narrower than the clock's ramp is a triangle that still crosses
# 50 % at both ends.
proc flipflop::sources {search} {
    set names [dict get $search names]
    set vdd [sim::number [dict get $search corner vdd]]
    set clock [dict get $names clock]
    set data [dict get $names data]
    set data_n [dict get $names data_n]
    set value [expr {[dict get $search edge] eq "rise"}]
    switch -- [dict get $search kind] {
        setup - hold {
            if {[dict get $search kind] eq "setup"} {
                set before [expr {!$value}]
                set wanted $value
            } else {
                set before [expr {!$value}]
                set wanted [expr {!$value}]
            }
            set after [expr {!$before}]
            set before [sim::number [expr {$before * $vdd}]]
            set after [sim::number [expr {$after * $vdd}]]
            set sources [dict create \
                $clock "pwl(0 0 {c0} 0 {c1} $vdd)" \
                $data "pwl(0 $before {d0} $before {d1} $after)" \
                $data_n "pwl(0 $after {d0} $after {d1} $before)"]
        }
        pulse_high {
            set sources [dict merge [tables::levels [pair $names $value $vdd]] [dict create \
                $clock "pwl(0 0 {c0} 0 {c1} {peak} {c2} {peak} {c3} 0)"]]
            set wanted $value
        }
        pulse_low {
            set to [sim::number [expr {$value * $vdd}]]
            set from [sim::number [expr {!$value * $vdd}]]
            set sources [dict create \
                $clock "pwl(0 0 {f0} 0 {f1} $vdd {c0} $vdd {c1} {trough} {c2} {trough} {c3} $vdd)" \
                $data "pwl(0 $from {f1 + 0.3n} $from {f1 + 0.35n} $to)" \
                $data_n "pwl(0 $to {f1 + 0.3n} $to {f1 + 0.35n} $from)"]
            set wanted $value
        }
    }
    return [dict create sources $sources wanted $wanted old [expr {!$wanted}]]
}

# Parameters of one trial at OFFSET (s), and the time by which Q has
# settled. A point may carry its own Q load (pF) and settling time (s);
# otherwise Q carries the table's least load.
proc flipflop::trial {search point offset} {
    variable edge
    set settle $flipflop::settle
    if {[dict exists $point settle]} {
        set settle [dict get $point settle]
    }
    set load [lindex $tables::cmos_loads 0]
    if {[dict exists $point load]} {
        set load [dict get $point load]
    }
    set vdd [dict get $search corner vdd]
    set ramp [expr {[dict get $point clock_slew] * 1e-9 / 0.6}]
    switch -- [dict get $search kind] {
        setup - hold {
            set data_ramp [expr {[dict get $point data_slew] * 1e-9 / 0.6}]
            set middle [expr {[dict get $search kind] eq "setup" ? $edge - $offset : $edge + $offset}]
            set params [dict create c0 [expr {$edge - $ramp / 2}] c1 [expr {$edge + $ramp / 2}] \
                d0 [expr {$middle - $data_ramp / 2}] d1 [expr {$middle + $data_ramp / 2}]]
            set stop [expr {max($edge + $ramp / 2, $middle + $data_ramp / 2) + $settle}]
        }
        pulse_high - pulse_low {
            set width [expr {max($offset, 0.0)}]
            set first [expr {$edge - 0.8e-9}]
            set rail [expr {[dict get $search kind] eq "pulse_high" ? $vdd : 0.0}]
            set far [expr {$vdd - $rail}]
            if {$width >= $ramp} {
                set top $rail
                set c1 [expr {$edge + $ramp / 2}]
                set c2 [expr {$edge + $width - $ramp / 2}]
            } else {
                set top [expr {$far + ($rail - $far) * ($width + $ramp) / (2 * $ramp)}]
                set c1 [expr {$edge + $width / 2}]
                set c2 $c1
            }
            set params [dict create c0 [expr {$edge - $ramp / 2}] c1 $c1 c2 [expr {$c2 + 1e-15}] \
                c3 [expr {$edge + $width + $ramp / 2 + 2e-15}] \
                [expr {$rail > 0 ? "peak" : "trough"}] $top \
                f0 [expr {$first - $ramp / 2}] f1 [expr {$first + $ramp / 2}]]
            set stop [expr {$edge + $width + $ramp + $settle}]
        }
    }
    dict set params load [expr {$load * 1e-12}]
    return [dict create params $params stop $stop]
}

# One deck of a search step: the points one after another, each at its own
# offset and Q load, each printing Q at its end after a line naming the
# point. Q is never left open, because a latch that drives Q itself flips on
# a narrower pulse with no load than with any real one.
proc flipflop::deck {search offsets} {
    set names [dict get $search names]
    set output [string tolower [dict get $names output]]
    set corner [dict get $search corner]
    set cell [dict get $search cell]
    set plan [sources $search]
    set trials [lmap point [dict get $search points] offset $offsets {trial $search $point $offset}]
    set lines [list "* $cell, [dict get $search name] search step" \
        ".lib $sim::models [dict get $corner section]" \
        ".include [dict get $search netlist]" \
        ".temp [dict get $corner temp]" \
        ".option seed=1"]
    foreach {name value} [dict get [lindex $trials 0] params] {
        lappend lines ".param $name=[sim::number $value]"
    }
    lappend lines "vvdd vdd 0 [sim::number [dict get $corner vdd]]" "vvss vss 0 0"
    set nodes {}
    foreach port [dict get $search ports] {
        switch -- $port {
            VDD {lappend nodes vdd}
            VSS {lappend nodes vss}
            default {
                set node [string tolower $port]
                lappend nodes $node
                if {[dict exists $plan sources $port]} {
                    lappend lines "v$node $node 0 [dict get $plan sources $port]"
                } elseif {$port ne [dict get $names output]} {
                    error "flipflop: no source for port $port of $cell"
                }
            }
        }
    }
    lappend lines "xdut [join $nodes] $cell" \
        "cload_$output $output 0 {load}" \
        {*}[lmap {node level} [nodeset $names [dict get $plan old] [dict get $corner vdd]] {
            format ".nodeset v(%s)=%s" [string tolower $node] [sim::number $level]
        }] \
        ".control"
    set k 0
    foreach trial $trials {
        foreach {name value} [dict get $trial params] {
            lappend lines "alterparam $name=[sim::number $value]"
        }
        set stop [dict get $trial stop]
        lappend lines "reset" "tran [sim::number [expr {$stop / 2000.0}]] [sim::number $stop] 0 20p" \
            "let end_$k = v($output)\[length(time) - 1\]" "echo point $k" "print end_$k" "destroy all"
        incr k
    }
    lappend lines "quit" ".endc" ".end"
    return [list [join $lines \n]\n [lrepeat [llength $offsets] [dict get $plan wanted]]]
}

# Q's end level of each point from a step's log: 1, 0, or an error
proc flipflop::results {path count vdd} {
    variable margin
    if {![file readable $path]} {
        error "flipflop: no ngspice log at $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set ends {}
    set point ""
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^point (\d+)$} $line -> number]} {
            set point $number
        } elseif {$point ne "" && [regexp {^end_(\d+)\s*=\s*(\S+)$} $line -> number value]} {
            if {$number != $point || ![measure::finite $value]} {
                error "flipflop: $path: point $point printed '$line'"
            }
            dict set ends $point $value
            set point ""
        }
    }
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        if {![dict exists $ends $k]} {
            error "flipflop: $path has no end level of point $k"
        }
        set level [expr {[dict get $ends $k] / $vdd}]
        if {$level > 1 - $margin} {
            lappend result 1
        } elseif {$level < $margin} {
            lappend result 0
        } else {
            lappend result undecided
        }
    }
    return $result
}

# One step of trials: each search's points at OFFSETS (a list for each
# search), one deck for each search in its folder STEP, all in parallel.
# Gives for each search a list of {wanted got} end levels of Q.
proc flipflop::trials {searches offsets step workers} {
    set jobs {}
    set expected {}
    foreach search $searches values $offsets {
        lassign [deck $search $values] text wanted
        set folder [file join [dict get $search folder] $step]
        sim::prepare $folder $text
        lappend jobs [list $folder "[dict get $search cell] [dict get $search name] [string map {_ { }} $step]"]
        lappend expected $wanted
    }
    sim::run $jobs $workers
    set result {}
    foreach search $searches wanted $expected {
        set got [results [file join [dict get $search folder] $step ngspice.log] [llength $wanted] \
            [dict get $search corner vdd]]
        lappend result [lmap want $wanted have $got {list $want $have}]
    }
    return $result
}

# Runs every search to the end, all tables of a step in parallel. The first
# step tries both ends of each range, which must capture and fail, or the
# search stops. With FAR set to mark, a point that does not capture at the
# far end of its range is marked open instead, and the halvings leave it
# alone. A trial whose Q ends between the rails has not captured: near the
# boundary the latch can be left unresolved for longer than the window.
proc flipflop::run {searches workers {far error}} {
    variable steps
    if {$far ni {error mark}} {
        error "flipflop: FAR must be error or mark, got '$far'"
    }
    if {$searches eq ""} {
        return {}
    }

    # ends of each range
    foreach side {captures fails} {
        set offsets [lmap search $searches {
            lmap point [dict get $search points] {dict get $point $side}
        }]
        set next {}
        foreach search $searches ends [trials $searches $offsets $side $workers] {
            set points {}
            foreach point [dict get $search points] end $ends {
                lassign $end want have
                set ok [expr {$have eq $want}]
                if {$side eq "captures" && !$ok && $far eq "mark"} {
                    dict set point open 1
                } elseif {($side eq "captures") != $ok} {
                    error "flipflop: [dict get $search cell] [dict get $search name] does not [expr {$side eq "captures" ? "capture" : "fail"}]\
                        at [sim::number [expr {[dict get $point $side] * 1e9}]] ns, the end of its range\
                        ([point_name $point]; Q ended $have, wanted $want)"
                }
                lappend points $point
            }
            dict set search points $points
            lappend next $search
        }
        set searches $next
    }

    # halvings
    for {set step 1} {$step <= $steps} {incr step} {
        set offsets [lmap search $searches {
            lmap point [dict get $search points] {expr {([dict get $point captures] + [dict get $point fails]) / 2}}
        }]
        set next {}
        foreach search $searches values $offsets ends [trials $searches $offsets step_$step $workers] {
            set points {}
            foreach point [dict get $search points] offset $values end $ends {
                lassign $end want have
                if {![dict exists $point open]} {
                    dict set point [expr {$have eq $want ? "captures" : "fails"}] $offset
                }
                lappend points $point
            }
            dict set search points $points
            lappend next $search
        }
        set searches $next
        puts "char: constraint step $step of $steps done"
    }
    return $searches
}

proc flipflop::point_name {point} {
    set words {}
    foreach key {data_slew clock_slew} {
        if {[dict exists $point $key]} {
            lappend words "$key [dict get $point $key] ns"
        }
    }
    return [join $words ", "]
}

# Liberty groups of the searched constraints, in ns: each value is the
# offset that still captured, the safe side of the boundary. Searches that
# share a table give it the longer value at each point.
proc flipflop::constraints {searches} {
    variable data_slews
    variable clock_slews
    set merged {}
    foreach search $searches {
        set name [expr {[dict exists $search table] ? [dict get $search table] : [dict get $search name]}]
        set values [lmap point [dict get $search points] {expr {[dict get $point captures] * 1e9}}]
        if {[dict exists $merged $name]} {
            set values [lmap old [dict get $merged $name values] new $values {expr {max($old, $new)}}]
        }
        dict set merged $name [dict create kind [dict get $search kind] values $values]
    }
    set result {}
    dict for {name entry} $merged {
        set values [dict get $entry values]
        if {[string match pulse_* [dict get $entry kind]]} {
            set table [dict create index_1 $clock_slews index_2 {} values [list $values]]
        } else {
            set rows {}
            for {set i 0} {$i < [llength $data_slews]} {incr i} {
                lappend rows [lrange $values [expr {$i * [llength $clock_slews]}] \
                    [expr {($i + 1) * [llength $clock_slews] - 1}]]
            }
            set table [dict create index_1 $data_slews index_2 $clock_slews values $rows]
        }
        dict set result $name $table
    }
    return $result
}
