#!/usr/bin/env tclsh
# The block in ngspice: every instance of block/pipeline.v as its extracted
# cell, each routed net with its capacitance from the SPEF, at tt and ss.
#
#   tclsh block/spice.tcl [-late] [FOLDER]

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root char char.tcl]
source [file join $root block depth.tcl]

namespace eval block_spice {
    variable root $::root
    variable netlist [file join $root block pipeline.v]
    variable spef [file join $root build block pipeline_tt.spef]
    variable report [file join $root reports block_spice.md]
    variable energy_report [file join $root reports block_energy.md]
    variable corners {tt ss}
    variable workers 2

    # ns, and fF on each Q
    variable period 2.0
    variable edge 0.05
    variable cycles 10
    variable output_load 5

    # D changes this long after the port's falling edge, the middle of the
    # window of reports/block_timing.md (0.106 to 1.044 ns).
    variable input_delay 0.5

    # The late run moves D to this long after the DCML clock reaches the
    # first stage's CLK pin, in evaluate.
    variable late 0.09

    # A 1 counts only above 90 % of VDD and a 0 only below 10 %, so that a
    # Q caught between the rails is wrong in either polarity.
    variable high 0.9
    variable low 0.1

    # whole cycles of the energy measure
    variable energy_cycles {2 10}

    # supply of each cell
    variable groups {
        inv_1       clock
        dcml_buf_1  stage
        ldcml_buf_1 stage
        cmos2dr_1   entry
        dr2cmos_1   exit
    }
    variable group_names {
        clock "clock trees"
        stage "current-mode stages"
        entry "entry"
        exit  "exit"
    }
}

proc block_spice::node {net} {
    return [string tolower [regsub -all {\[(\d+)\]} $net {_\1}]]
}

proc block_spice::seconds {ns} {
    return [format %.6gn $ns]
}

proc block_spice::netlist_path {cell} {
    variable root
    return [file join $root build extracted $cell.spice]
}

# total capacitance of each net in F, from the *D_NET lines
proc block_spice::wiring {path} {
    if {![file readable $path]} {
        error "spice.tcl: cannot read $path; run make block first"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set units {PF 1e-12 FF 1e-15 NF 1e-9 F 1}
    set unit ""
    set names {}
    set result {}
    foreach line $lines {
        if {[regexp {^\*C_UNIT\s+([0-9.eE+-]+)\s+(\w+)} $line -> scale name]} {
            if {![dict exists $units [string toupper $name]]} {
                error "spice.tcl: $path has an unknown capacitance unit '$name'"
            }
            set unit [expr {$scale * [dict get $units [string toupper $name]]}]
        } elseif {[regexp {^(\*\d+)\s+(\S+)$} $line -> key name]} {
            dict set names $key [string map {\\ ""} $name]
        } elseif {[regexp {^\*D_NET\s+(\S+)\s+(\S+)} $line -> key value]} {
            if {$unit eq ""} {
                error "spice.tcl: $path gives a net before its *C_UNIT"
            }
            if {![measure::finite $value]} {
                error "spice.tcl: $path gives '$value' as the capacitance of $key"
            }
            set name [expr {[dict exists $names $key] ? [dict get $names $key] : [string map {\\ ""} $key]}]
            dict set result $name [expr {$value * $unit}]
        }
    }
    if {![dict size $result]} {
        error "spice.tcl: $path has no *D_NET line"
    }
    return $result
}

# Lanes from the netlist's paths: dict of lane -> input, output, inverts,
# first_clock, sense, a and a_n (nets). An input pair taken from the
# driver's Y_N inverts the lane.
proc block_spice::lanes {instances} {
    set result {}
    foreach path [depth::paths $instances] {
        lassign $path entry stages exit
        set pins [dict get $instances $entry pins]
        set input [dict get $pins A]
        if {![regexp {^D\[(\d+)\]$} $input -> lane]} {
            error "spice.tcl: $entry reads $input, not a bit of D"
        }
        set driver $pins
        set inverts 0
        foreach instance [concat [lmap stage $stages {lindex $stage 0}] [list $exit]] {
            set reader [dict get $instances $instance pins]
            if {[dict get $reader A] eq [dict get $driver Y_N]} {
                set inverts [expr {!$inverts}]
            }
            if {$instance ne $exit} {
                set driver $reader
            }
        }
        set first [lindex $stages 0 0]
        set exit_pins [dict get $instances $exit pins]
        dict set result $lane [dict create input $input output [dict get $exit_pins Q] inverts $inverts \
            first_clock [dict get $instances $first pins CLK] sense [dict get $exit_pins CLK] \
            a [dict get $exit_pins A] a_n [dict get $exit_pins A_N] entry $entry exit $exit]
    }
    return [lsort -integer -stride 2 -index 0 $result]
}

# bit of D in CYCLE; odd lanes start from a 1
proc block_spice::bit {lane cycle} {
    return [expr {($cycle + $lane) % 2}]
}

proc block_spice::expected {lanes lane cycle} {
    return [expr {[bit $lane $cycle] ^ [dict get $lanes $lane inverts]}]
}

# The deck of one corner. arrivals: lane -> DCML clock arrival at the first
# stage after the port's rise (ns), for the late input; empty for the
# product.
proc block_spice::deck {corner instances lanes wiring arrivals} {
    variable groups
    variable period
    variable edge
    variable cycles
    variable output_load
    variable input_delay
    variable late
    variable energy_cycles

    set title [expr {[llength $arrivals] ? "late input, D $late ns after the DCML clock reaches the first stage" : "D $input_delay ns after the port's falling edge"}]
    set lines [list "* ibcel block: block/pipeline.v in ngspice at [dict get $corner name], $title" \
        "* Written by tclsh block/spice.tcl from block/pipeline.v and build/block/pipeline_tt.spef; edit the script, not the deck." \
        ".lib $sim::models [dict get $corner section]" \
        ".temp [dict get $corner temp]" \
        ".option seed=1"]
    foreach cell [lsort -unique [lmap {instance data} $instances {dict get $data cell}]] {
        lappend lines ".include [netlist_path $cell]"
    }
    lappend lines "" \
        ".param vdd = [dict get $corner vdd]" \
        ".param vbias = [dict get $corner vbias]" \
        ".param period = [seconds $period]" \
        ".param edge = [seconds $edge]" \
        ".param output_load = ${output_load}f"
    dict for {lane data} $lanes {
        if {[llength $arrivals]} {
            set launch "[seconds [expr {$period / 2.0 + [dict get $arrivals $lane] + $late}]]"
        } else {
            set launch [seconds $input_delay]
        }
        lappend lines ".param launch_$lane = $launch"
    }
    lappend lines ""

    # supplies and ports
    lappend lines "* supplies, one for each group of cells"
    foreach group [lsort -unique [dict values $groups]] {
        lappend lines "vvdd_$group vdd_$group 0 {vdd}"
    }
    lappend lines "vvbias [node VBIAS] 0 {vbias}" \
        "vclk [node CLK] 0 pulse(0 {vdd} {period/2 - edge/2} {edge} {edge} {period/2 - edge} {period})" \
        ""
    lappend lines "* data, alternating from cycle to cycle and changing launch_k after the port's falling edge"
    dict for {lane data} $lanes {
        set level [expr {[bit $lane 0] ? "{vdd}" : "0"}]
        set points [list "0 $level"]
        for {set cycle 1} {$cycle < $cycles} {incr cycle} {
            set from [expr {[bit $lane [expr {$cycle - 1}]] ? "{vdd}" : "0"}]
            set to [expr {[bit $lane $cycle] ? "{vdd}" : "0"}]
            lappend points "{$cycle*period + launch_$lane - edge/2} $from {$cycle*period + launch_$lane + edge/2} $to"
        }
        lappend lines "vd_$lane [node [dict get $data input]] 0 pwl([join $points { }])"
    }
    lappend lines ""

    # cells
    lappend lines "* cells of block/pipeline.v"
    dict for {instance data} $instances {
        set cell [dict get $data cell]
        set pins [dict get $data pins]
        set nodes {}
        foreach port [sim::ports [netlist_path $cell] $cell] {
            switch -- $port {
                VDD {lappend nodes vdd_[dict get $groups $cell]}
                VSS {lappend nodes 0}
                default {
                    if {![dict exists $pins $port]} {
                        error "spice.tcl: $instance ($cell) leaves its port $port open"
                    }
                    lappend nodes [node [dict get $pins $port]]
                }
            }
        }
        dict for {pin net} $pins {
            if {$pin ni [sim::ports [netlist_path $cell] $cell]} {
                error "spice.tcl: $instance connects $pin, which the extracted $cell has not"
            }
        }
        lappend lines "x$instance [join $nodes] $cell"
    }
    lappend lines ""

    lappend lines "* output loads"
    dict for {lane data} $lanes {
        lappend lines "cload_$lane [node [dict get $data output]] 0 {output_load}"
    }
    lappend lines ""

    # Coupling is lumped to ground, and the wires' resistance is left out.
    lappend lines "* routed wiring, each net's total capacitance to ground"
    set nets {}
    dict for {instance data} $instances {
        foreach net [dict values [dict get $data pins]] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    set nodes {}
    foreach net [lsort $nets] {
        if {![dict exists $wiring $net]} {
            error "spice.tcl: the SPEF has no capacitance for net $net"
        }
        if {[dict exists $nodes [node $net]]} {
            error "spice.tcl: nets $net and [dict get $nodes [node $net]] are both node [node $net]"
        }
        dict set nodes [node $net] $net
        lappend lines "cwire_[node $net] [node $net] 0 [format %.6g [dict get $wiring $net]]"
    }
    lappend lines "" ".tran 10p {[expr {$cycles + 1}]*period}" ""

    # measures
    lappend lines "* DCML clock at each lane's first stage after the port's rise"
    dict for {lane data} $lanes {
        set clock [node [dict get $data first_clock]]
        lappend lines ".meas tran arrival_$lane trig v([node CLK]) val={vdd/2} rise=1 td={period} targ v($clock) val={vdd/2} rise=1 td={period}"
    }
    lappend lines "" "* every cycle: the exit's input at its sense edge, and Q just before the next one"
    dict for {lane data} $lanes {
        set difference "v([node [dict get $data a]]) - v([node [dict get $data a_n]])"
        set sense [node [dict get $data sense]]
        set output [node [dict get $data output]]
        for {set cycle 0} {$cycle < $cycles} {incr cycle} {
            lappend lines ".meas tran input_${lane}_$cycle find par('$difference') when v($sense)={vdd/2} rise=1 td={[expr {$cycle + 1}]*period - period/4}" \
                ".meas tran q_${lane}_$cycle find v($output) at={[expr {$cycle + 2}]*period - edge}"
        }
    }
    lassign $energy_cycles from to
    lappend lines "" "* charge from each supply over cycles $from to $to"
    foreach group [lsort -unique [dict values $groups]] {
        lappend lines ".meas tran charge_$group integ i(vvdd_$group) from={$from*period} to={$to*period}"
    }
    lappend lines "" ".end"
    set text [join $lines \n]\n
    check $instances $text
    return $text
}

# every instance once as an X line of its cell, and no other
proc block_spice::check {instances text} {
    set lines [split $text \n]
    dict for {instance data} $instances {
        set found [lsearch -all -regexp $lines "^x$instance\\s.*\\s[dict get $data cell]\$"]
        if {[llength $found] != 1} {
            error "spice.tcl: the deck has [llength $found] lines of $instance ([dict get $data cell]), not one"
        }
    }
    set extra [lsearch -all -inline -regexp $lines {^x}]
    if {[llength $extra] != [dict size $instances]} {
        error "spice.tcl: the deck has [llength $extra] cells, the netlist [dict size $instances]"
    }
}

# names of every printed figure of the deck
proc block_spice::names {lanes} {
    variable cycles
    variable groups
    set result {}
    dict for {lane data} $lanes {
        lappend result arrival_$lane
        for {set cycle 0} {$cycle < $cycles} {incr cycle} {
            lappend result input_${lane}_$cycle q_${lane}_$cycle
        }
    }
    foreach group [lsort -unique [dict values $groups]] {
        lappend result charge_$group
    }
    return $result
}

# each name printed once as a number, and no failed measure
proc block_spice::figures {log names} {
    set failed [regexp -all -line -inline {^.*failed.*$} $log]
    if {[llength $failed]} {
        error "spice.tcl: a measure failed: [string trim [lindex $failed 0]]"
    }
    return [measure::printed $log $names spice.tcl]
}

# per lane: wrong samples, checks and the least differential of the right
# sign (V), with the cycles read wrong
proc block_spice::judge {lanes figures vdd} {
    variable cycles
    variable high
    variable low
    set result {}
    dict for {lane data} $lanes {
        set wrong {}
        set least ""
        for {set cycle 0} {$cycle < $cycles} {incr cycle} {
            set expected [expected $lanes $lane $cycle]
            set q [dict get $figures q_${lane}_$cycle]
            set input [dict get $figures input_${lane}_$cycle]
            set signed [expr {$expected ? $input : -$input}]
            if {$least eq "" || $signed < $least} {
                set least $signed
            }
            if {$expected ? $q < $high * $vdd : $q > $low * $vdd} {
                lappend wrong $cycle
            }
        }
        dict set result $lane [dict create wrong $wrong checks $cycles least $least]
    }
    return $result
}

proc block_spice::folder_of {base corner late} {
    return [file join $base [expr {$late ? "late_$corner" : $corner}]]
}

proc block_spice::read_log {folder} {
    set path [file join $folder ngspice.log]
    if {![file readable $path]} {
        error "spice.tcl: no log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Results of a finished run folder: dict with results, figures, seconds
proc block_spice::result {folder lanes corner} {
    set figures [figures [read_log $folder] [names $lanes]]
    set seconds [expr {[file mtime [file join $folder ngspice.log]] - [file mtime [file join $folder deck.sp]]}]
    return [dict create figures $figures results [judge $lanes $figures [dict get $corner vdd]] seconds $seconds]
}

proc block_spice::count {results} {
    set total 0
    dict for {lane data} $results {
        incr total [llength [dict get $data wrong]]
    }
    return $total
}

proc block_spice::design {} {
    variable netlist
    variable spef
    set instances [depth::parse $netlist]
    return [list $instances [lanes $instances] [wiring $spef]]
}

# writes and runs the decks of every corner, product or late
proc block_spice::simulate {base late} {
    variable corners
    variable workers
    lassign [design] instances lanes wiring
    set jobs {}
    foreach name $corners {
        set corner [char::corner $name]
        set arrivals {}
        if {$late} {
            set product [result [folder_of $base $name 0] $lanes $corner]
            dict for {lane data} $lanes {
                dict set arrivals $lane [expr {[dict get $product figures arrival_$lane] * 1e9}]
            }
        }
        set folder [folder_of $base $name $late]
        sim::prepare $folder [deck $corner $instances $lanes $wiring $arrivals]
        lappend jobs [list $folder "block $name[expr {$late ? { late} : {}}]"]
    }
    if {!$late} {
        foreach name $corners {
            file delete -force [folder_of $base $name 1]
        }
    }
    sim::run $jobs $workers
}

proc block_spice::volts {value} {
    return [format %.3f $value]
}

proc block_spice::text {base} {
    variable corners
    variable input_delay
    variable late
    variable output_load
    variable cycles
    variable period
    variable high
    variable low
    lassign [design] instances lanes wiring
    set runs {}
    set late_runs {}
    foreach name $corners {
        set corner [char::corner $name]
        dict set runs $name [result [folder_of $base $name 0] $lanes $corner]
        if {[file exists [file join [folder_of $base $name 1] ngspice.log]]} {
            dict set late_runs $name [result [folder_of $base $name 1] $lanes $corner]
        }
    }

    set lines [list "# Block in ngspice" "" \
        "Written by `make block-spice` (`tclsh block/spice.tcl`) with ngspice on the extracted cells of `signoff extract`, connected as in `block/pipeline.v`, at [join $corners { and }] and 500 MHz over $cycles cycles. Each lane's D alternates from cycle to cycle, odd lanes starting from a 1, and changes $input_delay ns after the port's falling edge (50 % points, 50 ps edges), inside the window of 0.106 to 1.044 ns that `reports/block_timing.md` states. Each Q drives $output_load fF. The exit's sample of cycle k is the rise of its clk_sense after the port's falling edge k + 1, and Q is read 50 ps before the port's next falling edge; a 1 counts above [expr {round($high * 100)}] % of VDD and a 0 below [expr {round($low * 100)}] %." \
        "" \
        "Each routed net carries its total capacitance from `build/block/pipeline_tt.spef` as one capacitor to ground, at both corners, because the kit's extraction rules are nominal only. The wires' resistance is left out, and the coupling between nets is lumped to ground." \
        "" \
        "The least input is A - A_N of the exit at its sample for an expected 1 and A_N - A for a 0, the least over the lane's cycles; a negative value had the wrong sign." \
        "" \
        "| lane | mix | inverts | wrong at tt | wrong at ss | least input at tt (V) | least input at ss (V) |" \
        "|---|---|---|---:|---:|---:|---:|"]
    foreach path [depth::paths $instances] {
        set mix([dict get $instances [lindex $path 0] pins A]) [depth::mix $path]
    }
    dict for {lane data} $lanes {
        set row [list $lane $mix([dict get $data input]) [expr {[dict get $data inverts] ? "yes" : "no"}]]
        foreach name $corners {
            set result [dict get $runs $name results $lane]
            lappend row "[llength [dict get $result wrong]] of [dict get $result checks]"
        }
        foreach name $corners {
            lappend row [volts [dict get $runs $name results $lane least]]
        }
        lappend lines "| [join $row { | }] |"
    }
    lappend lines ""
    set summary {}
    foreach name $corners {
        set run [dict get $runs $name]
        set arrivals [lmap {lane data} $lanes {dict get $run figures arrival_$lane}]
        lappend summary [format "At %s the block read %d of %d samples wrong, and the run took %d s (clk_dcml at the first stages %.3f to %.3f ns after the port's rise)." \
            $name [count [dict get $run results]] [expr {$cycles * [dict size $lanes]}] [dict get $run seconds] \
            [expr {[tcl::mathfunc::min {*}$arrivals] * 1e9}] [expr {[tcl::mathfunc::max {*}$arrivals] * 1e9}]]
    }
    lappend lines [join $summary " "] ""

    lappend lines "## Late input" ""
    if {[dict size $late_runs] == [llength $corners]} {
        lappend lines "Written by `make block-spice-late`: the same runs with D changing [expr {round($late * 1000)}] ps after clk_dcml reaches each lane's first stage, in evaluate, with that arrival taken from the run above at the same corner. Cycle 0's D is in place from the start, so only the nine later cycles of a lane can be late. This is a study, and wrong samples here do not fail." \
            "" \
            "| lane | wrong at tt | wrong at ss | least input at tt (V) | least input at ss (V) |" \
            "|---|---:|---:|---:|---:|"
        dict for {lane data} $lanes {
            set row [list $lane]
            foreach name $corners {
                set result [dict get $late_runs $name results $lane]
                lappend row "[llength [dict get $result wrong]] of [dict get $result checks]"
            }
            foreach name $corners {
                lappend row [volts [dict get $late_runs $name results $lane least]]
            }
            lappend lines "| [join $row { | }] |"
        }
        set summary {}
        foreach name $corners {
            set run [dict get $late_runs $name]
            lappend summary "At $name the late input gave [count [dict get $run results]] wrong samples of [expr {$cycles * [dict size $lanes]}], and the run took [dict get $run seconds] s."
        }
        lappend lines "" [join $summary " "]
    } else {
        lappend lines "Not run since the runs above; `make block-spice-late` runs it."
    }
    return [list [join $lines \n]\n $runs $late_runs]
}

proc block_spice::energy_text {base} {
    variable groups
    variable group_names
    variable energy_cycles
    lassign [design] instances lanes wiring
    lassign $energy_cycles from to
    set lines [list "# Block energy" "" \
        "Written by `make block-spice` from its run at tt (`tclsh block/spice.tcl`): the charge drawn from each group's own supply over cycles $from to $to of alternating data on every lane, times VDD, per cycle. The port clock and the D sources drive only gates, and their energy is not counted. The ss column is for comparison." \
        "" \
        "| group | cells | tt (fJ per cycle) | ss (fJ per cycle) |" \
        "|---|---:|---:|---:|"]
    set totals {tt 0 ss 0}
    foreach group [lsort -unique [dict values $groups]] {
        set count [llength [lmap {instance data} $instances {
            if {[dict get $groups [dict get $data cell]] ne $group} continue
            set instance
        }]]
        set row [list [dict get $group_names $group] $count]
        foreach name {tt ss} {
            set corner [char::corner $name]
            set figures [figures [read_log [folder_of $base $name 0]] [names $lanes]]
            set energy [expr {-[dict get $figures charge_$group] * [dict get $corner vdd] / ($to - $from) * 1e15}]
            dict set totals $name [expr {[dict get $totals $name] + $energy}]
            lappend row [format %.1f $energy]
        }
        lappend lines "| [join $row { | }] |"
    }
    lappend lines "| whole block | [dict size $instances] | [format %.1f [dict get $totals tt]] | [format %.1f [dict get $totals ss]] |"

    # hand check of the clock trees
    lassign [clock_load $instances $wiring tt] wire pins
    set vdd [dict get [char::corner tt] vdd]
    set hand [expr {($wire + $pins) * $vdd * $vdd * 1e15}]
    set figures [figures [read_log [folder_of $base tt 0]] [names $lanes]]
    set measured [expr {-[dict get $figures charge_clock] * $vdd / ($to - $from) * 1e15}]
    lappend lines "" \
        "A hand calculation checks the clock trees: every node that an inv_1 drives is charged once per cycle, so their supply takes at least C V squared, where C is the routed wire of those nets from the SPEF ([format %.1f [expr {$wire * 1e15}]] fF) and the input capacitance of the pins on them from the tt Liberty ([format %.1f [expr {$pins * 1e15}]] fF). That gives [format %.1f $hand] fJ at tt, and the run took [format %.2f [expr {$measured / $hand}]] times as much, the rest being the inverters' own drains and their short-circuit current."
    return [join $lines \n]\n
}

# Wire and pin capacitance (F) of the nets that inv_1 cells drive: the
# routed capacitance from the SPEF and each reading pin's Liberty figure.
proc block_spice::clock_load {instances wiring corner} {
    variable root
    if {![namespace exists ::libread]} {
        source [file join $root char libread.tcl]
    }
    if {![namespace exists ::ibcel::platform]} {
        source [file join $root platform ibcel platform.tcl]
    }
    set library [libread::load [ibcel::platform::liberty $corner]]
    set nets {}
    dict for {instance data} $instances {
        if {[dict get $data cell] eq "inv_1" && [dict exists $data pins Y]} {
            lappend nets [dict get $data pins Y]
        }
    }
    set wire 0.0
    foreach net $nets {
        if {![dict exists $wiring $net]} {
            error "spice.tcl: the SPEF has no capacitance of the clock net $net"
        }
        set wire [expr {$wire + [dict get $wiring $net]}]
    }
    set pins 0.0
    dict for {instance data} $instances {
        dict for {pin net} [dict get $data pins] {
            if {$net ni $nets || ($pin eq "Y" && [dict get $data cell] eq "inv_1")} continue
            set group [libread::pin [libread::cell $library [dict get $data cell]] $pin]
            set pins [expr {$pins + [libread::attribute $group capacitance] * 1e-12}]
        }
    }
    return [list $wire $pins]
}

proc block_spice::write_text {path text} {
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}

proc block_spice::main {arguments} {
    variable root
    variable report
    variable energy_report
    variable corners
    set late 0
    if {[lindex $arguments 0] eq "-late"} {
        set late 1
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] > 1 || [string match -* [lindex $arguments 0]]} {
        error "usage: tclsh block/spice.tcl \[-late\] \[FOLDER\]"
    }
    set base [expr {[llength $arguments] ? [file normalize [lindex $arguments 0]] : [file join $root build block-spice]}]
    simulate $base $late
    lassign [text $base] text runs late_runs
    write_text $report $text
    if {!$late} {
        write_text $energy_report [energy_text $base]
    }
    set wrong 0
    foreach name $corners {
        set count [count [dict get [expr {$late ? $late_runs : $runs}] $name results]]
        puts "spice.tcl: $name[expr {$late ? { late input} : {}}], $count wrong samples"
        incr wrong $count
    }
    puts "spice.tcl: wrote [file join reports [file tail $report]]"
    if {$wrong && !$late} {
        error "spice.tcl: the block read $wrong samples wrong"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {block_spice::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
