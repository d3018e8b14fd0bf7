namespace import -force tcltest::*

source [file join [file dirname $::ibcel_tests::here] char char.tcl]
ibcel::load_families [file join $::ibcel_tests::here cases families]
set ::char_cases [file join $::ibcel_tests::here cases char]
set ::edges [measure::load [file join $::char_cases edges.txt]]

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# crossings
test cross-inside {a 50 % crossing 10 ps inside the window is found} {
    near [measure::cross $::edges v(a) 0.6 rise 1.49e-9] 1.5e-9
} 1

test cross-past {a 50 % crossing 10 ps before the window opens is not} {
    catch {measure::cross $::edges v(a) 0.6 rise 1.51e-9} message
    set message
} {measure: v(a) does not rise through 0.6 V after 1.51e-09 s}

test cross-unknown-direction {a direction other than rise or fall is refused} {
    catch {measure::cross $::edges v(a) 0.6 up} message
    set message
} {measure: unknown direction 'up'}

test delay-fall {input rising at 1.5 ns, output falling at 2.5 ns} {
    near [measure::delay $::edges v(a) rise v(y) fall 1.2] 1e-9
} 1

test delay-rise {the second edge, found after 3.5 ns} {
    near [measure::delay $::edges v(a) fall v(y) rise 1.2 3.5e-9] 1e-9
} 1

test slew-fall {a falling edge from 80 % to 20 %} {
    near [measure::slew $::edges v(y) fall 1.2] 0.6e-9
} 1

test slew-rise {a rising edge from 20 % to 80 %, after the falling one} {
    near [measure::slew $::edges v(y) rise 1.2 3.5e-9] 0.6e-9
} 1

test charge-trapezoid {the supply charge of the edges, by trapezoids} {
    near [measure::charge $::edges i(vvdd)] -2e-15
} 1

test charge-from {charge from 2.5 ns, half of a sample's interval} {
    near [measure::charge $::edges i(vvdd) 2.5e-9] -1e-15
} 1

test worst-ascending {the larger of two delays, given in rising order} {
    measure::worst {0.1 0.2}
} 0.2

test worst-descending {the larger of two delays, given in falling order} {
    measure::worst {0.2 0.1}
} 0.2

test worst-none {no delay has no worst} {
    catch {measure::worst {}} message
    set message
} {measure: no delay to take the worst of}

# broken ngspice output
test waveform-missing {a missing waveform file fails} {
    catch {measure::load [file join $::char_cases absent.txt]} message
    string match "measure: no waveform *absent.txt; ngspice wrote no output" $message
} 1

test waveform-garbled {a value that is no number fails} {
    catch {measure::load [file join $::char_cases garbled.txt]} message
    string match "measure: *garbled.txt line 3 has 'nan' where a number belongs" $message
} 1

test waveform-short {a line short of a value fails} {
    catch {measure::load [file join $::char_cases short.txt]} message
    string match "measure: *short.txt line 3 has 2 values for 3 vectors" $message
} 1

test waveform-vector {a vector the waveform lacks is named} {
    catch {measure::slew $::edges v(z) fall 1.2} message
    set message
} {measure: the waveform has no vector v(z) (it has time, v(a), v(y), i(vvdd))}

proc leakage_of {log} {
    set folder [file join [file dirname $::ibcel_tests::here] build tests char leakage]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::char_cases $log] [file join $folder ngspice.log]
    set points [list [dict create index 0 state {A 0}] [dict create index 1 state {A 1}]]
    char::leakage [dict create cell probe folder $folder setup [dict create points $points]] 1.2
}

test leakage-states {each state's supply current times VDD, in nW} {
    lmap item [leakage_of leakage_print.txt] {list [lindex $item 0] [format %.4f [lindex $item 1]]}
} {{!A 0.0360} {A 0.0600}}

test leakage-garbled {a supply current that is no number fails} {
    catch {leakage_of leakage_garbled_print.txt} message
    string match "char: ngspice printed '-nan' as the supply current of leakage state 1 *" $message
} 1

# corners from the limits
test corners-read {two corners, with their models and bias} {
    set corners [char::corners [file join $::char_cases limits.toml]]
    list [dict keys $corners] [dict get $corners ss vdd] [dict get $corners ss section] [dict get $corners tt vbias]
} {{tt ss} 1.08 mos_ss 0.7}

test corners-garbled {a line of a corner that cannot be read fails} {
    catch {char::corners [file join $::char_cases limits_garbled.toml]} message
    string match "char: *limits_garbled.toml line 3 cannot be read: 'vdd 1.2'" $message
} 1

test corners-no-bias {a corner without vbias fails} {
    catch {char::corners [file join $::char_cases limits_no_bias.toml]} message
    string match "char: *limits_no_bias.toml line 6 has no vbias: *" $message
} 1

test corner-unknown {an unknown corner is refused with the known ones} {
    catch {char::corner ff} message
    set message
} {char: unknown corner 'ff' (known: tt, ss)}

test functions-of-cells {Liberty functions from the descriptions' Verilog} {
    list [char::functions inv_1] [char::functions dcml_buf_1]
} {{Y !A} {Y {!CLK | A} Y_N {!CLK | A_N}}}

# Liberty tables
test liberty-short-row {a table with a missing point is refused} {
    catch {liberty::table 0 cell_fall delay [dict create index_1 {0.1 0.2} index_2 {0.001 0.002} values {{1 2} {3}}]} message
    set message
} {liberty: cell_fall table has a row of 1 values for 2 index_2 points}

test liberty-missing-rows {a table short of a row is refused} {
    catch {liberty::table 0 cell_fall delay [dict create index_1 {0.1 0.2} index_2 {0.001 0.002} values {{1 2}}]} message
    set message
} {liberty: cell_fall table has 1 rows for 2 index_1 points}

test liberty-no-number {a value that is no number is refused} {
    catch {liberty::table 0 cell_fall delay [dict create index_1 {0.1 0.2} index_2 {0.001 0.002} values {{1 2} {3 x}}]} message
    set message
} {liberty: 'x' is not a number}

# hand check: a plain 5 fF capacitor from charge over swing
test capacitance-hand {charge over swing gives a plain capacitor within 1 %} {
    set corner [char::corners [file join $::char_cases limits.toml]]
    set corner [dict get $corner tt]
    set netlist [file join $::char_cases cap_probe.spice]
    set folder [file join [file dirname $::ibcel_tests::here] build tests char cap_probe]
    set deck [lindex [tables::capacitance cap_probe $corner $netlist {A VDD VSS} $folder A {}] 0]
    sim::prepare [dict get $deck folder] [sim::deck [dict get $deck setup]]
    sim::run [list [list [dict get $deck folder] "cap_probe A capacitance"]] 1
    set measured [char::capacitance $deck]
    list [near [dict get $measured rise] 0.005 0.01] [near [dict get $measured fall] 0.005 0.01]
} {1 1}

test liberty-nan {a value that is not finite is refused} {
    catch {liberty::number nan} message
    set message
} {liberty: 'nan' is not a number}
