namespace import -force tcltest::*

proc entry_message {args} {
    if {[catch {ibcel::plan cmos2dr_1 $args} message]} {
        return $message
    }
    return "no error"
}

# schematic
test entry-devices {cmos2dr_1 has two inverters, an always-on gate and its two tie devices} {
    lmap device [dict get [ibcel::plan cmos2dr_1 {}] devices] {
        list [dict get $device name] [dict get $device model] [dict get $device nets] [dict get $device w] [dict get $device l]
    }
} {{N2 sg13_lv_nmos {Y X VSS} 0.30 0.13} {N1 sg13_lv_nmos {VSS A X} 0.30 0.13} {NG sg13_lv_nmos {X HI Y_N} 0.30 0.13} {P2 sg13_lv_pmos {Y X VDD} 0.50 0.13} {P1 sg13_lv_pmos {VDD A X} 0.50 0.13} {PG sg13_lv_pmos {X LO Y_N} 0.50 0.13} {NT sg13_lv_nmos {VSS HI LO} 0.30 0.13} {PT sg13_lv_pmos {HI LO VDD} 0.30 0.13}}

test entry-ports {cmos2dr_1 takes A and gives Y and Y_N} {
    list {*}[dict get [ibcel::plan cmos2dr_1 {}] ports]
} {A input Y output Y_N output VDD power VSS ground}

test entry-no-rail-on-gate {no gate of cmos2dr_1 sits on a rail} {
    lmap device [dict get [ibcel::plan cmos2dr_1 {}] devices] {
        expr {[lindex [dict get $device nets] 1] in {VDD VSS} ? [dict get $device name] : [continue]}
    }
} {}

# area
test entry-sites {cmos2dr_1 takes seven sites} {
    list [dict get [ibcel::plan cmos2dr_1 {}] sites] [dict get [ibcel::plan cmos2dr_1 {}] width]
} {7 3.360}

test entry-widest {the widest devices that the entry layout holds are drawn in seven sites} {
    dict get [ibcel::plan cmos2dr_1 {-wn 0.79 -wp 0.57}] sites
} 7

# refusals
test entry-wn-narrow {an NMOS width 10 nm under the layout's 0.30 um is refused} {
    entry_message -wn 0.29
} {ibcel: geometry of cmos2dr_1 failed: ibcel: -wn 0.29 is narrower than a dogbone; the entry layout shares its contacts at the pitch of devices of at least 0.30 um}

test entry-wp-narrow {a PMOS width 10 nm under the layout's 0.30 um is refused} {
    entry_message -wp 0.29
} {ibcel: geometry of cmos2dr_1 failed: ibcel: -wp 0.29 is narrower than a dogbone; the entry layout shares its contacts at the pitch of devices of at least 0.30 um}

test entry-wn-wide {an NMOS width 10 nm past the row is refused} {
    entry_message -wn 0.80
} {ibcel: N2 of cmos2dr_1 is 0.80 um in 1 finger(s) of 0.800 um; a finger holds at most 0.79 um in the nmos row}

test entry-wp-wide {a PMOS width 10 nm past the row over the gate contacts is refused} {
    entry_message -wp 0.58
} {ibcel: geometry of cmos2dr_1 failed: ibcel: -wp 0.58 reaches past the PMOS row over the band of gate contacts; the entry layout holds at most 0.57 um}

test entry-kit-minimum {a width under the kit's minimum is refused before the layout sees it} {
    entry_message -wn 0.14
} {ibcel: -wn 0.14 um is below the kit's minimum width of 0.15 um}

test entry-odd-size {an odd multiple of 5 nm is refused} {
    entry_message -wp 0.505
} {ibcel: -wp 0.505 um is an odd multiple of 5 nm, which the kit's generator draws as 0.510 um; use a multiple of 10 nm}

test entry-short-length {a length under the kit's minimum is refused} {
    entry_message -l 0.12
} {ibcel: -l 0.12 um is below the kit's minimum length of 0.13 um}

test entry-unknown-option {an unknown option is refused} {
    entry_message -wtail 0.5
} {ibcel: unknown option '-wtail' for cmos2dr_1 (known: -wn, -wp, -l)}

# pins
test entry-pin-tracks {A, Y and Y_N each take a Via1 on a Metal2 track, without the contacts' own boxes} {
    set plan [ibcel::plan cmos2dr_1 {}]
    lmap port {A Y Y_N} {
        set shapes {}
        foreach line [dict get $plan wiring] {
            lassign $line operation net x0
            if {$operation eq "pin" && $net eq $port && [string is double -strict $x0]} {
                lappend shapes [lrange $line 2 end]
            }
        }
        ibcel::template::landings [dict get $plan sites] $shapes
    }
} {0.720 0.240 2.160}

# function as the characteriser reads it
test entry-functions {the Verilog lines read as Y = A and Y_N = !A} {
    if {[info commands char::functions] eq ""} {
        source [file join [file dirname $::ibcel_tests::here] char char.tcl]
    }
    char::functions cmos2dr_1
} {Y A Y_N !A}
