# Series chains of devices that share their diffusion, such as the bias and
# clock devices under a current-mode gate. A chain of n devices runs from
# one net to another; with f fingers it is drawn f times, each copy mirrored
# against the one before so that neighbouring copies share an end contact.
# Nodes that several copies hold are joined by nested Metal1 bars.

namespace eval ibcel {}

# stages: list of {NAME GATE COUNT ?WIDTH?}. A name ending in # is numbered
# (NB# gives NB1 to NBcount); any other name is one device. A stage without
# a width takes WIDTH.
# Returns a dict: devices (lines), nodes (contact nets, left to right),
# contacts (x of each contact), gates (net -> list of gate x), terminals
# (contact index -> terminal name), links (wiring lines that join split
# contacts in Metal1), width (of each finger of WIDTH), pitch (of WIDTH).
proc ibcel::chain {left stages right model width length x0 fingers {mirror 0}} {
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "ibcel: a chain needs a whole number of fingers, got '$fingers'"
    }
    set finger [format %.3f [expr {$width / $fingers}]]
    set pitch [ibcel::template::pitch $finger $length]

    # devices of one copy, left to right, and the nodes between them
    set names {}
    set gates {}
    set widths {}
    foreach stage $stages {
        lassign $stage name gate count size
        if {$size eq ""} {set size $width}
        if {![string is integer -strict $count] || $count < 1} {
            error "ibcel: stage $name of a chain needs a count of at least 1, got '$count'"
        }
        if {[string index $name end] eq "#"} {
            set base [string range $name 0 end-1]
            for {set k 1} {$k <= $count} {incr k} {
                lappend names $base$k
                lappend gates $gate
                lappend widths $size
            }
        } elseif {$count == 1} {
            lappend names $name
            lappend gates $gate
            lappend widths $size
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
    set sizes [lmap size $widths {format %.3f [expr {$size / $fingers}]}]

    # Neighbours of unequal width share a contact only where the narrower
    # one has a dogbone (Gat.d); others get a contact each, one diffusion
    # gap (Act.b) apart, joined by a link.
    set split {}
    for {set i 1} {$i < $n} {incr i} {
        set a [lindex $sizes [expr {$i - 1}]]
        set b [lindex $sizes $i]
        set narrow [expr {min($a, $b)}]
        set wide [expr {max($a, $b)}]
        lappend split [expr {$wide - $narrow > 1e-6 && !($narrow < 0.30 - 1e-9 && $wide >= 0.30 - 1e-9)}]
    }
    set bottom ""
    set shared_unequal 0
    for {set i 1} {$i < $n} {incr i} {
        if {![lindex $split [expr {$i - 1}]] && abs([lindex $sizes $i] - [lindex $sizes [expr {$i - 1}]]) > 1e-6} {
            set shared_unequal 1
        }
    }
    if {$shared_unequal} {
        set high [tcl::mathfunc::max {*}[lmap size $sizes {ibcel::diffusion_height $size}]]
        set bottom [format %.3f [expr {$ibcel::template::nmos_top - $high}]]
        if {$model ne "sg13_lv_nmos"} {
            set bottom $ibcel::template::pmos_bottom
        }
    }

    # contacts and fingers of all copies, left to right
    set contacts [list [format %.3f $x0]]
    set contact_nets [list $left]
    set terminals {}
    set links {}
    set placed [dict create]
    set x $x0
    set previous ""
    for {set copy 0} {$copy < $fingers} {incr copy} {
        for {set k 0} {$k < $n} {incr k} {
            set i [expr {$copy % 2 ? $n - 1 - $k : $k}]
            set before [expr {$copy % 2 ? $i + 1 : $i}]
            set after [expr {$copy % 2 ? $i : $i + 1}]
            if {$previous ne "" && $previous != $i && [lindex $split [expr {min($previous, $i)}]]} {
                set x [expr {$x + 0.51}]
                lappend contacts [format %.3f $x]
                lappend contact_nets [lindex $nodes $before]
            }
            set index [expr {[llength $contacts] - 1}]
            set step [ibcel::template::pitch [lindex $sizes $i] $length]
            set gate_x [format %.3f [expr {$x + $step / 2.0}]]
            set x [expr {$x + $step}]
            lappend contacts [format %.3f $x]
            lappend contact_nets [lindex $nodes $after]
            set name [lindex $names $i]
            set number [expr {$copy + 1}]
            if {![dict exists $terminals $index]} {
                dict set terminals $index $name.$number.left
            }
            dict set terminals [expr {$index + 1}] $name.$number.right
            dict lappend placed $i [expr {$copy % 2 ? [list $gate_x reversed] : $gate_x}]
            set previous $i
        }
    }
    # A link runs along the bottom of the shorter contact, as far as it can
    # keep from whatever crosses over the row.
    set low_top [expr {$ibcel::template::nmos_top - [tcl::mathfunc::min {*}[lmap size $sizes {ibcel::diffusion_height $size}]]}]
    for {set c 1} {$c < [llength $contacts]} {incr c} {
        set a [lindex $contacts [expr {$c - 1}]]
        set b [lindex $contacts $c]
        if {abs($b - $a - 0.51) < 1e-6 && [lindex $contact_nets $c] eq [lindex $contact_nets [expr {$c - 1}]]} {
            set y0 [expr {$low_top + 0.07}]
            lappend links [format "m1 %s %.3f %.3f %.3f %.3f" [lindex $contact_nets $c] [expr {$a - 0.08}] $y0 [expr {$b + 0.08}] [expr {$y0 + 0.16}]]
        }
    }

    # device lines
    set lines {}
    set gate_x {}
    for {set i 0} {$i < $n} {incr i} {
        set positions [dict get $placed $i]
        foreach position $positions {
            dict lappend gate_x [lindex $gates $i] [lindex $position 0]
        }
        set nets [list [lindex $nodes $i] [lindex $gates $i] [lindex $nodes [expr {$i + 1}]]]
        set line "[lindex $names $i] $model [list $nets] [lindex $widths $i] $length [list $positions]"
        if {$bottom ne ""} {
            append line " y $bottom"
        }
        lappend lines $line
    }
    set chain [dict create devices [join $lines \n] nodes $contact_nets contacts $contacts \
        gates $gate_x terminals $terminals links $links width $finger pitch $pitch]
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
        lappend lines [lreplace $line 5 5 $flipped]
    }
    set swap {name {
        set side [expr {[string match *.left $name] ? "right" : "left"}]
        regsub {\.(left|right)$} $name .$side
    }}
    set terminals {}
    dict for {index name} [dict get $chain terminals] {
        dict set terminals [expr {$last - $index}] [apply $swap $name]
    }
    dict set chain links [lmap link [dict get $chain links] {
        lassign $link operation net x0 y0 x1 y1
        format "m1 %s %.3f %s %.3f %s" $net [{*}$reflect $x1] $y0 [{*}$reflect $x0] $y1
    }]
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
# M1.b). Nets in SKIP are joined elsewhere, and a contact beside another of
# its net is joined by a link. Returns {lines next_height}.
proc ibcel::chain_bars {chain base skip} {
    set nodes [dict get $chain nodes]
    set spans {}
    foreach net [lsort -unique $nodes] {
        if {$net in $skip} continue
        set indices {}
        foreach index [lsearch -all -exact $nodes $net] {
            if {$index > 0 && [lindex $nodes [expr {$index - 1}]] eq $net} continue
            lappend indices $index
        }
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
