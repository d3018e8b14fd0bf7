package require tcltest 2
namespace import -force tcltest::*

source [file join [file dirname $::ibcel_tests::here] block depth.tcl]
set ::block_cases [file join $::ibcel_tests::here cases block]

# the check on a case, the message made short: {status message}
proc depth_case {netlist {pending pending_other.txt} {rule ""}} {
    set rule [expr {$rule eq "" ? $rule::path : [file join $::block_cases $rule]}]
    set status [catch {depth::check [file join $::block_cases $netlist] $rule [file join $::block_cases $pending]} message]
    return [list $status [string map [list $::block_cases/ ""] $message]]
}

# legal netlists
test block-depth-legal {a DDL lane and its inverting twin pass} {
    depth_case legal.v
} {0 {depth: legal.v passes on 2 paths (stages 4, dcml_run 3, sense 3), with 0 listed breaks}}

test block-depth-swapped {a lane that takes a pair swapped is one path of its stages} {
    set instances [depth::parse [file join $::block_cases legal.v]]
    lmap path [depth::paths $instances] {list [lindex $path 0] [depth::mix $path] [lindex $path 2]}
} {{lane0_entry DDL lane0_exit} {lane1_entry DDL lane1_exit}}

test block-depth-rule-allows {the block passes under a rule that allows its exit LDCML at depth 4} {
    set status [catch {depth::check [file join $depth::root block pipeline.v] \
        [file join $::block_cases rule_sense4.txt] [file join $::block_cases pending_other.txt]} message]
    list $status [string map [list $depth::root/ ""] $message]
} {0 {depth: block/pipeline.v passes on 8 paths (stages 4, dcml_run 3, sense 4), with 0 listed breaks}}

# breaks of the rule
test block-depth-sense {an exit LDCML one stage deeper than sense fails} {
    depth_case too_deep.v
} {1 {depth: lane0_stage4 (ldcml_buf_1) feeds lane0_exit at depth 4, past the rule's sense 3 (not listed as plan:depth:lane/DLDL)}}

test block-depth-depth5 {an exit LDCML at depth 5 breaks stages and sense} {
    depth_case exit_depth5.v pending_other.txt rule_sense4.txt
} {1 {depth: lane0_stage5 (ldcml_buf_1) is stage 5 after lane0_entry, past the rule's stages 4 (not listed as plan:depth:lane/LLDDL)
depth: lane0_stage5 (ldcml_buf_1) feeds lane0_exit at depth 5, past the rule's sense 4 (not listed as plan:depth:lane/LLDDL)}}

test block-depth-dcml-exit {a DCML stage feeding dr2cmos_1 fails} {
    depth_case dcml_exit.v
} {1 {depth: lane0_exit (dr2cmos_1) is fed by lane0_stage3 (dcml_buf_1), not by the LDCML that the rule requires (not listed as plan:depth:lane/DDD)}}

test block-depth-run {four DCML stages in a row fail where five stages are allowed} {
    depth_case dcml_run.v pending_other.txt rule_five.txt
} {1 {depth: lane0_stage4 (dcml_buf_1) is DCML stage 4 in a row, past the rule's dcml_run 3 (not listed as plan:depth:lane/DDDDL)}}

test block-depth-run-last {three DCML stages in a row pass} {
    lindex [depth_case legal.v pending_other.txt rule_five.txt] 0
} 0

test block-depth-fork {a pair that feeds two paths is judged on each} {
    depth_case fork.v
} {1 {depth: lane0_stage4 (ldcml_buf_1) feeds lane0_long_exit at depth 4, past the rule's sense 3 (not listed as plan:depth:lane/DLDL)}}

test block-depth-fork-paths {both paths of a fork} {
    set instances [depth::parse [file join $::block_cases fork.v]]
    lmap path [depth::paths $instances] {list [depth::mix $path] [lindex $path 2]}
} {{DL lane0_short_exit} {DLDL lane0_long_exit}}

# netlists that cannot be judged
test block-depth-garbled {an instance over two lines fails} {
    depth_case garbled.v
} {1 {depth: garbled.v line 15 cannot be read: 'dcml_buf_1 lane0_stage2 (.A(lane0_1), .A_N(lane0_1_n), .CLK(clk_dcml),'}}

test block-depth-truncated {a netlist without endmodule fails} {
    depth_case truncated.v
} {1 {depth: truncated.v holds no whole module}}

test block-depth-missing {a netlist that is not there fails} {
    depth_case no_such_netlist.v
} {1 {depth: cannot read the netlist no_such_netlist.v}}

test block-depth-unknown-cell {an unknown cell fails} {
    depth_case unknown_cell.v
} {1 {depth: unknown_cell.v line 15: lane0_stage2 is an unknown cell dcml_buf_2 (known: inv_1, tap_1, cmos2dr_1, dcml_buf_1, ldcml_buf_1, dr2cmos_1)}}

test block-depth-dangling {an open pin of a pair fails} {
    depth_case dangling.v
} {1 {depth: lane0_stage2/A_N is not connected, a dangling pair}}

test block-depth-unread {an output pair that drives nothing fails} {
    depth_case unread.v
} {1 {depth: spare_stage/Y drives nothing, a dangling pair}}

test block-depth-split {a pair from two cells fails} {
    depth_case split_pair.v
} {1 {depth: the pair A/A_N of lane1_stage2 comes from different cells, lane1_stage1/Y and lane0_stage1/Y_N}}

test block-depth-same-net {a pair on one net fails} {
    depth_case same_net.v
} {1 {depth: the pair A/A_N of lane0_stage2 is one net, lane0_1}}

test block-depth-single-ended {a DCML output read by a CMOS gate fails} {
    depth_case single_ended.v
} {1 {depth: lane0_stage1/Y (net lane0_1) is read single-ended by probe_inverter/A}}

test block-depth-ring {stages that no cmos2dr_1 reaches fail} {
    depth_case ring.v
} {1 {depth: ring_stage1 is on no path from a cmos2dr_1}}

test block-depth-garbled-rule {a rule that cannot be read fails} {
    depth_case legal.v pending_other.txt garbled.v
} {1 {rule: garbled.v line 1 cannot be read: '// an instance over two lines'}}

# the pending list
test block-depth-listed {a break that the pending list names passes and is printed as listed} {
    depth_case too_deep.v pending_dldl.txt
} {0 {depth: listed as plan:depth:lane/DLDL: lane0_stage4 (ldcml_buf_1) feeds lane0_exit at depth 4, past the rule's sense 3
depth: too_deep.v passes on 1 path (stages 4, dcml_run 3, sense 3), with 1 listed break}}

test block-depth-unlisted {a break of another mix than the one listed fails, and so does the listed row} {
    depth_case too_deep.v pending_dddl.txt
} {1 {depth: lane0_stage4 (ldcml_buf_1) feeds lane0_exit at depth 4, past the rule's sense 3 (not listed as plan:depth:lane/DLDL)
depth: pending_dddl.txt lists plan:depth:lane/DDDL, but no path of that mix breaks the rule}}

test block-depth-stale {a listed mix that no longer breaks the rule fails} {
    depth_case legal.v pending_ddl.txt
} {1 {depth: pending_ddl.txt lists plan:depth:lane/DDL, but no path of that mix breaks the rule}}

test block-depth-no-pending {a pending list that is not there fails} {
    depth_case legal.v no_such_pending.txt
} {1 {rule: cannot read the pending list no_such_pending.txt}}

test block-depth-pending-keys {the keys of a pending list, without comments and blank lines} {
    rule::listed [file join $::block_cases pending_dldl.txt]
} {plan:depth:rule plan:depth:lane/DLDL}

# the committed block
test block-depth-committed {the committed block passes with the committed pending rows} {
    set status [catch {depth::main [list [file join $depth::root block pipeline.v]]} message]
    set lines [split $message \n]
    list $status [llength [lsearch -all $lines {depth: listed as plan:depth:lane/*}]] [regexp {passes on 8 paths} [lindex $lines end]]
} {0 8 1}

test block-depth-committed-unlisted {the committed block fails once a lane's row is taken off the pending list} -setup {
    set folder [file join [file dirname $::ibcel_tests::here] build tests block_depth]
    file mkdir $folder
    set pending [file join $folder pending]
    set channel [open [file join $depth::root signoff pending]]
    set rows [lsearch -all -inline -not [split [read $channel] \n] {plan:depth:lane/LLLL *}]
    close $channel
    set channel [open $pending w]
    puts -nonewline $channel [join $rows \n]
    close $channel
} -body {
    catch {depth::main [list -pending $pending [file join $depth::root block pipeline.v]]} message
    lsearch -all -inline [split $message \n] {*not listed*}
} -cleanup {
    file delete -force $folder
} -result {{depth: lane6_stage4 (ldcml_buf_1) feeds lane6_exit at depth 4, past the rule's sense 3 (not listed as plan:depth:lane/LLLL)} {depth: lane7_stage4 (ldcml_buf_1) feeds lane7_exit at depth 4, past the rule's sense 3 (not listed as plan:depth:lane/LLLL)}}

test block-depth-usage {an unknown option fails} {
    catch {depth::main {-rules x block/pipeline.v}} message
    set message
} {usage: tclsh block/depth.tcl [-rule RULE] [-pending PENDING] NETLIST}
