namespace import -force tcltest::*

source [file join [file dirname $::ibcel_tests::here] char ripple.tcl]
set ::ripple_cases [file join $::ibcel_tests::here cases ripple]

proc read_case {name} {
    set channel [open [file join $::ripple_cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# the chains
test ripple-stages {each mix gets its load stage, of its last cell} {
    set stages [ripple::stages]
    list [llength $stages] [lindex $stages 0] [lindex $stages 6]
} {28 {DDDLDD 1 dcml_buf_1 A A_N mDDDLDD_1} {DDDLDD 7 dcml_buf_1 mDDDLDD_6 mDDDLDD_6_n mDDDLDD_7}}

# the bound
test ripple-met {OpenSTA at exactly the simulated time meets the bound} {
    lindex [ripple::compare {{LL 1 1} 0.2} {{LL 1 1} 0.2} 5] 0 6
} 1

test ripple-missed {OpenSTA 0.1 ps before the simulated time misses it} {
    lindex [ripple::compare {{LL 1 1} 0.2} {{LL 1 1} 0.1999} 5] 0 6
} 0

test ripple-never {a stage that never gets its sign is a miss} {
    lindex [ripple::compare {{LL 5 1} never} {{LL 5 1} 0.3} 5] 0
} {LL 5 1 never 0.3 never 0 1}

test ripple-time-garbled {a simulated time that is no number fails} {
    catch {ripple::compare {{LL 1 1} fast} {{LL 1 1} 0.2} 5} message
    set message
} {ripple: the simulated time of LL/1/1 is 'fast', not a time after the clock}

# the worst depth
test ripple-worst-ascending {the least pessimism, given in rising order} {
    lindex [ripple::worst {{LL 1 1 0.2 0.22 1.1 1} {LL 2 1 0.2 0.24 1.2 1}}] 1
} 1

test ripple-worst-descending {the least pessimism, given in falling order} {
    lindex [ripple::worst {{LL 2 1 0.2 0.24 1.2 1} {LL 1 1 0.2 0.22 1.1 1}}] 1
} 1

test ripple-worst-never {a stage without its sign is worse than any} {
    lindex [ripple::worst {{LL 1 1 0.2 0.22 1.1 1} {LL 7 1 never 0.3 never 0}}] 1
} 7

test ripple-worst-none {no depth has no worst} {
    catch {ripple::worst {}} message
    set message
} {ripple: no depth to take the worst of}

# OpenSTA's report
test ripple-arrivals {the latest falling arrival of each stage} {
    ripple::parse_arrivals [read_case arrivals.txt]
} {{LL 1 1} 0.2000 {LL 1 0} 0.1900}

test ripple-arrival-garbled {an arrival that is no number fails} {
    catch {ripple::parse_arrivals [read_case arrivals_garbled.txt]} message
    set message
} {ripple: OpenSTA gave no falling arrival for LL/1/1: '(clk ^) r ---:--- f 0.1500:---'}

test ripple-report-missing {a depth that OpenSTA did not report fails} {
    catch {ripple::compare {{LL 2 1} 0.2} [ripple::parse_arrivals [read_case arrivals.txt]] 5} message
    set message
} {ripple: OpenSTA reported no arrival for LL/2/1}

test ripple-figure-missing {a chain output that ngspice did not write fails} {
    set corner [dict create vdd 1.2]
    set wave [dict create time {0 1e-9} v(clk) {0 1.2}]
    catch {ripple::measured $wave $corner} message
    set message
} {measure: the waveform has no vector v(mDDDLDD_1) (it has time, v(clk))}

# misses and the pending list
test ripple-unlisted {misses named by chain or by depth are listed, others not} {
    set results [dict create \
        tt {{LL 1 1 0.2 0.1 0.5 0 1}} \
        ss {{DD 2 1 0.2 0.1 0.5 0 1} {DD 3 1 0.2 0.1 0.5 0 1} {LL 1 1 0.2 0.3 1.5 1 1}}]
    ripple::unlisted $results [file join $::ripple_cases pending.txt]
} {plan:ripple:ss/DD/3}

# the depth rule
test ripple-gated-last {the rule's last depth is gated} {
    lindex [ripple::compare {{LL 5 1} 0.2} {{LL 5 1} 0.1999} 5] 0 7
} 1

test ripple-gated-past {one depth past the rule is reported, not gated} {
    lindex [ripple::compare {{LL 6 1} 0.2} {{LL 6 1} 0.1999} 5] 0 7
} 0

test ripple-unlisted-past {an early depth past the rule is no miss} {
    set results [dict create ss {{DD 6 1 0.2 0.1 0.5 0 0} {DD 5 1 0.2 0.1 0.5 0 1}}]
    ripple::unlisted $results [file join $::ripple_cases pending.txt]
} {plan:ripple:ss/DD/5}

test ripple-unlisted-never {a gated depth without its sign is a miss} {
    set results [dict create ss {{DD 4 1 never 0.3 never 0 1}}]
    ripple::unlisted $results [file join $::ripple_cases pending.txt]
} {plan:ripple:ss/DD/4}

test ripple-worst-gated {the least pessimism of the gated depths leaves out the depths past the rule} {
    lindex [ripple::worst [ripple::gated {{LL 5 1 0.2 0.22 1.1 1 1} {LL 6 1 0.2 0.1 0.5 0 0}}]] 1
} 5

test ripple-mixes {the chains of the rule, two stages past its limit} {
    set ripple::mixes
} {DDDLDD DDLDDL DLDLDL LLLLLL}

test rule-read {the committed rule} {
    rule::read
} {stages 4 dcml_run 3 sense 3}

test rule-mixes-short {a run of two DCML stages in a rule of four} {
    rule::mixes {stages 4 dcml_run 2 sense 3} 6
} {DDLDDL DLDLDL LLLLLL}

proc rule_case {text} {
    set path [file join [file dirname $::ibcel_tests::here] build tests rule.txt]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    catch {rule::read $path} message
    return [string map [list $path FILE] $message]
}

test rule-missing-file {a rule that is not there fails} {
    catch {rule::read /nonexistent/depth_rule.txt} message
    set message
} {rule: cannot read the depth rule /nonexistent/depth_rule.txt}

test rule-missing-key {a rule without its sense depth fails} {
    rule_case "stages 5\ndcml_run 3\n"
} {rule: FILE has no sense}

test rule-garbled {a value that is no count fails} {
    rule_case "stages five\ndcml_run 3\nsense 4\n"
} {rule: FILE line 1 cannot be read: 'stages five'}

test rule-unknown {an unknown part of the rule fails} {
    rule_case "stages 5\ndcml_run 3\nsense 4\nlanes 8\n"
} {rule: FILE line 4 names no part of the rule: 'lanes' (known: stages, dcml_run, sense)}

test rule-twice {a part given twice fails} {
    rule_case "stages 5\nstages 6\ndcml_run 3\nsense 4\n"
} {rule: FILE line 2 gives stages a second time}

test rule-zero {a count below 1 fails} {
    rule_case "stages 0\ndcml_run 3\nsense 4\n"
} {rule: FILE line 1: stages must be at least 1, got 0}

test rule-sense-past {a sense depth past the stage limit fails} {
    rule_case "stages 4\ndcml_run 3\nsense 5\n"
} {rule: FILE puts the sense LDCML at depth 5, past 4 stages}
