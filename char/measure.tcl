# Measurements on the waveforms that ngspice writes with wrdata (one time
# column, a header of vector names). Times are in seconds and voltages in
# volts; every measurement either returns a number or raises an error.

namespace eval measure {}

# a plain finite number; Tcl takes nan and inf as doubles too
proc measure::finite {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# NAMES as ngspice printed them ("name = number"), each exactly once and
# finite; WHO leads the error message
proc measure::printed {log names who} {
    set result {}
    foreach name $names {
        set found [regexp -all -line -inline "^$name\\s*=\\s*(\\S+)" $log]
        if {[llength $found] != 2} {
            error "$who: the log prints [expr {[llength $found] / 2}] values of $name, not one"
        }
        set value [lindex $found 1]
        if {![finite $value]} {
            error "$who: the log gives '$value' for $name"
        }
        dict set result $name $value
    }
    return $result
}

# waveform file -> dict of vector name -> list of values, time under "time"
proc measure::load {path} {
    if {![file readable $path]} {
        error "measure: no waveform $path; ngspice wrote no output"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [lindex $lines 0]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        error "measure: $path has no header of vector names"
    }
    set wave [dict create]
    foreach name $names {
        dict set wave $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $names]} {
            error "measure: $path line $number has [llength $line] values for [llength $names] vectors"
        }
        foreach name $names value $line {
            if {![finite $value]} {
                error "measure: $path line $number has '$value' where a number belongs"
            }
            dict lappend wave $name $value
        }
    }
    if {[llength [dict get $wave time]] < 2} {
        error "measure: $path holds fewer than two points"
    }
    return $wave
}

proc measure::vector {wave name} {
    if {![dict exists $wave $name]} {
        error "measure: the waveform has no vector $name (it has [join [dict keys $wave] {, }])"
    }
    return [dict get $wave $name]
}

# First time after FROM at which NAME crosses LEVEL in DIRECTION (rise or
# fall), interpolated between samples.
proc measure::cross {wave name level direction {from 0.0}} {
    set times [vector $wave time]
    set values [vector $wave $name]
    if {$direction ni {rise fall}} {
        error "measure: unknown direction '$direction'"
    }
    set count [llength $times]
    for {set k 1} {$k < $count} {incr k} {
        set t1 [lindex $times $k]
        if {$t1 < $from} continue
        set t0 [lindex $times [expr {$k - 1}]]
        set v0 [lindex $values [expr {$k - 1}]]
        set v1 [lindex $values $k]
        if {($direction eq "rise" && $v0 < $level && $v1 >= $level) ||
            ($direction eq "fall" && $v0 > $level && $v1 <= $level)} {
            set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$t >= $from} {
                return $t
            }
        }
    }
    error "measure: $name does not $direction through [format %.4g $level] V after [format %.4g $from] s"
}

# 50 % of the swing from input to output; negative when the output leads
proc measure::delay {wave input input_edge output output_edge vdd {from 0.0}} {
    set start [cross $wave $input [expr {0.5 * $vdd}] $input_edge $from]
    set end [cross $wave $output [expr {0.5 * $vdd}] $output_edge $from]
    return [expr {$end - $start}]
}

# 20 % to 80 % of the swing, on the edge that starts after FROM
proc measure::slew {wave name edge vdd {from 0.0}} {
    if {$edge eq "rise"} {
        set first [cross $wave $name [expr {0.2 * $vdd}] rise $from]
        set second [cross $wave $name [expr {0.8 * $vdd}] rise $first]
    } else {
        set first [cross $wave $name [expr {0.8 * $vdd}] fall $from]
        set second [cross $wave $name [expr {0.2 * $vdd}] fall $first]
    }
    return [expr {$second - $first}]
}

# charge that flows through NAME (a current) from FROM to the last sample
proc measure::charge {wave name {from 0.0}} {
    set times [vector $wave time]
    set values [vector $wave $name]
    set total 0.0
    set count [llength $times]
    for {set k 1} {$k < $count} {incr k} {
        set t0 [lindex $times [expr {$k - 1}]]
        set t1 [lindex $times $k]
        if {$t1 <= $from} continue
        set i0 [lindex $values [expr {$k - 1}]]
        set i1 [lindex $values $k]
        if {$t0 < $from} {
            set i0 [expr {$i0 + ($i1 - $i0) * ($from - $t0) / ($t1 - $t0)}]
            set t0 $from
        }
        set total [expr {$total + 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
    }
    return $total
}

# the largest of several delays, as STA takes the slowest side state
proc measure::worst {values} {
    if {$values eq ""} {
        error "measure: no delay to take the worst of"
    }
    return [tcl::mathfunc::max {*}$values]
}

# PLUS minus MINUS as a waveform of its own, under the name difference
proc measure::difference {wave plus minus} {
    set result [dict create time [vector $wave time] difference \
        [lmap a [vector $wave $plus] b [vector $wave $minus] {expr {$a - $b}}]]
    return $result
}

# Data arc between differential events: from the time the input pair's
# difference (OTHER minus INPUT) rises through FRACTION of VDD to the time
# the output pair's (OTHER_OUTPUT minus OUTPUT) does, both after FROM. An
# output pair that gets there after UNTIL, or never, has not resolved in
# its evaluate phase, which raises the error code MEASURE UNRESOLVED.
proc measure::differential {wave input other output other_output vdd fraction from until} {
    set level [expr {$fraction * $vdd}]
    set start [cross [difference $wave $other $input] difference $level rise $from]
    set outputs [difference $wave $other_output $output]
    if {[catch {cross $outputs difference $level rise $from} end] || $end > $until} {
        return -code error -errorcode {MEASURE UNRESOLVED} \
            "measure: $other_output - $output does not reach [format %.4g $level] V by [format %.4g $until] s"
    }
    return [expr {$end - $start}]
}
