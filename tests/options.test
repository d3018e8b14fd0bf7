namespace import -force tcltest::*

proc plan_error {args} {
    if {[catch {ibcel::plan {*}$args} message]} {
        return $message
    }
    return "no error"
}

# widths
test width-below-minimum {0.149 um is below the kit's minimum} {
    plan_error inv_1 {-wn 0.149}
} {ibcel: -wn 0.149 um is below the kit's minimum width of 0.15 um}

test width-at-minimum {0.15 um is accepted} {
    dict get [ibcel::plan inv_1 {-wn 0.15}] options wn
} 0.15

test width-off-grid {0.152 um is off the 5 nm grid} {
    plan_error inv_1 {-wp 0.152}
} {ibcel: -wp 0.152 um is off the 5 nm grid}

test width-not-number {a width must be a number} {
    plan_error inv_1 {-wn wide}
} {ibcel: -wn expects a number, got 'wide'}

test finger-off-10nm {a 0.155 um finger is an odd multiple of 5 nm} {
    plan_error inv_1 {-wn 0.155}
} {ibcel: -wn 0.155 um is an odd multiple of 5 nm, which the kit's generator draws as 0.160 um; use a multiple of 10 nm}

test finger-on-10nm {a 0.16 um finger is accepted} {
    dict get [ibcel::plan inv_1 {-wn 0.16}] options wn
} 0.16

test width-odd-5nm {0.795 um would be drawn 0.800 um wide} {
    plan_error inv_1 {-wn 0.795}
} {ibcel: -wn 0.795 um is an odd multiple of 5 nm, which the kit's generator draws as 0.800 um; use a multiple of 10 nm}

test length-odd-5nm {0.135 um would be drawn 0.140 um long} {
    plan_error inv_1 {-l 0.135}
} {ibcel: -l 0.135 um is an odd multiple of 5 nm, which the kit's generator draws as 0.140 um; use a multiple of 10 nm}

test length-on-10nm {0.14 um is accepted} {
    dict get [ibcel::plan inv_1 {-l 0.14}] options l
} 0.14

# lengths
test length-below-minimum {0.125 um is below the kit's minimum length} {
    plan_error inv_1 {-l 0.125}
} {ibcel: -l 0.125 um is below the kit's minimum length of 0.13 um}

test length-at-minimum {0.13 um is accepted} {
    dict get [ibcel::plan inv_1 {-l 0.13}] options l
} 0.13

# stack, on a test family
ibcel::load_families [file join $::ibcel_tests::here cases families]

test stack-zero {a stack below 1 is refused} {
    plan_error stack_probe_1 {-stack 0}
} {ibcel: -stack must be a whole number of at least 1, got '0'}

test stack-one {a stack of 1 is accepted} {
    dict get [ibcel::plan stack_probe_1 {-stack 1}] options stack
} 1

test stack-fraction {a stack of 1.5 is refused} {
    plan_error stack_probe_1 {-stack 1.5}
} {ibcel: -stack must be a whole number of at least 1, got '1.5'}

# a default that names another option
test default-follows-option {wfoot follows a given wtail, and keeps its own when given} {
    list [dict get [ibcel::plan dcml_buf_1 {-wtail 0.7}] options wfoot] \
        [dict get [ibcel::plan dcml_buf_1 {-wtail 0.7 -wfoot 0.2}] options wfoot]
} {0.7 0.2}

test default-follows-checked {a followed default is checked like a given width} {
    plan_error dcml_buf_1 {-wtail 0.145}
} {ibcel: -wtail 0.145 um is below the kit's minimum width of 0.15 um}

# names
test unknown-option-current {the current-mode options are named in the order of the description} {
    plan_error dcml_buf_1 {-wbias 0.5}
} {ibcel: unknown option '-wbias' for dcml_buf_1 (known: -wn, -wp, -wtail, -wfoot, -stack, -l)}

test unknown-option {an unknown option names the known ones} {
    plan_error inv_1 {-wx 0.5}
} {ibcel: unknown option '-wx' for inv_1 (known: -wn, -wp, -l)}

test option-without-value {options come in pairs} {
    plan_error inv_1 {-wn}
} {ibcel: options of inv_1 come in pairs, got '-wn'}

test option-on-tap {tap_1 takes no option} {
    plan_error tap_1 {-wn 0.3}
} {ibcel: unknown option '-wn' for tap_1, which takes none}

test unknown-cell {an unknown cell is refused} {
    string match "ibcel: unknown cell 'nand9_1' (known: *inv_1*tap_1*)" [plan_error nand9_1 {}]
} 1

# row fit
test nmos-past-row {0.80 um of NMOS does not fit the row} {
    plan_error inv_1 {-wn 0.8}
} {ibcel: N1 of inv_1 is 0.8 um in 1 finger(s) of 0.800 um; a finger holds at most 0.79 um in the nmos row}

test nmos-fills-row {0.79 um of NMOS fits the row} {
    dict get [lindex [dict get [ibcel::plan inv_1 {-wn 0.79}] devices] 0] y
} 0.375

test pmos-past-row {1.21 um of PMOS does not fit the row} {
    plan_error inv_1 {-wp 1.21}
} {ibcel: P1 of inv_1 is 1.21 um in 1 finger(s) of 1.210 um; a finger holds at most 1.20 um in the pmos row}

test narrow-nmos-dogbone {a 0.16 um NMOS takes the 0.30 um of its contact dogbone under the row top} {
    dict get [lindex [dict get [ibcel::plan inv_1 {-wn 0.16}] devices] 0] y
} 0.865

test pmos-fills-row {1.20 um of PMOS fits the row} {
    dict get [ibcel::plan inv_1 {-wp 1.2}] options wp
} 1.2

# descriptions
test family-unknown-key {a misspelt key in a description is refused} {
    catch {ibcel::family typo_probe {cells {typo_probe_1} ports {} options {} sites 1 devices {} wiring {} wirng {}}} message
    set message
} {ibcel: family typo_probe has unknown key 'wirng'}

test family-missing-key {a description without wiring is refused} {
    catch {ibcel::family typo_probe {cells {typo_probe_1} ports {} options {} sites 1 devices {}}} message
    set message
} {ibcel: family typo_probe has no 'wiring'}

test device-line-garbled {a device line with a missing field is refused} {
    catch {ibcel::device_record inv_1 {N1 sg13_lv_nmos {VSS A Y} 0.74 0.13}} message
    set message
} {ibcel: device line of inv_1 cannot be read: 'N1 sg13_lv_nmos {VSS A Y} 0.74 0.13'}

test device-unknown-model {a device of another model is refused} {
    catch {ibcel::device_record inv_1 {N1 sg13_hv_nmos {VSS A Y} 0.74 0.45 0.72}} message
    set message
} {ibcel: device N1 of inv_1 has unknown model 'sg13_hv_nmos'}

# wiring against the devices
test wiring-wrong-net {a pin on a contact of another net is refused} {
    plan_error wire_probe_1 {}
} {ibcel: wiring of wire_probe_1 puts N1.left, which is on VSS, on Y}

test wiring-unknown-terminal {a wire to a device that does not exist is refused} {
    plan_error terminal_probe_1 {}
} {ibcel: wiring of terminal_probe_1 names unknown terminal 'N2.right'}

test wiring-unknown-operation {an unknown wiring operation is refused} {
    plan_error operation_probe_1 {}
} {ibcel: unknown wiring operation 'via' in operation_probe_1}

test default-follows-missing {an option that follows one the cell lacks is refused} {
    list [catch {ibcel::parse_options probe {wn {width 0.3} wfoot {width 0.15 wtail}} {}} message] $message
} {1 {ibcel: option -wfoot of probe follows -wtail, which probe does not have}}
