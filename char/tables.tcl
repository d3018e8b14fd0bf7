# Tables of one cell at one corner: what each deck drives and what is read
# off its waveforms. A CMOS arc is timed from an input ramp; a current-mode
# cell from its clock (evaluate and precharge) and from the input that
# falls after the clock has risen (data arcs).

namespace eval tables {
    # the kit's own index points, ns and pF
    variable cmos_slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable cmos_loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}

    # Current-mode index, bounded by the evaluate phase at ss: 8 fF on each
    # output and 0.3 ns on CLK. The data slews reach the largest output
    # slew that the cells make at 8 fF at ss, 0.685 ns (dcml_buf_1).
    variable clock_slews {0.0186 0.03 0.05 0.08 0.12 0.2 0.3}
    variable data_slews {0.0186 0.05 0.1 0.2 0.3 0.45 0.7}
    variable current_loads {0.001 0.0015 0.002 0.003 0.004 0.006 0.008}

    # clock edge of the data arcs, ns from 20 % to 80 %
    variable data_clock 0.05

    # Evaluate phase at 500 MHz, ns from the clock's 50 % point. A data
    # point whose output pair has not reached the threshold by then has
    # not resolved, and a point inside the limits must.
    variable evaluate 1.0
    variable threshold 0.30

    # ramps start here, after the operating point has settled
    variable start 0.2e-9
}

# a ramp from one level to another over a 20 % to 80 % time SLEW
proc tables::ramp {from to {begin start} {slew slew}} {
    return "pwl(0 $from {$begin} $from {$begin + $slew / 0.6} $to)"
}

# Decks of one cell: a list of dicts with name, kind (delay, capacitance
# or leakage), the deck's setup and what each point measures.
proc tables::plan {cell timing corner netlist folder} {
    set ports [sim::ports $netlist $cell]
    set decks {}
    switch -- [lindex $timing 0] {
        combinational {lappend decks {*}[combinational $cell $timing $corner $netlist $ports $folder]}
        clocked {lappend decks {*}[clocked $cell $timing $corner $netlist $ports $folder]}
        flipflop {lappend decks {*}[flipflop::decks $cell $timing $corner $netlist $ports $folder]}
        default {error "tables: $cell has unknown timing '[lindex $timing 0]'"}
    }
    return $decks
}

proc tables::base {cell corner netlist ports title} {
    set outputs {}
    foreach {port kind} [dict get [ibcel::family_body [ibcel::family_of $cell]] ports] {
        if {$kind eq "output"} {lappend outputs $port}
    }
    return [dict create cell $cell corner $corner netlist $netlist ports $ports outputs $outputs \
        title $title load "" save {}]
}

# points over slews (ns) and loads (pF), each stopping at the output edge
# Points over slews (ns) and loads (pF). Each runs until its output has
# finished its edge and its input has finished its ramp, so that the
# supply charge holds the whole transition.
proc tables::points {slews loads output edge input input_edge corner folder {extra {}}} {
    variable start
    set vdd [dict get $corner vdd]
    set points {}
    set i 0
    foreach slew $slews {
        set j 0
        foreach load $loads {
            set seconds [expr {$slew * 1e-9}]
            set params [dict merge [dict create slew $seconds load [expr {$load * 1e-12}] start $start] $extra]
            if {$edge eq "fall"} {
                set stop [list v([string tolower $output]) < [expr {0.02 * $vdd}]]
            } else {
                set stop [list v([string tolower $output]) > [expr {0.98 * $vdd}]]
            }
            if {$input_edge eq "fall"} {
                set also [list v([string tolower $input]) < [expr {0.02 * $vdd}]]
            } else {
                set also [list v([string tolower $input]) > [expr {0.98 * $vdd}]]
            }
            set window [expr {$start + 2.0 * $seconds + 40e-9 + 200.0 * $load * 1e-9}]
            set step [expr {max(1e-12, min(10e-12, $seconds / 30.0))}]
            lappend points [dict create params $params stop $stop also $also window $window step $step \
                file [file join $folder point_${i}_$j.txt] slew $slew load $load]
            incr j
        }
        incr i
    }
    return $points
}

# timing: combinational ?-loads cmos|current? INPUT OUTPUT SENSE ...; a
# CMOS cell that drives current-mode inputs takes their load index
proc tables::combinational {cell timing corner netlist ports folder} {
    variable cmos_slews
    variable cmos_loads
    variable current_loads
    set vdd [dict get $corner vdd]
    set arcs [lrange $timing 1 end]
    set loads $cmos_loads
    set template delay_cmos
    if {[lindex $arcs 0] eq "-loads"} {
        switch -- [lindex $arcs 1] {
            cmos {}
            current {
                set loads $current_loads
                set template delay_entry
            }
            default {error "tables: $cell asks for load index '[lindex $arcs 1]'; the indices are cmos and current"}
        }
        set arcs [lrange $arcs 2 end]
    }
    set decks {}
    foreach {input output sense} $arcs {
        if {$sense ni {negative_unate positive_unate}} {
            error "tables: $cell arc $input to $output is $sense; a CMOS arc is negative_unate or positive_unate"
        }
        foreach edge {fall rise} {
            set name ${input}_${output}_$edge
            set input_edge [expr {($edge eq "fall") == ($sense eq "negative_unate") ? "rise" : "fall"}]
            set setup [base $cell $corner $netlist $ports "$input to $output, output $edge"]
            set from [expr {$input_edge eq "rise" ? 0 : $vdd}]
            set to [expr {$input_edge eq "rise" ? $vdd : 0}]
            dict set setup sources [dict create $input [ramp $from $to]]
            dict set setup load $output
            dict set setup save [list v([string tolower $input]) v([string tolower $output]) i(vvdd)]
            dict set setup points [points $cmos_slews $loads $output $edge $input $input_edge $corner [file join $folder $name]]
            lappend decks [dict create name $name kind delay cell $cell related $input output $output \
                type combinational sense $sense edge $edge input_edge $input_edge template $template \
                slews $cmos_slews loads $loads setup $setup folder [file join $folder $name]]
        }
    }
    lappend decks {*}[capacitance $cell $corner $netlist $ports $folder [inputs [list combinational {*}$arcs]] {}]
    lappend decks [leakage $cell $corner $netlist $ports $folder [states_cmos [inputs [list combinational {*}$arcs]]] {}]
    return $decks
}

proc tables::inputs {timing} {
    set result {}
    foreach {input output sense} [lrange $timing 1 end] {
        if {$input ni $result} {lappend result $input}
    }
    return $result
}

proc tables::states_cmos {inputs} {
    set states {{}}
    foreach input $inputs {
        set next {}
        foreach state $states {
            lappend next [dict merge $state [dict create $input 0]] [dict merge $state [dict create $input 1]]
        }
        set states $next
    }
    return $states
}

# timing: clocked CLOCK BIAS {INPUT OUTPUT} ...
proc tables::clocked {cell timing corner netlist ports folder} {
    variable clock_slews
    variable data_slews
    variable current_loads
    variable data_clock
    variable evaluate
    variable start
    lassign $timing kind clock bias
    set pairs [lrange $timing 3 end]
    set vdd [dict get $corner vdd]
    set vbias [dict get $corner vbias]
    set decks {}
    foreach pair $pairs {
        lassign $pair input output
        set other [lindex [lsearch -inline -not -index 0 $pairs $input] 0]
        set low [dict create $input 0 $other $vdd $bias $vbias]

        # evaluate: CLK rises, the output of the low input falls
        set name ${clock}_${output}_evaluate
        set setup [base $cell $corner $netlist $ports "$clock rising to $output falling"]
        dict set setup sources [dict merge [levels $low] [dict create $clock [ramp 0 $vdd]]]
        dict set setup load $output
        dict set setup save [list v([string tolower $clock]) v([string tolower $output]) i(vvdd)]
        dict set setup points [points $clock_slews $current_loads $output fall $clock rise $corner [file join $folder $name]]
        lappend decks [dict create name $name kind delay cell $cell related $clock output $output \
            type rising_edge sense non_unate edge fall input_edge rise \
            slews $clock_slews loads $current_loads setup $setup folder [file join $folder $name]]

        # precharge: CLK falls from evaluate, the low output rises
        set name ${clock}_${output}_precharge
        set setup [base $cell $corner $netlist $ports "$clock falling to $output rising"]
        dict set setup sources [dict merge [levels $low] [dict create $clock [ramp $vdd 0]]]
        dict set setup load $output
        dict set setup save [list v([string tolower $clock]) v([string tolower $output]) i(vvdd)]
        dict set setup points [points $clock_slews $current_loads $output rise $clock fall $corner [file join $folder $name]]
        lappend decks [dict create name $name kind delay cell $cell related $clock output $output \
            type falling_edge sense non_unate edge rise input_edge fall \
            slews $clock_slews loads $current_loads setup $setup folder [file join $folder $name]]

        # Data: both inputs high as CLK rises, then the input falls. The
        # arc runs between differential events, the input pair's and the
        # output pair's difference reaching the threshold, with the load on
        # both outputs, because both have drooped by the time an input falls.
        set name ${input}_${output}_data
        set other_output [lindex [lsearch -inline -not -index 0 $pairs $input] 1]
        set setup [base $cell $corner $netlist $ports "$input falling to $output falling"]
        set clock_middle [expr {$start + $data_clock * 1e-9 / 1.2}]
        dict set setup sources [dict create $bias $vbias $other $vdd \
            $clock [ramp 0 $vdd start clock_slew] $input [ramp $vdd 0 {start + clock_slew / 0.6} slew]]
        dict set setup load [list $output $other_output]
        dict set setup save [list v([string tolower $clock]) v([string tolower $input]) v([string tolower $other]) \
            v([string tolower $output]) v([string tolower $other_output]) i(vvdd)]
        dict set setup points [points $data_slews $current_loads $output fall $input fall $corner \
            [file join $folder $name] [dict create clock_slew [expr {$data_clock * 1e-9}]]]
        lappend decks [dict create name $name kind delay cell $cell related $input output $output \
            type combinational sense positive_unate edge fall input_edge fall \
            differential [dict create other $other other_output $other_output \
                until [expr {$clock_middle + $evaluate * 1e-9}]] \
            slews $data_slews loads $current_loads setup $setup folder [file join $folder $name]]
    }
    set inputs [concat [lmap pair $pairs {lindex $pair 0}] [list $clock $bias]]
    lappend decks {*}[capacitance $cell $corner $netlist $ports $folder $inputs [dict create clocked $timing]]
    set states {}
    foreach level {0 1} {
        foreach pair $pairs {
            set state [dict create $clock $level]
            foreach other $pairs {
                dict set state [lindex $other 0] [expr {[lindex $other 0] eq [lindex $pair 0] ? 0 : 1}]
            }
            lappend states $state
        }
    }
    lappend decks [leakage $cell $corner $netlist $ports $folder $states [dict create $bias $vbias]]
    return $decks
}

proc tables::levels {values} {
    set result {}
    dict for {pin value} $values {
        dict set result $pin "dc [sim::number $value]"
    }
    return $result
}

# Input capacitance from the charge over the swing, one pin a deck: the pin
# rises at 0.2 ns and falls at 2.2 ns in 0.05 ns (20 % to 80 %). A current-
# mode cell stays legal: an input pin moves in precharge with the others
# high, CLK moves with the first pair apart, VBIAS from 0 V to its bias. A
# flip-flop's data pin moves in precharge with its partner low.
proc tables::capacitance {cell corner netlist ports folder inputs options} {
    set vdd [dict get $corner vdd]
    set decks {}
    foreach pin $inputs {
        set held [dict create]
        set top $vdd
        if {[dict exists $options clocked]} {
            set pairs [lassign [dict get $options clocked] kind clock bias]
            dict set held $bias [dict get $corner vbias]
            dict set held $clock 0
            foreach pair $pairs {
                dict set held [lindex $pair 0] $vdd
            }
            if {$pin eq $clock || $pin eq $bias} {
                foreach pair [lrange $pairs 1 end] {
                    dict set held [lindex $pair 0] 0
                }
            }
            if {$pin eq $bias} {
                set top [dict get $corner vbias]
            }
        } elseif {[dict exists $options flipflop]} {
            # the pair in precharge, or CLK with the pair apart
            set names [dict get $options flipflop]
            dict set held [dict get $names clock] 0
            dict set held [dict get $names data] 0
            dict set held [dict get $names data_n] 0
            if {$pin eq [dict get $names clock]} {
                dict set held [dict get $names data] $vdd
            }
        } else {
            foreach other $inputs {
                dict set held $other 0
            }
        }
        dict unset held $pin
        set name ${pin}_capacitance
        set setup [base $cell $corner $netlist $ports "capacitance of $pin"]
        dict set setup sources [dict merge [levels $held] \
            [dict create $pin "pwl(0 0 0.2n 0 0.2833n [sim::number $top] 2.2n [sim::number $top] 2.2833n 0)"]]
        dict set setup save [list v([string tolower $pin]) i(v[string tolower $pin])]
        dict set setup points [list [dict create params {} stop {} window 4.2e-9 step 2e-12 \
            file [file join $folder $name point.txt]]]
        lappend decks [dict create name $name kind capacitance cell $cell pin $pin top $top \
            setup $setup folder [file join $folder $name]]
    }
    return $decks
}

# Leakage of each input state from operating points, in one deck.
proc tables::leakage {cell corner netlist ports folder states fixed} {
    set vdd [dict get $corner vdd]
    set name leakage
    set setup [base $cell $corner $netlist $ports "leakage"]
    set sources [levels $fixed]
    set pins [dict keys [lindex $states 0]]
    foreach pin $pins {
        dict set sources $pin "dc {level_[string tolower $pin]}"
    }
    dict set setup sources $sources
    set points {}
    set k 0
    foreach state $states {
        set params {}
        foreach pin $pins {
            dict set params level_[string tolower $pin] [expr {[dict get $state $pin] * $vdd}]
        }
        lappend points [dict create params $params state $state index $k]
        incr k
    }
    dict set setup points $points
    dict set setup analysis op
    return [dict create name $name kind leakage cell $cell states $states setup $setup \
        folder [file join $folder $name]]
}
