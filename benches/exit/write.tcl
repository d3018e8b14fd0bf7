#!/usr/bin/env tclsh
# Writes the exit bench and the deck of its early-sense study from one data
# pattern; with --check it writes nothing and fails when either deck differs.

namespace eval exit_bench {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable command "tclsh benches/exit/write.tcl"
    variable seed 1
    variable settling {1 0 1 0}
    variable measured 32

    # A 1 counts as sampled only above 90 % of VDD and a 0 only below 10 %,
    # so that a Q caught between the rails is an error in either polarity.
    variable high 0.9
    variable low 0.1

    # parameters of both decks
    variable common {
        ".param period = 2n"
        ".param edge = 30p"
        ".param drop = 150p"
        ".param lift = 50p"
        ".param source_load = 5f"
        ".param dcml_root_rest = 9.4f"
        ".param dcml_leaf_rest = 16.5f"
    }
}

# bits of every cycle, settling cycles first
proc exit_bench::data {} {
    variable seed
    variable settling
    variable measured
    expr {srand($seed)}
    set bits {}
    for {set cycle 0} {$cycle < $measured} {incr cycle} {
        lappend bits [expr {rand() < 0.5 ? 0 : 1}]
    }
    if {0 ni $bits || 1 ni $bits} {
        error "write.tcl: seed $seed gives [llength $bits] measured cycles of one value only"
    }
    return [concat $settling $bits]
}

# 0 or VDD in each cycle, changing a quarter period into the cycle, while
# the port clock is low and the chain precharges
proc exit_bench::mask {name node data value} {
    set level [expr {[lindex $data 0] == $value ? "{vdd}" : "0"}]
    set points [list "0 $level"]
    for {set cycle 1} {$cycle < [llength $data]} {incr cycle} {
        set before [expr {[lindex $data [expr {$cycle - 1}]] == $value}]
        set after [expr {[lindex $data $cycle] == $value}]
        if {$before == $after} continue
        set from [expr {$before ? "{vdd}" : "0"}]
        set to [expr {$after ? "{vdd}" : "0"}]
        lappend points "{$cycle*period + period/4} $from {$cycle*period + period/4 + edge} $to"
    }
    set lines [list "$name $node 0 pwl([lindex $points 0]"]
    foreach point [lrange $points 1 end] {
        lappend lines "+ $point"
    }
    lset lines end "[lindex $lines end])"
    return $lines
}

proc exit_bench::nested {function names} {
    set expression [lindex $names end]
    foreach name [lreverse [lrange $names 0 end-1]] {
        set expression "$function\($name, $expression)"
    }
    return $expression
}

# One deck. sense holds its title, parameters and clock lines, and the times,
# in terms of CYCLE, after which the sense edge of a cycle is sought and at
# which its Q is read.
proc exit_bench::deck {sense} {
    variable command
    variable seed
    variable settling
    variable measured
    variable high
    variable low
    set data [data]
    set cycles [llength $data]
    set first [llength $settling]
    set measured_bits [lrange $data $first end]

    set lines [list [dict get $sense title] \
        "* Written by $command, which --check compares with this deck; edit the script, not the deck." \
        "* data [join $settling {}] to settle, then $measured measured cycles of random bits with seed $seed:" \
        "* [join $measured_bits {}]" \
        ""]
    lappend lines {*}[dict get $sense parameters] ""

    lappend lines "* supplies and port clock" \
        "vdd vdd 0 {vdd}" \
        "vbias vbias 0 {vbias}" \
        "vclk clk 0 pulse(0 {vdd} {period/2 - edge/2} {edge} {edge} {period/2 - edge} {period})" \
        ""
    lappend lines {*}[dict get $sense clocks] ""

    lappend lines "* precharged sources" \
        "* Each input is a node of source_load that a switch lifts while clk_dcml is low and another drops" \
        "* while clk_dcml is high in a cycle of its value. The time constants are a third of drop and lift," \
        "* so the input that falls is within 5 % of 0 V by 150 ps after clk_dcml crosses VDD/2." \
        ".model lift_switch sw vt={-vdd/2} vh=0 ron={lift/(3*source_load)} roff=1e12" \
        ".model drop_switch sw vt={vdd/2} vh=0 ron={drop/(3*source_load)} roff=1e12" \
        "ca a 0 {source_load}" \
        "ca_n a_n 0 {source_load}" \
        "slift_a a vdd 0 clk_dcml lift_switch" \
        "slift_a_n a_n vdd 0 clk_dcml lift_switch" \
        "bdrop_a drop_a 0 v=v(clk_dcml)*v(zero)/{vdd}" \
        "bdrop_a_n drop_a_n 0 v=v(clk_dcml)*v(one)/{vdd}" \
        "sdrop_a a 0 drop_a 0 drop_switch" \
        "sdrop_a_n a_n 0 drop_a_n 0 drop_switch" \
        ""
    lappend lines "* data, A falling on a 0 and A_N on a 1"
    lappend lines {*}[mask vzero zero $data 0]
    lappend lines {*}[mask vone one $data 1]
    lappend lines ""

    lappend lines "* DDDL chain" \
        "xstage1 a a_n clk_dcml vbias y1 y1_n vdd 0 dcml_buf_1" \
        "xstage2 y1 y1_n clk_dcml vbias y2 y2_n vdd 0 dcml_buf_1" \
        "xstage3 y2 y2_n clk_dcml vbias y3 y3_n vdd 0 dcml_buf_1" \
        "xstage4 y3 y3_n clk_dcml vbias y4 y4_n vdd 0 ldcml_buf_1" \
        "" \
        "* exit and its output load" \
        "xexit y4 y4_n clk_sense q vdd 0 dr2cmos_1" \
        "xoutput q q_n vdd 0 inv_1" \
        "" \
        ".tran 10p {[expr {$cycles + 1}]*period}" \
        ""

    lappend lines "* clocks in cycle $first" \
        ".meas tran dcml_clock_delay trig v(clk) val={vdd/2} rise=1 td={$first*period + period/4} targ v(clk_dcml) val={vdd/2} rise=1 td={$first*period + period/4}" \
        ".meas tran dcml_clock_slew trig v(clk_dcml) val={0.2*vdd} rise=1 td={$first*period + period/4} targ v(clk_dcml) val={0.8*vdd} rise=1 td={$first*period + period/4}" \
        ".meas tran sense_clock_slew trig v(clk_sense) val={0.2*vdd} rise=1 td={$first*period + period/4} targ v(clk_sense) val={0.8*vdd} rise=1 td={$first*period + period/4}" \
        ".meas tran sense_after_dcml trig v(clk_dcml) val={vdd/2} rise=1 td={$first*period + period/4} targ v(clk_sense) val={vdd/2} rise=1 td={$first*period + period/4}" \
        ".meas tran sense_before_precharge trig v(clk_sense) val={vdd/2} rise=1 td={$first*period + period/4} targ v(clk_dcml) val={vdd/2} fall=1 td={$first*period + period/4}" \
        ""

    # per cycle: input at the sense edge, Q before the next one, error, 0.30 VDD time
    set inputs {0 {} 1 {}}
    set resolves {0 {} 1 {}}
    set errors {}
    lappend lines "* every measured cycle: input at the sense edge, Q just before the next, and the 0.30 VDD time"
    for {set cycle $first} {$cycle < $cycles} {incr cycle} {
        set bit [lindex $data $cycle]
        set difference [expr {$bit ? "v(y4) - v(y4_n)" : "v(y4_n) - v(y4)"}]
        set sought [string map [list CYCLE $cycle] [dict get $sense sought]]
        set sample [string map [list CYCLE $cycle] [dict get $sense sample]]
        set wrong [expr {$bit ? "q_$cycle < $high*vdd" : "q_$cycle > $low*vdd"}]
        lappend lines ".meas tran input_$cycle find par('$difference') when v(clk_sense)={vdd/2} rise=1 td={$sought}" \
            ".meas tran q_$cycle find v(q) at={$sample}" \
            ".meas tran error_$cycle param='$wrong ? 1 : 0'" \
            ".meas tran resolve_$cycle trig v(clk_dcml) val={vdd/2} rise=1 td={$cycle*period + period/4} targ par('$difference') val={0.3*vdd} rise=1 td={$cycle*period + period/4}"
        dict lappend inputs $bit input_$cycle
        dict lappend resolves $bit resolve_$cycle
        lappend errors error_$cycle
    }
    lappend lines ""

    lappend lines "* figures" \
        ".meas tran least_input_one param='[nested min [dict get $inputs 1]]'" \
        ".meas tran least_input_zero param='[nested min [dict get $inputs 0]]'" \
        ".meas tran earliest_resolve_one param='[nested min [dict get $resolves 1]]'" \
        ".meas tran latest_resolve_one param='[nested max [dict get $resolves 1]]'" \
        ".meas tran earliest_resolve_zero param='[nested min [dict get $resolves 0]]'" \
        ".meas tran latest_resolve_zero param='[nested max [dict get $resolves 0]]'" \
        ".meas tran dr2cmos_1_errors param='[join $errors { + }]'" \
        "" \
        ".end"
    return [join $lines \n]\n
}

# the bench: the sense clock is the port through one inv_1
proc exit_bench::bench {} {
    return [deck [dict create \
        title "* ibcel exit: dr2cmos_1 fed by an ldcml_buf_1 at depth 4, 500 MHz" \
        parameters [list {*}$exit_bench::common ".param sense_rest = 3.2f"] \
        clocks {
            "* clock trees"
            "* clk_dcml is the port through two inv_1 and clk_sense the port through one. The capacitors stand"
            "* for the root's three other leaf inverters (3.1 fF each), the rest of a leaf's 21 fF beside the"
            "* chain's four clock pins, and the other dr2cmos_1 clock pin of the pair of lanes (3.2 fF in the schematic)."
            "xdcml_root clk dcml_root vdd 0 inv_1"
            "xdcml_leaf dcml_root clk_dcml vdd 0 inv_1"
            "xsense clk clk_sense vdd 0 inv_1"
            "cdcml_root dcml_root 0 {dcml_root_rest}"
            "cdcml_leaf clk_dcml 0 {dcml_leaf_rest}"
            "csense clk_sense 0 {sense_rest}"
        } \
        sought {(CYCLE+1)*period - period/4} \
        sample {(CYCLE+2)*period - edge}]]
}

# the study: an ideal sense clock sense_delay after clk_dcml rises, whose
# two parameters studies/exit/run.sh sets for each corner
proc exit_bench::early {} {
    return [deck [dict create \
        title "* ibcel exit with an early ideal sense clock, 500 MHz" \
        parameters [list {*}$exit_bench::common "" \
            "* early sense, set by studies/exit/run.sh" \
            ".param dcml_clock_delay = 150p" \
            ".param sense_delay = 250p"] \
        clocks {
            "* clock tree and early sense clock"
            "* clk_dcml is the port through two inv_1, loaded as in benches/exit.sp. clk_sense is ideal and"
            "* rises sense_delay after clk_dcml, given that clk_dcml rises dcml_clock_delay after the port."
            "xdcml_root clk dcml_root vdd 0 inv_1"
            "xdcml_leaf dcml_root clk_dcml vdd 0 inv_1"
            "cdcml_root dcml_root 0 {dcml_root_rest}"
            "cdcml_leaf clk_dcml 0 {dcml_leaf_rest}"
            "vsense clk_sense 0 pulse(0 {vdd} {period/2 + dcml_clock_delay + sense_delay - edge/2} {edge} {edge} {period/2 - edge} {period})"
        } \
        sought {CYCLE*period + period/2} \
        sample {(CYCLE+1)*period + period/2 + dcml_clock_delay + sense_delay - edge}]]
}

proc exit_bench::read_text {path} {
    set channel [open $path r]
    fconfigure $channel -translation lf -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc exit_bench::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

proc exit_bench::main {arguments} {
    variable root
    variable command
    if {$arguments ni {{} --check}} {
        error "usage: $command \[--check\]"
    }
    set decks [dict create \
        benches/exit.sp [bench] \
        studies/exit/early.sp [early]]
    if {$arguments eq "--check"} {
        set stale {}
        dict for {path text} $decks {
            set full [file join $root $path]
            if {![file readable $full] || [read_text $full] ne $text} {
                lappend stale $path
            }
        }
        if {$stale ne ""} {
            error "write.tcl: [join $stale { and }] differ from what $command writes"
        }
        return "write.tcl: [join [dict keys $decks] { and }] are as written"
    }
    dict for {path text} $decks {
        write_text [file join $root $path] $text
    }
    return "write.tcl: wrote [join [dict keys $decks] { and }]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {exit_bench::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    puts $message
}
