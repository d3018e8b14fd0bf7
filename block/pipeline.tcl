#!/usr/bin/env tclsh
# Writes block/pipeline.v, the entry-pipeline-exit block: eight lanes of four
# stages from cmos2dr_1 to dr2cmos_1 and the two clock trees of inv_1 cells.
# With --check it writes nothing and fails when the committed file differs.
#
#   tclsh block/pipeline.tcl [--check]

namespace eval pipeline {
    variable here [file dirname [file normalize [info script]]]
    variable command "tclsh block/pipeline.tcl"

    # mix of each lane, D for dcml_buf_1 and L for ldcml_buf_1; odd lanes
    # take the second stage's outputs swapped, so that they invert
    variable lanes {DDDL DDDL DLDL DLDL LDDL LDDL LLLL LLLL}
    variable swapped_stage 2

    # A root inv_1 drives one clk_dcml leaf per two lanes, and each pair of
    # lanes has its own sense inv_1 too. One sense inverter for all eight
    # exits rose so late that their hold against the precharge of their
    # drivers failed by 0.059 ns at tt and 0.115 ns at ss.
    variable lanes_per_leaf 2
}

proc pipeline::cell {kind} {
    return [dict get {D dcml_buf_1 L ldcml_buf_1} $kind]
}

proc pipeline::inverts {lane} {
    return [expr {$lane % 2 == 1}]
}

proc pipeline::text {} {
    variable command
    variable lanes
    variable swapped_stage
    variable lanes_per_leaf
    set count [llength $lanes]
    set top [expr {$count - 1}]
    set lines [list "// pipeline, written by $command" \
        "// Lane k carries D\[k\] through cmos2dr_1, four DCML or LDCML stages and dr2cmos_1 to Q\[k\]." \
        "// Odd lanes take stage $swapped_stage's outputs swapped, so Q\[k\] is the inverse of D\[k\] there." \
        "module pipeline (CLK, VBIAS, D, Q);" \
        "  input CLK;" \
        "  input VBIAS;" \
        "  input \[$top:0\] D;" \
        "  output \[$top:0\] Q;" \
        ""]

    # clock trees
    set leaves [expr {($count + $lanes_per_leaf - 1) / $lanes_per_leaf}]
    lappend lines "  // clock trees: each clk_sense is the port through one inv_1, each clk_dcml through two" \
        "  wire \[[expr {$leaves - 1}]:0\] clk_sense;" \
        "  wire clk_dcml_root;" \
        "  wire \[[expr {$leaves - 1}]:0\] clk_dcml;" \
        "  inv_1 dcml_clock_root (.A(CLK), .Y(clk_dcml_root));"
    for {set leaf 0} {$leaf < $leaves} {incr leaf} {
        lappend lines "  inv_1 dcml_clock_leaf_$leaf (.A(clk_dcml_root), .Y(clk_dcml\[$leaf\]));"
        lappend lines "  inv_1 sense_clock_$leaf (.A(CLK), .Y(clk_sense\[$leaf\]));"
    }

    # lanes
    set k 0
    foreach mix $lanes {
        set clock "clk_dcml\[[expr {$k / $lanes_per_leaf}]\]"
        lappend lines "" "  // lane $k: $mix[expr {[inverts $k] ? ", inverting" : ""}]"
        set nets {}
        for {set stage 0} {$stage <= 4} {incr stage} {
            lappend nets lane${k}_$stage lane${k}_${stage}_n
        }
        lappend lines "  wire [join $nets {, }];"
        lappend lines "  cmos2dr_1 lane${k}_entry (.A(D\[$k\]), .Y(lane${k}_0), .Y_N(lane${k}_0_n));"
        for {set stage 1} {$stage <= 4} {incr stage} {
            set previous [expr {$stage - 1}]
            set a lane${k}_$previous
            set a_n lane${k}_${previous}_n
            if {[inverts $k] && $previous == $swapped_stage} {
                lassign [list $a_n $a] a a_n
            }
            lappend lines "  [cell [string index $mix [expr {$stage - 1}]]] lane${k}_stage$stage\
                (.A($a), .A_N($a_n), .CLK($clock), .VBIAS(VBIAS), .Y(lane${k}_$stage), .Y_N(lane${k}_${stage}_n));"
        }
        lappend lines "  dr2cmos_1 lane${k}_exit (.A(lane${k}_4), .A_N(lane${k}_4_n), .CLK(clk_sense\[[expr {$k / $lanes_per_leaf}]\]), .Q(Q\[$k\]));"
        incr k
    }
    lappend lines "endmodule"
    return [join $lines \n]\n
}

proc pipeline::main {arguments} {
    variable here
    variable command
    set path [file join $here pipeline.v]
    if {$arguments ni {{} --check}} {
        error "usage: $command \[--check\]"
    }
    set text [text]
    if {$arguments eq "--check"} {
        if {![file readable $path]} {
            error "pipeline.tcl: no block/pipeline.v; run $command"
        }
        set channel [open $path]
        set committed [read $channel]
        close $channel
        if {$committed ne $text} {
            error "pipeline.tcl: block/pipeline.v differs from what $command writes"
        }
        return "pipeline.tcl: block/pipeline.v is as written"
    }
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
    return "pipeline.tcl: wrote block/pipeline.v"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {pipeline::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    puts $message
}
