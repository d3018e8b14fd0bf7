# ngspice decks of the characteriser and the pool of workers that runs them.
# A deck holds one whole table: its points follow each other in one .control
# block, each stopping once its output has finished the measured edge.

namespace eval sim {
    variable kit_init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    variable models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
}

proc sim::number {value} {
    return [format %.6g $value]
}

# the port order of a subcircuit in an extracted netlist
proc sim::ports {netlist cell} {
    if {![file readable $netlist]} {
        error "sim: no netlist $netlist; run signoff extract first"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "sim: $netlist has no subcircuit $cell"
    }
    return [string trim $ports]
}

# Deck text. setup: dict with corner (vdd temp section vbias), netlist,
# cell, ports, outputs, sources (pin -> a SPICE source value), load (pins),
# save (vectors), and points: list of dicts with params (name -> value),
# stop {vector op level}, window (s), step (s), file, and with also
# {vector op level} an input that must reach its level too; nodeset (pin ->
# level) picks the state of a latch at the operating point. With analysis op,
# each point is an operating point whose supply current is printed.
proc sim::deck {setup} {
    dict with setup {}
    set vdd [dict get $corner vdd]
    set lines [list "* $cell, $title" \
        ".lib $sim::models [dict get $corner section]" \
        ".include $netlist" \
        ".temp [dict get $corner temp]" \
        ".option seed=1"]
    set first [lindex $points 0]
    foreach {name value} [dict get $first params] {
        lappend lines ".param $name=[number $value]"
    }
    lappend lines "vvdd vdd 0 [number $vdd]" "vvss vss 0 0"
    set nodes {}
    foreach port $ports {
        switch -- $port {
            VDD {lappend nodes vdd}
            VSS {lappend nodes vss}
            default {
                set node [string tolower $port]
                lappend nodes $node
                if {$port in $outputs} continue
                if {![dict exists $sources $port]} {
                    error "sim: no source for port $port of $cell"
                }
                lappend lines "v$node $node 0 [dict get $sources $port]"
            }
        }
    }
    lappend lines "xdut [join $nodes] $cell"
    if {[dict exists $setup nodeset]} {
        dict for {pin value} [dict get $setup nodeset] {
            lappend lines ".nodeset v([string tolower $pin])=[number $value]"
        }
    }
    foreach pin $load {
        lappend lines "cload_[string tolower $pin] [string tolower $pin] 0 {load}"
    }
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames"
    set operating [expr {[dict exists $setup analysis] && [dict get $setup analysis] eq "op"}]
    set k 0
    foreach point $points {
        foreach {name value} [dict get $point params] {
            lappend lines "alterparam $name=[number $value]"
        }
        lappend lines "reset"
        if {$operating} {
            lappend lines "op" "echo point $k" "print i(vvdd)" "destroy all"
            incr k
            continue
        }
        lassign [dict get $point stop] vector op level
        if {$vector ne ""} {
            lappend lines "stop when $vector $op [number $level]"
        }
        set window [dict get $point window]
        lappend lines "tran [number [expr {$window / 20000.0}]] [number $window] 0 [number [dict get $point step]]"

        # an input still moving when the output stopped runs on to its edge
        if {[dict exists $point also]} {
            lassign [dict get $point also] vector op level
            set opposite [dict get {< > > <} $op]
            lappend lines "let last = $vector\[length(time) - 1\]" \
                "if last $opposite [number $level]" \
                "delete all" "stop when $vector $op [number $level]" "resume" "end"
        }
        lappend lines "wrdata [dict get $point file] [join $save]"
        lappend lines "delete all" "destroy all"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Run folder of one job: the kit's .spiceinit with one thread, and the deck.
proc sim::prepare {folder text} {
    variable kit_init
    file delete -force $folder
    file mkdir $folder
    if {![file readable $kit_init]} {
        error "sim: no .spiceinit of the kit at $kit_init"
    }
    set channel [open $kit_init]
    set init [read $channel]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts -nonewline $channel $init
    close $channel
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $text
    close $channel
}

# Runs jobs {folder label} with WORKERS ngspice processes at a time. Any
# failure stops the run with the ngspice error; the log of each job is
# left in its folder.
proc sim::run {jobs workers} {
    variable pending
    variable active 0
    variable failure ""
    set pending $jobs
    set ::env(PDK) ihp-sg13g2
    while {[llength $pending] > 0 || $active > 0} {
        while {$active < $workers && [llength $pending] > 0 && $failure eq ""} {
            set job [lindex $pending 0]
            set pending [lrange $pending 1 end]
            start {*}$job
        }
        if {$active > 0} {
            vwait ::sim::active
        }
        if {$failure ne "" && $active == 0} {
            error $failure
        }
        if {$failure ne ""} {
            set pending {}
        }
    }
}

proc sim::start {folder label} {
    variable active
    set here [pwd]
    cd $folder
    set channel [open "|ngspice -b deck.sp 2>@1" r]
    cd $here
    fconfigure $channel -blocking 0
    incr active
    fileevent $channel readable [list sim::collect $channel $folder $label]
}

proc sim::collect {channel folder label} {
    variable active
    variable failure
    variable logs
    append logs($folder) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set log $logs($folder)
    unset logs($folder)
    set path [file join $folder ngspice.log]
    set out [open $path w]
    puts -nonewline $out $log
    close $out
    set errors [regexp -all -line -inline {^.*(Error|error:|ERROR).*$} $log]
    if {$status || [llength $errors] > 0} {
        if {$failure eq ""} {
            set first [expr {[llength $errors] ? [lindex $errors 0] : $message}]
            set failure "sim: ngspice failed on $label: [string trim $first] (log $path)"
        }
    } else {
        puts "char: $label done"
    }
    incr active -1
}
