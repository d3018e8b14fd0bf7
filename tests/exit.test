namespace import -force tcltest::*

proc exit_message {args} {
    if {[catch {ibcel::plan dr2cmos_1 $args} message]} {
        return $message
    }
    return "no error"
}

# schematic
test exit-devices {the default schematic of dr2cmos_1, device by device} {
    lmap device [dict get [ibcel::plan dr2cmos_1 {}] devices] {
        list [dict get $device name] [dict get $device model] [dict get $device nets] [dict get $device w] [dict get $device l]
    }
} [list \
    {NL1 sg13_lv_nmos {S_N R_N SX} 0.30 0.13} \
    {N1 sg13_lv_nmos {SX A TAIL} 0.30 0.13} \
    {NF sg13_lv_nmos {TAIL CLK VSS} 0.60 0.13} \
    {N2 sg13_lv_nmos {TAIL A_N RX} 0.30 0.13} \
    {NL2 sg13_lv_nmos {RX S_N R_N} 0.30 0.13} \
    {PL1 sg13_lv_pmos {VDD R_N S_N} 0.30 0.13} \
    {PC1 sg13_lv_pmos {S_N CLK VDD} 0.30 0.13} \
    {PC3 sg13_lv_pmos {VDD CLK SX} 0.30 0.13} \
    {PC4 sg13_lv_pmos {RX CLK VDD} 0.30 0.13} \
    {PC2 sg13_lv_pmos {VDD CLK R_N} 0.30 0.13} \
    {PL2 sg13_lv_pmos {R_N S_N VDD} 0.30 0.13} \
    {NS1 sg13_lv_nmos {LATCH S_N STACK} 0.30 0.13} \
    {NS2 sg13_lv_nmos {STACK LATCH_N VSS} 0.30 0.13} \
    {NS3 sg13_lv_nmos {VSS LATCH STACK_N} 0.30 0.13} \
    {NS4 sg13_lv_nmos {STACK_N R_N LATCH_N} 0.30 0.13} \
    {PS1 sg13_lv_pmos {VDD S_N LATCH} 0.30 0.13} \
    {PS2 sg13_lv_pmos {LATCH LATCH_N VDD} 0.30 0.13} \
    {PS3 sg13_lv_pmos {VDD LATCH LATCH_N} 0.30 0.13} \
    {PS4 sg13_lv_pmos {LATCH_N R_N VDD} 0.30 0.13} \
    {NO sg13_lv_nmos {VSS LATCH_N Q} 0.74 0.13} \
    {PO sg13_lv_pmos {VDD LATCH_N Q} 1.12 0.13}]

test exit-nets {the default schematic has exactly these nets} {
    set nets {}
    foreach device [dict get [ibcel::plan dr2cmos_1 {}] devices] {
        lappend nets {*}[dict get $device nets] [dict get $device bulk]
    }
    lsort -unique $nets
} {A A_N CLK LATCH LATCH_N Q RX R_N STACK STACK_N SX S_N TAIL VDD VSS}

test exit-ports {the ports in their order} {
    list {*}[dict get [ibcel::plan dr2cmos_1 {}] ports]
} {A input A_N input CLK clock Q output VDD power VSS ground}

# area
test exit-sites {dr2cmos_1 is eighteen sites wide} {
    dict get [ibcel::plan dr2cmos_1 {}] sites
} 18

# limits
foreach {option most over} {wn 0.30 0.32 wp 0.35 0.36 wsn 0.50 0.52 wsp 0.45 0.46 wqn 0.79 0.80 wqp 1.20 1.21} {
    test exit-$option-wide "-$option over $most um is refused by the layout" {
        exit_message -$option $over
    } "ibcel: geometry of dr2cmos_1 failed: ibcel: -$option $over reaches into the band of the exit layout, which holds at most $most um"

    test exit-$option-kit "-$option under the kit's minimum is refused" {
        exit_message -$option 0.14
    } "ibcel: -$option 0.14 um is below the kit's minimum width of 0.15 um"

    test exit-$option-grid "-$option off the 10 nm grid is refused" {
        exit_message -$option 0.305
    } "ibcel: -$option 0.305 um is an odd multiple of 5 nm, which the kit's generator draws as 0.310 um; use a multiple of 10 nm"
}

foreach option {wn wp wsn wsp} {
    test exit-$option-narrow "-$option under 0.30 um is refused by the layout" {
        exit_message -$option 0.28
    } "ibcel: geometry of dr2cmos_1 failed: ibcel: -$option 0.28 must be at least 0.30 um; the exit layout shares contacts at the pitch of undogboned devices"
}

test exit-output-narrow {the output inverter may be narrower than 0.30 um, with the dogbone's wider pitch} {
    dict get [ibcel::plan dr2cmos_1 {-wqn 0.20 -wqp 0.20}] sites
} 18

test exit-length-short {a length under the kit's minimum is refused} {
    exit_message -l 0.12
} {ibcel: -l 0.12 um is below the kit's minimum length of 0.13 um}

test exit-widest-taken {the widest devices that the layout holds are planned} {
    dict get [ibcel::plan dr2cmos_1 {-wn 0.30 -wp 0.35 -wsn 0.50 -wsp 0.45 -wqn 0.79 -wqp 1.20}] sites
} 18

test exit-unknown-option {an unknown option is refused} {
    exit_message -wfoot 0.30
} {ibcel: unknown option '-wfoot' for dr2cmos_1 (known: -wn, -wp, -wsn, -wsp, -wqn, -wqp, -l)}
