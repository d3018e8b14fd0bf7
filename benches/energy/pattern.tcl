#!/usr/bin/env tclsh
# Input data of the energy bench, printed as the comment line and the two
# precharged drivers that benches/energy.sp holds.

set seed 1
set settling {1 0 1 0}
set measured 32
set changes 16

# change flags, shuffled
expr {srand($seed)}
set flags [concat [lrepeat $changes 1] [lrepeat [expr {$measured - $changes}] 0]]
for {set i [expr {[llength $flags] - 1}]} {$i > 0} {incr i -1} {
    set j [expr {int(rand() * ($i + 1))}]
    set swap [lindex $flags $i]
    lset flags $i [lindex $flags $j]
    lset flags $j $swap
}

# data of every cycle
set data $settling
foreach flag $flags {
    lappend data [expr {[lindex $data end] ^ $flag}]
}

# A falls on a 0, A_N on a 1
proc driver {name node data falls_on} {
    set lines [list "$name $node 0 pwl(0 {vdd}"]
    set cycle 0
    foreach value $data {
        if {$value == $falls_on} {
            lappend lines [format {+ {%d*period + launch} {vdd} {%d*period + launch + drop} 0 {%d.5*period + launch} 0 {%d.5*period + launch + lift} {vdd}} \
                $cycle $cycle $cycle $cycle]
        }
        incr cycle
    }
    lset lines end "[lindex $lines end])"
    return [join $lines \n]
}

puts "* data [join $settling {}] to settle, then $changes changes in the $measured measured cycles, placed by a shuffle with seed $seed (benches/energy/pattern.tcl)"
puts [driver va a $data 0]
puts [driver va_n a_n $data 1]
