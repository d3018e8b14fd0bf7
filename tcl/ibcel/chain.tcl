# Series chains of devices that share their diffusion, such as the bias and
# clock devices under a current-mode gate. A chain of n devices runs from
# one net to another; with f fingers it is drawn f times, each copy mirrored
# against the one before so that neighbouring copies share an end contact.
# Nodes that several copies hold are joined by nested Metal1 bars.

namespace eval ibcel {}

# stages: list of {NAME GATE COUNT}. A name ending in # is numbered
# (NB# gives NB1 to NBcount); any other name is one device.
# Returns a dict: devices (lines), nodes (contact nets, left to right),
# contacts (x of each contact), gates (net -> list of gate x), terminals
# (contact index -> terminal name), width (of each finger), pitch.
proc ibcel::chain {left stages right model width length x0 fingers {mirror 0}} {
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "ibcel: a chain needs a whole number of fingers, got '$fingers'"
    }
    set finger [format %.3f [expr {$width / $fingers}]]
    set pitch [ibcel::template::pitch $finger $length]

    # devices of one copy, left to right, and the nodes between them
    set names {}
    set gates {}
    foreach stage $stages {
        lassign $stage name gate count
        if {![string is integer -strict $count] || $count < 1} {
            error "ibcel: stage $name of a chain needs a count of at least 1, got '$count'"
        }
        if {[string index $name end] eq "#"} {
            set base [string range $name 0 end-1]
            for {set k 1} {$k <= $count} {incr k} {
                lappend names $base$k
                lappend gates $gate
            }
        } elseif {$count == 1} {
            lappend names $name
            lappend gates $gate
        } else {
            error "ibcel: stage $name of a chain has $count devices, so its name must end in #"
        }
    }
    set n [llength $names]
    set nodes [list $left]
    for {set i 1} {$i < $n} {incr i} {
        lappend nodes [expr {$i == $n - 1 ? "FOOT" : "STACK$i"}]
    }
    lappend nodes $right

    # contacts of all copies
    set contacts {}
    set contact_nets {}
    for {set c 0} {$c <= $n * $fingers} {incr c} {
        lappend contacts [format %.3f [expr {$x0 + $c * $pitch}]]
        set copy [expr {min($c / $n, $fingers - 1)}]
        set local [expr {$c - $copy * $n}]
        if {$copy % 2} {set local [expr {$n - $local}]}
        lappend contact_nets [lindex $nodes $local]
    }

    # fingers of each device, by copy
    set lines {}
    set gate_x {}
    set terminals {}
    for {set i 0} {$i < $n} {incr i} {
        set name [lindex $names $i]
        set gate [lindex $gates $i]
        set positions {}
        for {set copy 0} {$copy < $fingers} {incr copy} {
            set index [expr {$copy % 2 ? $copy * $n + $n - 1 - $i : $copy * $n + $i}]
            set x [format %.3f [expr {$x0 + ($index + 0.5) * $pitch}]]
            dict lappend gate_x $gate $x
            set k [expr {$copy + 1}]
            if {![dict exists $terminals $index]} {
                dict set terminals $index $name.$k.left
            }
            dict set terminals [expr {$index + 1}] $name.$k.right
            if {$copy % 2} {
                lappend positions [list $x reversed]
            } else {
                lappend positions $x
            }
        }
        set nets [list [lindex $nodes $i] $gate [lindex $nodes [expr {$i + 1}]]]
        lappend lines "$name $model [list $nets] $width $length [list $positions]"
    }
    set chain [dict create devices [join $lines \n] nodes $contact_nets contacts $contacts \
        gates $gate_x terminals $terminals width $finger pitch $pitch]
    if {$mirror} {
        set chain [mirror_chain $chain $x0]
    }
    return $chain
}

# The same chain drawn right to left from X0, so that its last node comes
# first: positions are reflected, fingers reversed and contacts renamed.
proc ibcel::mirror_chain {chain x0} {
    set contacts [dict get $chain contacts]
    set last [expr {[llength $contacts] - 1}]
    set span [expr {[lindex $contacts end] - $x0}]
    set reflect [list apply {{x0 span x} {format %.3f [expr {2 * $x0 + $span - $x}]}} $x0 $span]
    set lines {}
    foreach line [split [dict get $chain devices] \n] {
        lassign $line name model nets width length positions
        set flipped [lmap finger $positions {
            lassign $finger x flag
            set x [{*}$reflect $x]
            expr {$flag eq "reversed" ? $x : [list $x reversed]}
        }]
        lappend lines "$name $model [list $nets] $width $length [list $flipped]"
    }
    set terminals {}
    dict for {index name} [dict get $chain terminals] {
        set side [expr {[string match *.left $name] ? "right" : "left"}]
        dict set terminals [expr {$last - $index}] [regsub {\.(left|right)$} $name .$side]
    }
    set gates [dict map {net positions} [dict get $chain gates] {
        lmap x $positions {{*}$reflect $x}
    }]
    dict set chain devices [join $lines \n]
    dict set chain nodes [lreverse [dict get $chain nodes]]
    dict set chain contacts [lreverse [lmap x $contacts {{*}$reflect $x}]]
    dict set chain terminals $terminals
    dict set chain gates $gates
    return $chain
}

# Nested bars joining the copies of each node that appears more than once,
# innermost lowest, from height BASE in steps of 0.34 um (a 0.16 um bar and
# M1.b). Nets in SKIP are joined elsewhere. Returns {lines next_height}.
proc ibcel::chain_bars {chain base skip} {
    set nodes [dict get $chain nodes]
    set spans {}
    foreach net [lsort -unique $nodes] {
        if {$net in $skip} continue
        set indices [lsearch -all -exact $nodes $net]
        if {[llength $indices] < 2} continue
        lappend spans [list [expr {[lindex $indices end] - [lindex $indices 0]}] $net $indices]
    }
    set lines {}
    set height $base
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span length net indices
        set names [lmap index $indices {dict get [dict get $chain terminals] $index}]
        lappend lines "bar $net [format %.3f $height] $names"
        set height [expr {$height + 0.34}]
    }
    return [list [join $lines \n] [format %.3f $height]]
}
