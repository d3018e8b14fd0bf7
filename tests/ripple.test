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
    list [llength $stages] [lindex $stages 0] [lindex $stages 7]
} {32 {DDDLDDD 1 dcml_buf_1 A A_N mDDDLDDD_1} {DDDLDDD 8 dcml_buf_1 mDDDLDDD_7 mDDDLDDD_7_n mDDDLDDD_8}}

# the bound
test ripple-met {OpenSTA at exactly the simulated time meets the bound} {
    lindex [ripple::compare {{LL 1 1} 0.2} {{LL 1 1} 0.2}] 0 6
} 1

test ripple-missed {OpenSTA 0.1 ps before the simulated time misses it} {
    lindex [ripple::compare {{LL 1 1} 0.2} {{LL 1 1} 0.1999}] 0 6
} 0

test ripple-never {a stage that never gets its sign is a miss} {
    lindex [ripple::compare {{LL 7 1} never} {{LL 7 1} 0.3}] 0
} {LL 7 1 never 0.3 never 0}

test ripple-time-garbled {a simulated time that is no number fails} {
    catch {ripple::compare {{LL 1 1} fast} {{LL 1 1} 0.2}} message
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
    catch {ripple::compare {{LL 2 1} 0.2} [ripple::parse_arrivals [read_case arrivals.txt]]} message
    set message
} {ripple: OpenSTA reported no arrival for LL/2/1}

test ripple-figure-missing {a chain output that ngspice did not write fails} {
    set corner [dict create vdd 1.2]
    set wave [dict create time {0 1e-9} v(clk) {0 1.2}]
    catch {ripple::measured $wave $corner} message
    set message
} {measure: the waveform has no vector v(mDDDLDDD_1) (it has time, v(clk))}

# misses and the pending list
test ripple-unlisted {misses named by chain or by depth are listed, others not} {
    set results [dict create \
        tt {{LL 1 1 0.2 0.1 0.5 0}} \
        ss {{DD 2 1 0.2 0.1 0.5 0} {DD 3 1 0.2 0.1 0.5 0} {LL 1 1 0.2 0.3 1.5 1}}]
    ripple::unlisted $results [file join $::ripple_cases pending.txt]
} {plan:ripple:ss/DD/3}
