#!/usr/bin/env tclsh
# Sizing sweep of dcml_buf_1 and ldcml_buf_1 for least energy. Each point
# draws both cells at one set of widths, extracts them and runs the swing,
# energy and delay benches (studies/sizing/point.sh, one core each). The
# least-energy point that keeps every swing row with its margin becomes the
# candidate default of each cell; reports/sizing.md tables every point and
# reports/sizing.svg plots energy against delay.
#
#   tclsh studies/sizing/sweep.tcl REPORT.md

namespace eval sizing {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    # um; a foot no wider than its bias device
    variable pair_widths {0.15 0.20 0.30}
    variable precharge_widths {0.15 0.20 0.30}
    variable tail_widths {0.30 0.40 0.50 0.60}
    variable foot_widths {0.15 0.30 0.50}

    # Swing rows at 10 % over the specification's 0.30 VDD, because
    # mismatch is not simulated yet, and the loaded rows at ss with slow
    # clock edges at the row itself. A point's CLK max_transition is the
    # slowest of these edges (ns, 20 % to 80 %) at which it keeps that row.
    # The floor is what the block's clock trees can be held to: a leaf
    # inv_1 driving eight DCML clock pins gives 0.16 ns at ss.
    variable margin 0.33
    variable slow_clock_floor 0.30
    variable clock_slews {0.30 0.24 0.18}
    variable clock_floor 0.18

    variable cells {dcml_buf_1 ldcml_buf_1}
    variable limits [file join $root signoff ibcel.limits.toml]
}

# The area goal of a cell from the locked limits: the max of its
# [[goal]] with figure CELL.area_um2.
proc sizing::area_goal {cell {path ""}} {
    variable limits
    if {$path eq ""} {
        set path $limits
    }
    if {![file readable $path]} {
        error "sizing: cannot read the limits file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    foreach block [split [regsub -all {\n\[} $text "\n\x01\["] \x01] {
        if {![string match {\[\[goal\]\]*} $block]} continue
        if {[regexp -line "^figure\\s*=\\s*\"$cell\\.area_um2\"\\s*$" $block]} {
            if {![regexp -line {^max\s*=\s*([0-9.]+)\s*$} $block -> value]} {
                error "sizing: the area goal of $cell in $path has no max"
            }
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "sizing: $path has [llength $found] area goals of $cell, not 1"
    }
    return [lindex $found 0]
}

# the bench's edge parameter (0 to 100 %) of a clock slew from 20 % to 80 %
proc sizing::edge {slew} {
    return [format %.0fp [expr {$slew / 0.6 * 1e3}]]
}

proc sizing::grid {} {
    variable pair_widths
    variable precharge_widths
    variable tail_widths
    variable foot_widths
    set points {}
    foreach wn $pair_widths {
        foreach wp $precharge_widths {
            foreach wtail $tail_widths {
                foreach wfoot $foot_widths {
                    if {$wfoot > $wtail + 1e-9} continue
                    lappend points [dict create wn $wn wp $wp wtail $wtail wfoot $wfoot]
                }
            }
        }
    }
    return $points
}

proc sizing::name {point} {
    dict with point {}
    return [format "wn%.2f_wp%.2f_tail%.2f_foot%.2f" $wn $wp $wtail $wfoot]
}

# Figures of one signoff sim printout: lines "BENCH CORNER: name=value, ..."
# (with the swept settings after the corner, "swing ss edge=500p: ...")
# give dict SETTINGS -> BENCH -> name -> value. A value that is no number,
# or a bench run at another corner, fails.
proc sizing::figures {path corner} {
    if {![file readable $path]} {
        error "sizing: no bench printout $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^(\w+) (\w+)((?: \w+=\S+)*): (.*)$} $line -> bench run_corner settings list]} continue
        if {$run_corner ne $corner} {
            error "sizing: $path: $bench ran at $run_corner, not at $corner"
        }
        set settings [string trim $settings]
        foreach item [split $list ,] {
            set item [string trim $item]
            if {![regexp {^(\w+)=(\S+)$} $item -> name value]} {
                error "sizing: $path: cannot read '$item' of $bench"
            }
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "sizing: $path: $bench $name is '$value', not a number"
            }
            dict set result $settings $bench $name $value
        }
    }
    return $result
}

proc sizing::figure {figures bench name path {settings ""}} {
    if {![dict exists $figures $settings $bench $name]} {
        set where [expr {$settings eq "" ? "" : " at $settings"}]
        error "sizing: $path printed no $bench figure $name$where"
    }
    return [dict get $figures $settings $bench $name]
}

# One cell's measurements at one point, from the point's printouts in
# FOLDER: swing rows (the worse data value) at tt and ss, the loaded row at
# ss at each slow clock edge and the CLK max_transition that it holds,
# energy at tt and the evaluate delay at ss.
proc sizing::measure {folder cell} {
    variable clock_slews
    set result {}
    foreach run {tt ss} {
        set path [file join $folder $run.txt]
        set figures [figures $path $run]
        foreach row {ratio loaded_ratio} {
            set zero [figure $figures swing ${cell}_${row}_zero $path]
            set one [figure $figures swing ${cell}_${row}_one $path]
            dict set result $run.$row [expr {min($zero, $one)}]
        }
        if {$run eq "tt"} {
            foreach term {supply clock} {
                dict set result energy.$term [figure $figures energy ${cell}_${term}_fj $path]
            }
            dict set result energy.total [figure $figures energy ${cell}_fj $path]
            dict set result energy.inverter [figure $figures energy inv_1_fj $path]
        }
        if {$run eq "ss"} {
            dict set result delay [figure $figures delay ${cell}_evaluate_ps $path]
        }
    }

    set path [file join $folder slow_clock.txt]
    set figures [figures $path ss]
    set ratios {}
    foreach slew $clock_slews {
        set settings edge=[edge $slew]
        set zero [figure $figures swing ${cell}_loaded_ratio_zero $path $settings]
        set one [figure $figures swing ${cell}_loaded_ratio_one $path $settings]
        dict set result clock.$slew [expr {min($zero, $one)}]
        dict set ratios $slew [expr {min($zero, $one)}]
    }
    dict set result held [held $ratios]
    return $result
}

# The slowest clock slew up to which every slew keeps the loaded row, from
# a dict of slew -> loaded swing; 0 where the fastest misses it already.
proc sizing::held {ratios} {
    variable slow_clock_floor
    set result 0
    foreach slew [lsort -real -increasing [dict keys $ratios]] {
        if {[dict get $ratios $slew] < $slow_clock_floor} break
        set result $slew
    }
    return $result
}

# rows that a point misses, as text; none means the point may be chosen
proc sizing::misses {measured} {
    variable margin
    variable slow_clock_floor
    variable clock_floor
    set result {}
    foreach key {tt.ratio tt.loaded_ratio ss.ratio ss.loaded_ratio} {
        if {[dict get $measured $key] < $margin} {
            lappend result [format "%s %.3f under %.2f" $key [dict get $measured $key] $margin]
        }
    }
    if {[dict get $measured area] > [dict get $measured goal] + 1e-6} {
        lappend result [format "area %.2f over the goal of %.2f um2" [dict get $measured area] [dict get $measured goal]]
    }
    if {[dict get $measured held] < $clock_floor - 1e-9} {
        lappend result [format "loaded ss under %.2f VDD with a %.2f ns clock" $slow_clock_floor $clock_floor]
    }
    return $result
}

# the point of least energy among those with no miss: list of {point measured}
proc sizing::least {entries} {
    set best ""
    foreach entry $entries {
        lassign $entry point measured
        if {[misses $measured] ne ""} continue
        if {$best eq "" || [dict get $measured energy.total] < [dict get [lindex $best 1] energy.total]} {
            set best $entry
        }
    }
    if {$best eq ""} {
        error "sizing: no point keeps every swing row"
    }
    return $best
}

# points with no miss that no other such point beats on both energy and delay
proc sizing::front {entries} {
    set kept [lmap entry $entries {expr {[misses [lindex $entry 1]] eq "" ? $entry : [continue]}}]
    set result {}
    foreach entry $kept {
        set energy [dict get [lindex $entry 1] energy.total]
        set delay [dict get [lindex $entry 1] delay]
        set beaten 0
        foreach other $kept {
            set other_energy [dict get [lindex $other 1] energy.total]
            set other_delay [dict get [lindex $other 1] delay]
            if {$other_energy <= $energy && $other_delay <= $delay && ($other_energy < $energy || $other_delay < $delay)} {
                set beaten 1
                break
            }
        }
        if {!$beaten} {
            lappend result $entry
        }
    }
    return [by_energy $result]
}

proc sizing::by_energy {entries} {
    return [lsort -command {apply {{a b} {
        set x [dict get [lindex $a 1] energy.total]
        set y [dict get [lindex $b 1] energy.total]
        expr {$x < $y ? -1 : $x > $y ? 1 : 0}
    }}} $entries]
}

proc sizing::area {folder cell} {
    set path [file join $folder build lef $cell.lef]
    if {![file readable $path]} {
        error "sizing: no LEF of $cell at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        error "sizing: the LEF of $cell at $path has no SIZE"
    }
    return [expr {$width * $height}]
}

# Runs point.sh for every point, WORKERS at a time, with a progress line
# for each point done. A point that fails stops the sweep.
proc sizing::run {points folder workers} {
    variable here
    variable queue $points
    variable active 0
    variable done 0
    variable failure ""
    variable total [llength $points]
    while {[llength $queue] > 0 || $active > 0} {
        while {$active < $workers && [llength $queue] > 0 && $failure eq ""} {
            set point [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set target [file join $folder [name $point]]
            set channel [open [list | [file join $here point.sh] $target \
                [dict get $point wn] [dict get $point wp] [dict get $point wtail] [dict get $point wfoot] 2>@1] r]
            fconfigure $channel -blocking 0
            incr active
            fileevent $channel readable [list sizing::collect $channel [name $point]]
        }
        vwait sizing::active
        if {$failure ne ""} {
            set queue {}
        }
    }
    if {$failure ne ""} {
        error $failure
    }
}

proc sizing::collect {channel name} {
    variable active
    variable done
    variable failure
    variable total
    variable output
    append output($name) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        if {$failure eq ""} {
            set failure "sizing: point $name failed: [string trim $output($name)]"
        }
    } else {
        incr done
        puts "sizing: $name done, $done of $total"
    }
    unset output($name)
    incr active -1
}

proc sizing::report {results command seconds picture} {
    variable margin
    variable slow_clock_floor
    variable clock_slews
    variable clock_floor
    set slews [lsort -real -decreasing $clock_slews]
    set lines [list "# Sizing sweep" "" \
        "Written by `$command` in $seconds s. Each point draws dcml_buf_1 and ldcml_buf_1 with the generator at the widths given (um, length 0.13, one bias device), extracts them with signoff and runs `benches/swing.sp` at tt and ss, `benches/energy.sp` at tt and `studies/sizing/delay.sp` at ss. The swing bench then runs again at ss with slower clock edges of [join $slews {, }] ns from 20 % to 80 % (0.30 ns is CLK's max_transition today), and the CLK max_transition that a point holds is the slowest of these edges up to which its loaded row keeps [format %.2f $slow_clock_floor] VDD. Swing figures are the worse of the two data values, over VDD. A point may be chosen when every swing row keeps [format %.2f $margin] VDD at tt and ss with the bench's own edge, it holds a max_transition of at least [format %.2f $clock_floor] ns and its area meets the cell's goal in the specification; the others are marked with what they miss. Energy is per stage and cycle at tt (fJ), and the delay is CLK rising to the falling output at 2 fF at ss (ps)." ""]
    dict for {cell entries} $results {
        lassign [least $entries] chosen measured
        set chosen_name [name $chosen]
        lappend lines "## $cell" "" \
            [format "Least energy: %s, %.2f fJ per stage (%.2f from the supply and %.2f from the clock), %.2f times the inv_1 chain, holding a CLK max_transition of %.2f ns." \
                $chosen_name [dict get $measured energy.total] [dict get $measured energy.supply] \
                [dict get $measured energy.clock] [expr {[dict get $measured energy.total] / [dict get $measured energy.inverter]}] \
                [dict get $measured held]] ""
        lappend lines "Pareto front of energy and delay among the points that may be chosen:" "" \
            "| point | energy (fJ) | delay (ps) | area (um2) |" "|---|---:|---:|---:|"
        foreach item [front $entries] {
            lassign $item point front_measured
            lappend lines [format "| %s | %.2f | %.1f | %.2f |" [name $point] [dict get $front_measured energy.total] \
                [dict get $front_measured delay] [dict get $front_measured area]]
        }
        lappend lines "" "| wn | wp | tail | foot | area (um2) | supply | clock | energy | / inv_1 | swing tt | loaded tt | swing ss | loaded ss | [join [lmap slew $slews {format "loaded ss, %.2f ns clock" $slew}] { | }] | max_transition (ns) | delay ss (ps) | misses |" \
            "|[string repeat ---:| [expr {15 + [llength $slews]}]]---|"
        foreach entry [by_energy $entries] {
            lassign $entry point values
            set missed [misses $values]
            set clocks [join [lmap slew $slews {format %.3f [dict get $values clock.$slew]}] { | }]
            lappend lines [format "| %.2f | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f | %.3f | %.3f | %.3f | %.3f | %s | %s | %.1f | %s |" \
                [dict get $point wn] [dict get $point wp] [dict get $point wtail] [dict get $point wfoot] [dict get $values area] \
                [dict get $values energy.supply] [dict get $values energy.clock] [dict get $values energy.total] \
                [expr {[dict get $values energy.total] / [dict get $values energy.inverter]}] \
                [dict get $values tt.ratio] [dict get $values tt.loaded_ratio] [dict get $values ss.ratio] [dict get $values ss.loaded_ratio] \
                $clocks [expr {[dict get $values held] > 0 ? [format %.2f [dict get $values held]] : "under [format %.2f [lindex $slews end]]"}] \
                [dict get $values delay] [expr {[name $point] eq $chosen_name ? "chosen" : [join $missed {; }]}]]
        }
        lappend lines ""
    }
    lappend lines "!\[Energy against delay of every point\]($picture)"
    return [join $lines \n]\n
}

# Energy against delay of every point, one panel per cell, as SVG: a
# point that may be chosen is filled, one that misses a row is hollow, and
# the chosen point is ringed.
proc sizing::plot {results} {
    set width 360
    set height 300
    set margin 50
    set panels [dict size $results]
    set lines [list "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"[expr {$panels * $width}]\" height=\"$height\" font-family=\"sans-serif\" font-size=\"11\">" \
        "<rect width=\"100%\" height=\"100%\" fill=\"white\"/>"]
    set panel 0
    dict for {cell entries} $results {
        set energies [lmap entry $entries {dict get [lindex $entry 1] energy.total}]
        set delays [lmap entry $entries {dict get [lindex $entry 1] delay}]
        set e0 [expr {floor([tcl::mathfunc::min {*}$energies])}]
        set e1 [expr {ceil([tcl::mathfunc::max {*}$energies])}]
        set d0 [expr {50 * floor([tcl::mathfunc::min {*}$delays] / 50)}]
        set d1 [expr {50 * ceil([tcl::mathfunc::max {*}$delays] / 50)}]
        if {$e1 <= $e0} {set e1 [expr {$e0 + 1}]}
        if {$d1 <= $d0} {set d1 [expr {$d0 + 50}]}
        set left [expr {$panel * $width + $margin}]
        set right [expr {($panel + 1) * $width - 15}]
        set top 30
        set bottom [expr {$height - $margin}]
        lappend lines "<text x=\"[expr {($left + $right) / 2}]\" y=\"18\" text-anchor=\"middle\" font-size=\"13\">$cell</text>" \
            "<rect x=\"$left\" y=\"$top\" width=\"[expr {$right - $left}]\" height=\"[expr {$bottom - $top}]\" fill=\"none\" stroke=\"black\"/>" \
            "<text x=\"[expr {($left + $right) / 2}]\" y=\"[expr {$height - 12}]\" text-anchor=\"middle\">energy per stage at tt (fJ), $e0 to $e1</text>" \
            "<text x=\"[expr {$left - 8}]\" y=\"[expr {($top + $bottom) / 2}]\" text-anchor=\"middle\" transform=\"rotate(-90 [expr {$left - 8}] [expr {($top + $bottom) / 2}])\">delay at 2 fF at ss (ps), $d0 to $d1</text>"
        lassign [least $entries] chosen
        foreach entry $entries energy $energies delay $delays {
            set x [format %.1f [expr {$left + ($energy - $e0) / ($e1 - $e0) * ($right - $left)}]]
            set y [format %.1f [expr {$bottom - ($delay - $d0) / ($d1 - $d0) * ($bottom - $top)}]]
            set fill [expr {[misses [lindex $entry 1]] eq "" ? "steelblue" : "none"}]
            lappend lines "<circle cx=\"$x\" cy=\"$y\" r=\"3\" fill=\"$fill\" stroke=\"steelblue\"><title>[name [lindex $entry 0]]</title></circle>"
            if {[lindex $entry 0] eq $chosen} {
                lappend lines "<circle cx=\"$x\" cy=\"$y\" r=\"7\" fill=\"none\" stroke=\"firebrick\" stroke-width=\"2\"/>"
            }
        }
        incr panel
    }
    lappend lines "</svg>"
    return [join $lines \n]\n
}

proc sizing::main {arguments} {
    variable root
    variable cells
    if {[llength $arguments] != 1 || [file extension [lindex $arguments 0]] ne ".md"} {
        error "usage: tclsh studies/sizing/sweep.tcl REPORT.md (the plot goes beside it as REPORT.svg)"
    }
    set output [lindex $arguments 0]
    if {[catch {exec nproc} workers] || ![string is integer -strict $workers] || $workers < 1} {
        error "sizing: nproc gave no count of cores"
    }
    set started [clock seconds]
    set folder [file join $root build sizing]
    set points [grid]
    puts "sizing: [llength $points] points on $workers workers"
    run $points $folder $workers
    set results {}
    foreach cell $cells {
        set entries {}
        foreach point $points {
            set target [file join $folder [name $point]]
            set measured [measure $target $cell]
            dict set measured area [area $target $cell]
            dict set measured goal [area_goal $cell]
            lappend entries [list $point $measured]
        }
        dict set results $cell $entries
    }
    set picture [file rootname $output].svg
    set text [report $results "make sizing" [expr {[clock seconds] - $started}] [file tail $picture]]
    foreach {path content} [list $output $text $picture [plot $results]] {
        set channel [open $path.part w]
        puts -nonewline $channel $content
        close $channel
        file rename -force $path.part $path
    }
    foreach cell $cells {
        lassign [least [dict get $results $cell]] chosen measured
        puts [format "sizing: %s least energy at %s, %.2f fJ" $cell [name $chosen] [dict get $measured energy.total]]
    }
    puts "sizing: report written to $output in [expr {[clock seconds] - $started}] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
