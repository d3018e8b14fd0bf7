namespace import -force tcltest::*

source [file join [file dirname $::ibcel_tests::here] studies sizing sweep.tcl]
set ::sizing_cases [file join $::ibcel_tests::here cases sizing]

# a point that meets every row with room, changed by CHANGES (key value ...)
proc sizing_point {energy {changes {}}} {
    set measured [dict create tt.ratio 0.5 tt.loaded_ratio 0.7 ss.ratio 0.5 ss.loaded_ratio 0.5 \
        clock.0.30 0.4 clock.0.24 0.42 clock.0.18 0.44 held 0.30 energy.total $energy energy.supply 2.0 energy.clock 2.0 energy.inverter 4.0 \
        delay 300.0 area 12.9024 goal 12.9024]
    return [dict merge $measured $changes]
}

# printouts
test sizing-measure {a point's rows, energy and delay, the worse data value of each row} {
    set measured [sizing::measure [file join $::sizing_cases point] dcml_buf_1]
    list [dict get $measured tt.ratio] [dict get $measured ss.loaded_ratio] [dict get $measured clock.0.30] \
        [dict get $measured clock.0.18] [dict get $measured held] \
        [dict get $measured energy.total] [dict get $measured energy.clock] [dict get $measured delay]
} {0.50328 0.513 0.43 0.49 0.30 8.3185 4.0477 301.5}

test sizing-measure-latched {the same printouts give ldcml_buf_1 its own figures} {
    set measured [sizing::measure [file join $::sizing_cases point] ldcml_buf_1]
    list [dict get $measured ss.loaded_ratio] [dict get $measured clock.0.30] [dict get $measured clock.0.24] \
        [dict get $measured held] [dict get $measured energy.total]
} {0.421 0.2999 0.3 0.24 9.8391}

test sizing-garbled {a figure that is no number fails} {
    catch {sizing::measure [file join $::sizing_cases garbled] dcml_buf_1} message
    string map [list $::sizing_cases CASES] $message
} {sizing: CASES/garbled/tt.txt: energy dcml_buf_1_clock_fj is '4.04.77', not a number}

test sizing-short {a figure that the bench did not print fails} {
    catch {sizing::measure [file join $::sizing_cases short] dcml_buf_1} message
    string map [list $::sizing_cases CASES] $message
} {sizing: CASES/short/tt.txt printed no swing figure dcml_buf_1_loaded_ratio_one}

test sizing-missing {a point without its printouts fails} {
    catch {sizing::measure [file join $::sizing_cases none] dcml_buf_1} message
    string map [list $::sizing_cases CASES] $message
} {sizing: no bench printout CASES/none/tt.txt}

# the margin
test sizing-margin-met {a swing row at exactly 0.33 VDD may be chosen} {
    sizing::misses [sizing_point 5.0 {ss.ratio 0.33}]
} {}

test sizing-margin-missed {a swing row at 0.3299 VDD is refused} {
    sizing::misses [sizing_point 5.0 {ss.ratio 0.3299}]
} {{ss.ratio 0.330 under 0.33}}

test sizing-slow-clock-missed {a point that holds no slow clock is refused} {
    sizing::misses [sizing_point 5.0 {held 0}]
} {{loaded ss under 0.30 VDD with a 0.18 ns clock}}

test sizing-slow-clock-met {a point that holds the floor's clock may be chosen} {
    sizing::misses [sizing_point 5.0 {held 0.18}]
} {}

# the max_transition that a point holds
test sizing-held-all {every slew keeps 0.30 VDD, so the slowest is held} {
    sizing::held {0.30 0.31 0.24 0.32 0.18 0.33}
} 0.30

test sizing-held-just-missed {0.2999 VDD at 0.24 ns holds 0.18 ns} {
    sizing::held {0.30 0.31 0.24 0.2999 0.18 0.30}
} 0.18

test sizing-held-ascending {the same, given from the fastest slew} {
    sizing::held {0.18 0.30 0.24 0.2999 0.30 0.31}
} 0.18

test sizing-held-none {0.2999 VDD at the fastest slew holds none} {
    sizing::held {0.18 0.2999 0.24 0.35 0.30 0.35}
} 0

# the least energy
test sizing-least-ascending {the least energy, given first} {
    lindex [sizing::least [list [list first [sizing_point 4.9]] [list second [sizing_point 5.1]]]] 0
} first

test sizing-least-descending {the least energy, given last} {
    lindex [sizing::least [list [list first [sizing_point 5.1]] [list second [sizing_point 4.9]]]] 0
} second

test sizing-least-refused {a cheaper point under the margin is passed over} {
    lindex [sizing::least [list [list cheap [sizing_point 4.0 {tt.loaded_ratio 0.3299}]] [list kept [sizing_point 5.0]]]] 0
} kept

test sizing-least-none {no point that keeps every row fails} {
    catch {sizing::least [list [list cheap [sizing_point 4.0 {tt.ratio 0.2}]]]} message
    set message
} {sizing: no point keeps every swing row}

# the Pareto front
test sizing-front-ascending {a point beaten on both energy and delay leaves the front, given first} {
    lmap entry [sizing::front [list [list slow [sizing_point 5.1 {delay 320}]] [list fast [sizing_point 5.0 {delay 310}]] \
        [list quick [sizing_point 5.5 {delay 250}]]]] {lindex $entry 0}
} {fast quick}

test sizing-front-descending {the same, given last} {
    lmap entry [sizing::front [list [list quick [sizing_point 5.5 {delay 250}]] [list fast [sizing_point 5.0 {delay 310}]] \
        [list slow [sizing_point 5.1 {delay 320}]]]] {lindex $entry 0}
} {fast quick}

test sizing-front-refused {a point under the margin is never on the front} {
    lmap entry [sizing::front [list [list cheap [sizing_point 4.0 {ss.ratio 0.2 delay 100}]] [list kept [sizing_point 5.0]]]] {lindex $entry 0}
} kept

# the grid
test sizing-grid {the sweep covers the pair, precharge, bias and foot ranges, with the foot no wider than the bias} {
    set points [sizing::grid]
    list [llength $points] [lindex $points 0] [lindex $points end]
} {90 {wn 0.15 wp 0.15 wtail 0.30 wfoot 0.15} {wn 0.30 wp 0.30 wtail 0.60 wfoot 0.50}}

test sizing-wrong-corner {a printout of the swing bench at tt where ss belongs fails} {
    catch {sizing::measure [file join $::sizing_cases corner] dcml_buf_1} message
    string map [list $::sizing_cases CASES] $message
} {sizing: CASES/corner/ss.txt: swing ran at tt, not at ss}

test sizing-plot {one mark for each point, a filled one where it may be chosen, and a ring round the chosen point} {
    set kept {wn 0.30 wp 0.30 wtail 0.50 wfoot 0.15}
    set cheap {wn 0.15 wp 0.15 wtail 0.30 wfoot 0.15}
    set svg [sizing::plot [dict create dcml_buf_1 [list [list $kept [sizing_point 5.0]] [list $cheap [sizing_point 4.0 {tt.ratio 0.2}]]]]]
    list [regexp -all {<circle [^>]*fill="steelblue"} $svg] [regexp -all {<circle [^>]*fill="none" stroke="steelblue"} $svg] \
        [regexp -all {stroke="firebrick"} $svg]
} {1 1 1}

test sizing-report {the report names its run, the chosen point, the front and the plot} {
    set kept {wn 0.30 wp 0.30 wtail 0.50 wfoot 0.15}
    set cheap {wn 0.15 wp 0.15 wtail 0.30 wfoot 0.15}
    set text [sizing::report [dict create dcml_buf_1 [list [list $kept [sizing_point 5.0]] [list $cheap [sizing_point 4.0 {tt.ratio 0.2}]]]] \
        "make sizing" 12 sizing.svg]
    list [string match "*Written by `make sizing` in 12 s.*" $text] \
        [regexp {Least energy: wn0\.30_wp0\.30_tail0\.50_foot0\.15, 5\.00 fJ} $text] \
        [regexp -line {^\| 0\.30 \| 0\.30 \| 0\.50 \| 0\.15 \|.*\| chosen \|$} $text] \
        [regexp -line {^\| 0\.15 \| 0\.15 \| 0\.30 \| 0\.15 \|.*\| tt\.ratio 0\.200 under 0\.33 \|$} $text] \
        [regexp -line {^!\[Energy against delay of every point\]\(sizing\.svg\)$} $text]
} {1 1 1 1 1}

test sizing-slow-clock-short {a printout without one of the slow clocks fails} {
    catch {sizing::measure [file join $::sizing_cases no_edge] dcml_buf_1} message
    string map [list $::sizing_cases CASES] $message
} {sizing: CASES/no_edge/slow_clock.txt printed no swing figure dcml_buf_1_loaded_ratio_zero at edge=400p}

# the area goal
test sizing-area-met {an area at the goal may be chosen} {
    sizing::misses [sizing_point 5.0]
} {}

test sizing-area-over {one site over the goal is refused} {
    sizing::misses [sizing_point 5.0 {area 14.5152}]
} {{area 14.52 over the goal of 12.90 um2}}

test sizing-area-goals {each cell's area goal from the locked limits} {
    list [sizing::area_goal dcml_buf_1] [sizing::area_goal ldcml_buf_1]
} {12.9024 14.5152}

test sizing-area-goal-missing {a cell with no area goal fails} {
    catch {sizing::area_goal dcml_nand9_1} message
    regsub {/\S+limits.toml} $message LIMITS
} {sizing: LIMITS has 0 area goals of dcml_nand9_1, not 1}
