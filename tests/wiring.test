namespace import -force tcltest::*

source [file join [file dirname $::ibcel_tests::here] studies wiring wiring.tcl]
set ::wiring_cases [file join $::ibcel_tests::here cases wiring]

proc femto {cells cell net} {
    format %.3f [expr {[dict get $cells $cell $net] * 1e15}]
}

test wiring-hand {each net sums the capacitors that touch it, as the case file works out} {
    set cells [wiring::load [file join $::wiring_cases hand.spice]]
    lmap net {Y CLK VDD VSS A} {femto $cells hand $net}
} {0.300 0.500 0.300 0.100 0.000}

test wiring-table {the table lists each net of each cell} {
    wiring::table [wiring::load [file join $::wiring_cases hand.spice]]
} "| cell | net | wiring (fF) |\n|---|---|---|\n| hand | A | 0.000 |\n| hand | CLK | 0.500 |\n| hand | VDD | 0.300 |\n| hand | VSS | 0.100 |\n| hand | Y | 0.300 |"

test wiring-missing {a missing netlist fails} {
    catch {wiring::load [file join $::wiring_cases absent.spice]} message
    string match "wiring: cannot read *absent.spice" $message
} 1

test wiring-garbled {a capacitor line without two nets fails} {
    catch {wiring::load [file join $::wiring_cases garbled.spice]} message
    set message
} "wiring: [file join $::wiring_cases garbled.spice] line 2 cannot be read: 'Cw0 Y 1e-16'"

test wiring-unknown-line {a line of an unknown kind fails} {
    catch {wiring::load [file join $::wiring_cases unknown.spice]} message
    set message
} "wiring: [file join $::wiring_cases unknown.spice] line 2 cannot be read: 'R0 Y VSS 10'"

test wiring-no-subcircuit {a capacitor outside a subcircuit fails} {
    catch {wiring::load [file join $::wiring_cases bare.spice]} message
    set message
} "wiring: [file join $::wiring_cases bare.spice] line 2 cannot be read: 'Cw0 Y VSS 1e-16'"

test wiring-bad-value {a value that is no capacitance fails} {
    catch {wiring::value 1e-16x} message
    set message
} {wiring: '1e-16x' is not a capacitance}
