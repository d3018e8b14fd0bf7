namespace import -force tcltest::*

ibcel::load_families [file join $::ibcel_tests::here cases families]

proc plan_message {args} {
    if {[catch {ibcel::plan {*}$args} message]} {
        return $message
    }
    return "no error"
}

# bias pins
test bias-on-metal1 {a bias pin on Metal1 is refused} {
    plan_message bias_metal1_1 {}
} {ibcel: bias port B of bias_metal1_1 needs exactly one pin on m2}

test bias-off-track {a bias pin 5 nm off its track is refused} {
    plan_message bias_track_1 {}
} {ibcel: bias pin B of bias_track_1 must be at least 0.20 um of Metal2 centred on a track, got x = 1.0 to 1.21}

test bias-on-rail {a bias net joined to a rail is refused} {
    plan_message bias_rail_1 {}
} {ibcel: bias port B of bias_rail_1 is joined to a rail}

test input-on-metal2 {an input pin on Metal2 is refused} {
    plan_message input_metal2_1 {}
} {ibcel: pin B of input_metal2_1 is a input port and must be on Metal1}

test bias-good {a bias pin centred on its track is taken} {
    lindex [dict get [ibcel::plan bias_good_1 {}] wiring] 0
} {pin B m2 1.095 1.0 1.305 2.0}

# fingers
test finger-split-odd {1.01 um in two fingers would be 0.505 um fingers} {
    plan_message dcml_buf_1 {-wtail 1.01}
} {ibcel: NB1 finger width 0.505 um is an odd multiple of 5 nm, which the kit's generator draws as 0.510 um; use a multiple of 10 nm}

test finger-record {a device line with two fingers keeps both, the second reversed} {
    dict get [ibcel::device_record probe {NB sg13_lv_nmos {TAIL V X} 1.0 0.13 {1.5 {3.0 reversed}}}] fingers
} {{x 1.5 reversed 0} {x 3.0 reversed 1}}

test finger-garbled {a finger that cannot be read is refused} {
    catch {ibcel::device_record probe {NB sg13_lv_nmos {TAIL V X} 1.0 0.13 {1.5 {3.0 upside}}}} message
    set message
} {ibcel: device NB of probe has a finger that cannot be read: '3.0 upside'}

test finger-terminals {the reversed finger's left contact carries the device's right net} {
    set device [ibcel::device_record probe {NB sg13_lv_nmos {TAIL V X} 1.0 0.13 {1.5 {3.0 reversed}}}]
    set terminals [ibcel::device_terminals $device]
    list [dict get $terminals NB.1.left] [dict get $terminals NB.2.left] [dict get $terminals NB.right]
} {TAIL X X}

# wiring operations
proc wiring_message {lines} {
    if {[catch {ibcel::check_wiring probe {} $lines} message]} {
        return $message
    }
    return "no error"
}

test bar-one-terminal {a bar needs two terminals} {
    set device [ibcel::device_record probe {N1 sg13_lv_nmos {A G B} 0.5 0.13 1.0}]
    catch {ibcel::check_wiring probe [list $device] {{bar A 1.5 N1.left}}} message
    set message
} {ibcel: bar of probe needs a height and at least two terminals: 'bar A 1.5 N1.left'}

test link-three-terminals {a link joins exactly two terminals} {
    wiring_message {{link A N1.left N1.right N2.left}}
} {ibcel: link of probe joins exactly two terminals: 'link A N1.left N1.right N2.left'}

test via1-numbers {a Via1 needs two numbers} {
    wiring_message {{via1 A 1.2 1.4 1.6}}
} {ibcel: wiring of probe needs 2 numbers: 'via1 A 1.2 1.4 1.6'}

test via1-wide {a Via1 may lie across} {
    wiring_message {{via1 A 1.2 1.4 wide}}
} {no error}

test m2-off-grid {a Metal2 shape off the 5 nm grid is refused} {
    wiring_message {{m2 A 1.2 1.4 1.602 2.0}}
} {ibcel: wiring of probe has 1.602 um, off the 5 nm grid: 'm2 A 1.2 1.4 1.602 2.0'}

test m2-not-number {a Metal2 shape needs numbers} {
    wiring_message {{m2 A 1.2 low 1.6 2.0}}
} {ibcel: wiring of probe has 'low' where a number belongs: 'm2 A 1.2 low 1.6 2.0'}

test metal2-only-pins {only a pin takes the m2 layer word} {
    wiring_message {{m1 A m2 1.2 1.4 1.6 2.0}}
} {ibcel: wiring of probe names unknown terminal 'm2'}

# geometry
ibcel::family geometry_probe {
    cells {geometry_probe_1}
    ports {
        VDD power
        VSS ground
    }
    options {}
    geometry {
        error "no room"
    }
    sites 2
    devices {}
    wiring {}
}

test geometry-failure {a failing geometry script names its cell} {
    plan_message geometry_probe_1 {}
} {ibcel: geometry of geometry_probe_1 failed: no room}

# current-mode descriptions
test dcml-sites {dcml_buf_1 takes eight sites} {
    dict get [ibcel::plan dcml_buf_1 {}] sites
} 8

test ldcml-sites {ldcml_buf_1 takes nine sites} {
    dict get [ibcel::plan ldcml_buf_1 {}] sites
} 9

test dcml-stacked-devices {the stacked, wide variant has two bias devices in series and 1.0 um of tail} {
    lmap device [dict get [ibcel::plan dcml_buf_1 {-wn 0.6 -wtail 1.0 -stack 2}] devices] {
        if {![string match NB* [dict get $device name]] && [dict get $device name] ne "NF"} continue
        list [dict get $device name] [dict get $device nets] [dict get $device w] [llength [dict get $device fingers]]
    }
} {{NB1 {TAIL VBIAS STACK1} 1.0 2} {NB2 {STACK1 VBIAS FOOT} 1.0 2} {NF {FOOT CLK VSS} 1.0 2}}

test dcml-three-fingers {a tail that needs three fingers is refused with the reason} {
    plan_message dcml_buf_1 {-wtail 1.6}
} {ibcel: geometry of dcml_buf_1 failed: ibcel: -wtail 1.6 needs 3 fingers of NMOS; the current-mode layout draws one or two}

test ldcml-wide-pair {a pair too wide for TAIL under the NMOS row is refused} {
    plan_message ldcml_buf_1 {-wn 0.46}
} {ibcel: geometry of ldcml_buf_1 failed: ibcel: -wn 0.46 leaves no room for TAIL under the NMOS row; the latched layout holds at most 0.45 um}

test ldcml-pair-limit {a 0.45 um pair is drawn} {
    dict get [ibcel::plan ldcml_buf_1 {-wn 0.45}] options wn
} 0.45

test ldcml-two-fingers {a tail of two fingers is refused in the latched layout} {
    plan_message ldcml_buf_1 {-wtail 0.8}
} {ibcel: geometry of ldcml_buf_1 failed: ibcel: -wtail 0.8 needs 2 fingers of NMOS; the latched layout draws one}

test dcml-wide-precharge {a PMOS 10 nm past the limit over the clock bridge is refused, the limit drawn} {
    list [plan_message dcml_buf_1 {-wp 0.77}] [dict get [ibcel::plan dcml_buf_1 {-wp 0.76}] options wp]
} {{ibcel: geometry of dcml_buf_1 failed: ibcel: -wp 0.77 reaches past the PMOS row over the clock bridge; the current-mode layout holds at most 0.76 um} 0.76}

test dcml-wide-precharge-spread {with two tail fingers a PMOS 10 nm past that layout's limit is refused, the limit drawn} {
    list [plan_message dcml_buf_1 {-wtail 1.0 -wp 1.03}] [dict get [ibcel::plan dcml_buf_1 {-wtail 1.0 -wp 1.02}] options wp]
} {{ibcel: geometry of dcml_buf_1 failed: ibcel: -wp 1.03 brings the P1 and P2 gates within 0.18 um of the A contact; the current-mode layout holds at most 1.02 um} 1.02}

test dcml-symmetric {the pair, the precharge devices and the input contacts mirror each other about the middle of the cell} {
    set plan [ibcel::plan dcml_buf_1 {}]
    set middle [expr {[dict get $plan width] / 2.0}]
    set x {}
    foreach device [dict get $plan devices] {
        dict set x [dict get $device name] [dict get $device x]
    }
    foreach line [dict get $plan wiring] {
        if {[lindex $line 0] eq "contact" && [lindex $line 1] in {A A_N}} {
            dict set x [lindex $line 1] [lindex $line 2]
        }
    }
    lmap {left right} {N1 N2 P1 P2 A A_N} {
        format %.3f [expr {[dict get $x $left] + [dict get $x $right] - 2 * $middle}]
    }
} {0.000 0.000 0.000}

test dcml-clock-column {NF's gate lies under the clock bridge of P1 and P2} {
    set plan [ibcel::plan dcml_buf_1 {}]
    foreach device [dict get $plan devices] {
        dict set x [dict get $device name] [dict get $device x]
    }
    expr {[dict get $x NF] >= [dict get $x P1] && [dict get $x NF] <= [dict get $x P2]}
} 1

test dcml-split-foot-sites {a foot of its own contact takes a ninth site} {
    list [dict get [ibcel::plan dcml_buf_1 {-wtail 0.6 -wfoot 0.5}] sites] [dict get [ibcel::plan dcml_buf_1 {-wtail 0.6 -wfoot 0.15}] sites]
} {9 8}

test ldcml-wide-precharge {a latched PMOS 10 nm past the limit is refused, the limit drawn} {
    list [plan_message ldcml_buf_1 {-wp 0.58}] [dict get [ibcel::plan ldcml_buf_1 {-wp 0.57}] options wp]
} {{ibcel: geometry of ldcml_buf_1 failed: ibcel: -wp 0.58 reaches past the PMOS row over the latch gate contacts; the latched layout holds at most 0.57 um} 0.57}

test ldcml-narrow-precharge {a 0.20 um precharge pair takes output contacts of its own beside the latch, linked in Metal1} {
    set plan [ibcel::plan ldcml_buf_1 {-wp 0.20}]
    list [dict get $plan sites] [lsearch -all -inline [dict get $plan wiring] {link Y*}]
} {10 {{link Y_N P1.right P3.left} {link Y P4.right P2.left}}}

test ldcml-shared-precharge {a precharge pair of the latch's width or of 0.30 um and more shares the latch's output contacts} {
    lmap wp {0.15 0.30 0.50} {
        llength [lsearch -all [dict get [ibcel::plan ldcml_buf_1 [list -wp $wp]] wiring] {link Y*}]
    }
} {0 0 0}

test ldcml-strip-height {the latched strip keeps one height at every width, so that narrow latch gates end under the clock bridge} {
    lmap wp {0.15 0.30 0.50} {
        set plan [ibcel::plan ldcml_buf_1 [list -wp $wp]]
        set bottoms {}
        foreach device [dict get $plan devices] {
            if {[string match P* [dict get $device name]]} {lappend bottoms [dict get $device y]}
        }
        lsort -unique $bottoms
    }
} {2.415 2.415 2.415}

# clocked foot
test foot-follows-tail {the clocked foot is 0.15 um, takes a given bias width, and keeps its own where given} {
    lmap options {{} {-wtail 0.6} {-wtail 0.6 -wfoot 0.3}} {
        lmap device [dict get [ibcel::plan dcml_buf_1 $options] devices] {
            if {[dict get $device name] ni {NB1 NF}} continue
            list [dict get $device name] [dict get $device w]
        }
    }
} {{{NB1 0.50} {NF 0.15}} {{NB1 0.6} {NF 0.6}} {{NB1 0.6} {NF 0.3}}}

test foot-latched-default {ldcml_buf_1 takes a 0.60 um bias device over a 0.15 um foot} {
    lmap device [dict get [ibcel::plan ldcml_buf_1 {}] devices] {
        if {[dict get $device name] ni {NB1 NF}} continue
        list [dict get $device name] [dict get $device w]
    }
} {{NB1 0.60} {NF 0.15}}

test foot-limits {a foot just past each width limit is refused with its rule} {
    lmap options {{-wfoot 0.14} {-wfoot 0.155} {-wfoot 0.152}} {plan_message dcml_buf_1 $options}
} {{ibcel: -wfoot 0.14 um is below the kit's minimum width of 0.15 um} {ibcel: -wfoot 0.155 um is an odd multiple of 5 nm, which the kit's generator draws as 0.160 um; use a multiple of 10 nm} {ibcel: -wfoot 0.152 um is off the 5 nm grid}}

test foot-fingers {a foot past the fingers each layout draws is refused, the widest drawn} {
    list [plan_message dcml_buf_1 {-wfoot 1.59}] [dict get [ibcel::plan dcml_buf_1 {-wfoot 1.58}] options wfoot] \
        [plan_message ldcml_buf_1 {-wfoot 0.80}] [dict get [ibcel::plan ldcml_buf_1 {-wfoot 0.79}] options wfoot]
} {{ibcel: geometry of dcml_buf_1 failed: ibcel: -wfoot 1.59 needs 3 fingers of NMOS; the current-mode layout draws one or two} 1.58 {ibcel: geometry of ldcml_buf_1 failed: ibcel: -wfoot 0.80 needs 2 fingers of NMOS; the latched layout draws one} 0.79}

test foot-split-fingers {a foot in two fingers beside a bias device in two} {
    lmap device [dict get [ibcel::plan dcml_buf_1 {-wtail 1.0 -wfoot 0.6}] devices] {
        if {[dict get $device name] ni {NB1 NF}} continue
        list [dict get $device name] [dict get $device w] [llength [dict get $device fingers]]
    }
} {{NB1 1.0 2} {NF 0.6 2}}

test family-body-unknown {a family that is not loaded is named in the error} {
    catch {ibcel::family_body absent_buf} message
    set message
} {ibcel: unknown family 'absent_buf'}

# the library's cell list
test library-cells {the cells of a configuration's library table, in order} {
    ibcel::library_cells [file join $::ibcel_tests::here cases library good.toml]
} {inv_1 tap_1}

test library-cells-committed {the committed configuration lists the drawn cells} {
    ibcel::library_cells [file join [file dirname $::ibcel_tests::here] signoff ibcel.toml]
} {inv_1 tap_1 dcml_buf_1 ldcml_buf_1 cmos2dr_1 dr2cmos_1}

test library-cells-none {a library table without cells fails} {
    catch {ibcel::library_cells [file join $::ibcel_tests::here cases library none.toml]} message
    regsub {/\S+/} $message {} 
} {ibcel: none.toml has no cells list in its [library] table}

test library-cells-garbled {a cell name without quotes fails} {
    catch {ibcel::library_cells [file join $::ibcel_tests::here cases library garbled.toml]} message
    regsub {/\S+/} $message {}
} {ibcel: garbled.toml lists 'tap_1', which is no cell name in quotes}

test library-cells-missing {a configuration that is not there fails} {
    catch {ibcel::library_cells /nonexistent/ibcel.toml} message
    set message
} {ibcel: cannot read /nonexistent/ibcel.toml}

test library-cells-later {the cells line after another list of the table, and not another table's} {
    ibcel::library_cells [file join $::ibcel_tests::here cases library later.toml]
} dcml_buf_1
