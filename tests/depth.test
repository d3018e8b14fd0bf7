namespace import -force tcltest::*

# depth study report on made-up rows
namespace eval depth_case {
    variable root [file dirname $::ibcel_tests::here]
    variable script [file join $root studies depth report.awk]
    variable folder [file join $root build tests depth]
    variable supply {tt 1.2 ss 1.08}
}

# every row of both netlists and corners, each stage at half VDD of the
# right sign; changes: list of {cells corner dcml cycle stage field value}
# with field diff, high, low or vdd
proc depth_case::rows {{changes {}}} {
    variable supply
    set rows {}
    foreach cells {extracted schematic} {
        foreach corner {tt ss} {
            set vdd [dict get $supply $corner]
            foreach dcml {1 2 3} {
                foreach cycle {1 2} {
                    for {set stage 1} {$stage <= 12} {incr stage} {
                        set latched [expr {$stage % ($dcml + 1) == 0}]
                        set row [dict create vdd $vdd diff [expr {0.5 * $vdd}] \
                            high [expr {$latched ? $vdd : 0.7}] low 0]
                        foreach change $changes {
                            lassign $change c r d y s field value
                            if {"$c $r $d $y $s" eq "$cells $corner $dcml $cycle $stage"} {
                                dict set row $field $value
                            }
                        }
                        lappend rows [format "%s %s %d %d %d %d %d %s %s %s %s 1e-10" $cells $corner $dcml $cycle \
                            [expr {$cycle % 2}] $stage $latched [dict get $row vdd] [dict get $row diff] \
                            [dict get $row high] [dict get $row low]]
                    }
                }
            }
        }
    }
    return $rows
}

# The stage limit and the sense depth, or the error. The rule is one that
# every case holds, unless a case gives its own.
proc depth_case::limits {rows {rule {1 1 1}}} {
    variable script
    variable folder
    file mkdir $folder
    set path [file join $folder rows.txt]
    set channel [open $path w]
    puts $channel [join $rows \n]
    close $channel
    set options {}
    foreach name {rule_stages rule_run rule_sense} value $rule {
        if {$value ne ""} {
            lappend options -v $name=$value
        }
    }
    if {[catch {exec awk {*}$options -f $script $path} report]} {
        set message [regexp -inline -line {^report\.awk: .*$} $report]
        return [list failed [expr {$message eq "" ? [lindex [split $report \n] 0] : [lindex $message 0]}]]
    }
    if {![regexp {holds at most (.+?) stages, .* at depth (.+?) or less} $report -> stages sense]} {
        return [list failed "no limits in the report"]
    }
    return [list $stages $sense]
}

test depth-clean {every stage at half VDD passes everywhere} {
    depth_case::limits [depth_case::rows]
} {{12 or more} {12 or more}}

# 0.30 VDD; an LDCML past the limit may not feed dr2cmos_1, so the
# sense depth falls to the deepest LDCML before it in any chain
test depth-swing-met {0.361 V at tt is 0.30 VDD met} {
    depth_case::limits [depth_case::rows {{extracted tt 3 2 5 diff 0.361}}]
} {{12 or more} {12 or more}}

test depth-swing-missed {0.359 V at tt misses 0.30 VDD and ends the phase at 4} {
    depth_case::limits [depth_case::rows {{extracted tt 3 2 5 diff 0.359}}]
} {4 6}

test depth-wrong-sign {a stage of the wrong sign fails} {
    depth_case::limits [depth_case::rows {{extracted ss 1 1 7 diff -0.54}}]
} {6 6}

# worst of two data values, both orders
test depth-worst-first-value {a short value 1 counts} {
    depth_case::limits [depth_case::rows {{extracted tt 2 1 8 diff 0.2}}]
} {7 8}

test depth-worst-second-value {a short value 0 counts} {
    depth_case::limits [depth_case::rows {{extracted tt 2 2 8 diff 0.2}}]
} {7 8}

test depth-worst-rows-reversed {the rows in reverse order give the same limit} {
    depth_case::limits [lreverse [depth_case::rows {{extracted tt 2 1 8 diff 0.2}}]]
} {7 8}

# least of the chains, both orders
test depth-least-chain-ascending {the shorter chain sets the limit, given first} {
    depth_case::limits [depth_case::rows {{extracted tt 1 1 6 diff 0.1} {extracted ss 3 1 9 diff 0.1}}]
} {5 4}

test depth-least-chain-descending {the shorter chain sets the limit, given last} {
    depth_case::limits [depth_case::rows {{extracted tt 1 1 9 diff 0.1} {extracted ss 3 1 6 diff 0.1}}]
} {5 6}

# sense stage at the rails
test depth-high-met {an LDCML high side at 0.95 VDD may feed dr2cmos_1} {
    depth_case::limits [depth_case::rows {{extracted tt 3 1 8 high 1.141}}]
} {{12 or more} {12 or more}}

test depth-high-missed {an LDCML high side just under 0.95 VDD may not} {
    depth_case::limits [depth_case::rows {{extracted tt 3 1 8 high 1.139}}]
} {{12 or more} 6}

test depth-low-met {an LDCML low side at 0.08 V may feed dr2cmos_1} {
    depth_case::limits [depth_case::rows {{extracted ss 1 2 6 low 0.079}}]
} {{12 or more} {12 or more}}

test depth-low-missed {an LDCML low side just over 0.08 V may not} {
    depth_case::limits [depth_case::rows {{extracted ss 1 2 6 low 0.081}}]
} {{12 or more} 4}

# bad input
test depth-garbled {a field that is no number fails} {
    depth_case::limits [depth_case::rows {{extracted tt 3 1 2 diff nan}}]
} {failed {report.awk: row 50 field 9 is not a number: extracted tt 3 1 1 2 0 1.2 nan 0.7 0 1e-10}}

test depth-short-row {a row with a field missing fails} {
    set rows [depth_case::rows]
    lset rows 5 [lrange [lindex $rows 5] 0 end-1]
    depth_case::limits $rows
} {failed {report.awk: row 6 has 11 fields, a measurement failed: extracted tt 1 1 1 6 1 1.2 0.6 1.2 0}}

test depth-row-missing {a missing row fails} {
    depth_case::limits [lrange [depth_case::rows] 1 end]
} {failed {report.awk: expected 288 rows, got 287}}

test depth-row-twice {a row measured twice fails} {
    set rows [depth_case::rows]
    lset rows 1 [lindex $rows 0]
    depth_case::limits $rows
} {failed {report.awk: row 2 is measured twice: extracted tt 1 1 1 1 0 1.2 0.6 0.7 0 1e-10}}

test depth-wrong-supply {a row run at another supply fails} {
    depth_case::limits [depth_case::rows {{extracted ss 2 1 4 vdd 1.2}}]
} {failed {report.awk: row 100 ran at 1.2 V, not at the ss supply: extracted ss 2 1 1 4 0 1.2 0.54 0.7 0 1e-10}}

# the depth rule
test depth-rule-held {a chain limit of 5 and a sense depth of 6 hold a rule of 5 stages and sense at 4} {
    depth_case::limits [depth_case::rows {{extracted tt 3 2 6 diff 0.359}}] {5 3 4}
} {5 6}

test depth-rule-stages {a chain limit of 5 does not hold a rule of 6 stages} {
    depth_case::limits [depth_case::rows {{extracted tt 3 2 6 diff 0.359}}] {6 3 4}
} {failed {report.awk: the depth rule (6 stages, sense at depth 4) is not held by the chains}}

test depth-rule-sense {a sense depth of 6 does not hold a rule with the sense LDCML at 7} {
    depth_case::limits [depth_case::rows {{extracted tt 3 2 6 diff 0.359}}] {5 3 7}
} {failed {report.awk: the depth rule (5 stages, sense at depth 7) is not held by the chains}}

test depth-rule-missing {no rule fails} {
    depth_case::limits [depth_case::rows] {{} {} {}}
} {failed {report.awk: no depth rule given (-v rule_stages=N -v rule_run=N -v rule_sense=N)}}

test depth-rule-run {a rule of four DCML stages in a row is past what the chains try} {
    depth_case::limits [depth_case::rows] {5 4 4}
} {failed {report.awk: the rule allows 4 DCML stages in a row, which no chain of this study tries}}
