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

# data arcs between differential events: A falls from 1.2 V over 1 to 2 ns
# with A_N held, both outputs droop to 1.0 V, then Y falls at 0.8 V/ns, so
# the input pair reaches 0.36 V at 1.3 ns and the output pair at 1.45 ns;
# S and S_N droop together and part by 0.1 V at most
proc differential_wave {} {
    set wave [dict create]
    for {set k 0} {$k <= 40} {incr k} {
        set t [expr {$k * 0.05e-9}]
        set a [expr {$t <= 1e-9 ? 1.2 : 1.2 - 1.2 * ($t - 1e-9) / 1e-9}]
        if {$t <= 0.5e-9} {
            set y 1.2
            set y_n 1.2
        } elseif {$t <= 1e-9} {
            set y [expr {1.2 - 0.2 * ($t - 0.5e-9) / 0.5e-9}]
            set y_n $y
        } else {
            set y [expr {1.0 - 0.8 * ($t - 1e-9) / 1e-9}]
            set y_n 1.0
        }
        set s [expr {$t <= 0.5e-9 ? 1.2 : 1.2 - ($t - 0.5e-9) / 1.5e-9}]
        set s_n [expr {$t <= 0.5e-9 ? 1.2 : $s + 0.1 * ($t - 0.5e-9) / 1.5e-9}]
        foreach name {time v(a) v(a_n) v(y) v(y_n) v(s) v(s_n)} value [list $t $a 1.2 $y $y_n $s $s_n] {
            dict lappend wave $name $value
        }
    }
    return $wave
}

test differential-inside {the output pair reaches 0.30 VDD 10 ps inside the evaluate phase} {
    near [measure::differential [differential_wave] v(a) v(a_n) v(y) v(y_n) 1.2 0.30 0.2e-9 1.46e-9] 0.15e-9
} 1

test differential-late {the output pair reaches 0.30 VDD 10 ps after the evaluate phase} {
    list [catch {measure::differential [differential_wave] v(a) v(a_n) v(y) v(y_n) 1.2 0.30 0.2e-9 1.44e-9} message options] \
        [dict get $options -errorcode] $message
} {1 {MEASURE UNRESOLVED} {measure: v(y_n) - v(y) does not reach 0.36 V by 1.44e-09 s}}

test differential-never {an output pair that droops together never resolves} {
    list [catch {measure::differential [differential_wave] v(a) v(a_n) v(s) v(s_n) 1.2 0.30 0.2e-9 2e-9} message options] \
        [dict get $options -errorcode]
} {1 {MEASURE UNRESOLVED}}

test differential-wrong-sign {an output pair of the wrong sign never resolves} {
    list [catch {measure::differential [differential_wave] v(a) v(a_n) v(y_n) v(y) 1.2 0.30 0.2e-9 2e-9} message options] \
        [dict get $options -errorcode]
} {1 {MEASURE UNRESOLVED}}

test differential-no-input {an input pair that never parts fails as a measurement, not as a miss} {
    list [catch {measure::differential [differential_wave] v(a_n) v(a_n) v(y) v(y_n) 1.2 0.30 0.2e-9 2e-9} message options] \
        [lindex [dict get $options -errorcode] 0]
} {1 NONE}

test data-deck-both-high {the data deck starts with both inputs high, holds the other input and loads both outputs} {
    set corner [dict create name tt vdd 1.2 temp 25 section mos_tt vbias 0.7]
    set decks [tables::clocked dcml_buf_1 [char::timing dcml_buf_1] $corner netlist.spice \
        {A A_N CLK VBIAS Y Y_N VDD VSS} [file join $::ibcel_tests::here .. build tests data]]
    set deck [lsearch -inline -index 1 $decks A_Y_data]
    set setup [dict get $deck setup]
    set sources [dict get $setup sources]
    list [dict get $sources A_N] [dict get $sources A] [dict get $sources CLK] [dict get $setup load] \
        [dict get $deck differential other] [dict get $deck differential other_output]
} {1.2 {pwl(0 1.2 {start + clock_slew / 0.6} 1.2 {start + clock_slew / 0.6 + slew / 0.6} 0)} {pwl(0 0 {start} 0 {start + clock_slew / 0.6} 1.2)} {Y Y_N} A_N Y_N}

test data-deck-text {the deck holds the other input at VDD and a load on each output} {
    set corner [dict create name tt vdd 1.2 temp 25 section mos_tt vbias 0.7]
    set decks [tables::clocked dcml_buf_1 [char::timing dcml_buf_1] $corner netlist.spice \
        {A A_N CLK VBIAS Y Y_N VDD VSS} [file join $::ibcel_tests::here .. build tests data]]
    set text [sim::deck [dict get [lsearch -inline -index 1 $decks A_N_Y_N_data] setup]]
    list [regexp -line {^va a 0 1\.2$} $text] [regexp -all -line {^cload_y(_n)? y(_n)? 0 \{load\}$} $text]
} {1 2}

# a whole data table whose one point never resolves stops the characteriser
proc data_table {output other_output until} {
    set folder [file join $::ibcel_tests::here .. build tests data_table]
    file mkdir $folder
    set path [file join $folder point_0_0.txt]
    set wave [differential_wave]
    dict set wave i(vvdd) [lmap t [dict get $wave time] {expr {0.0}}]
    set names [dict keys $wave]
    set channel [open $path w]
    puts $channel " [join $names]"
    for {set k 0} {$k < [llength [dict get $wave time]]} {incr k} {
        puts $channel [join [lmap name $names {format %.8e [lindex [dict get $wave $name] $k]}]]
    }
    close $channel
    set point [dict create file $path params [dict create start 0.2e-9] load 0.001 slew 0.65]
    set deck [dict create cell dcml_buf_1 name A_Y_data related A output $output edge fall \
        differential [dict create other A_N other_output $other_output until $until] \
        slews {0.65} loads {0.001} setup [dict create corner [dict create name tt] points [list $point]]]
    char::delay_tables $deck 1.2
}

test data-table-resolves {a point that resolves inside the phase gives its delay} {
    near [lindex [dict get [data_table Y Y_N 1.46e-9] delay values] 0 0] 0.15
} 1

test data-table-unresolved {a point inside the limits that never resolves stops the characteriser} {
    catch {data_table S S_N 2e-9} message
    set message
} {char: dcml_buf_1 A_Y_data at tt: the output pair never reaches 0.30 VDD within the evaluate phase at 0.65 ns and 1.0 fF, inside max_transition and max_capacitance}

# limits of a description over the tables' own
set ::clocked_pins [dict create CLK [dict create name CLK max_transition 0.3] \
    A [dict create name A max_transition 0.65] Y [dict create name Y max_capacitance 0.008]]

test limits-applied {a CLK max_transition of 0.24 ns replaces the table's 0.3 ns} {
    dict get [char::limits ldcml_buf_1 $::clocked_pins "CLK max_transition 0.24"] CLK max_transition
} 0.24

test limits-at-table {a limit at the table's own end is taken} {
    dict get [char::limits ldcml_buf_1 $::clocked_pins "Y max_capacitance 0.008"] Y max_capacitance
} 0.008

test limits-past-table {a limit 1 ps past the clock table is refused} {
    catch {char::limits ldcml_buf_1 $::clocked_pins "CLK max_transition 0.301"} message
    set message
} {char: ldcml_buf_1 max_transition of CLK is 0.301, which is not within the characterised 0 to 0.3}

test limits-unknown-pin {a limit on a pin the cell lacks is refused} {
    catch {char::limits ldcml_buf_1 $::clocked_pins "CK max_transition 0.2"} message
    set message
} {char: ldcml_buf_1 has a limit on CK, which is no pin of its Liberty}

test limits-garbled {a limit that is no number is refused} {
    catch {char::limits ldcml_buf_1 $::clocked_pins "CLK max_transition fast"} message
    set message
} {char: ldcml_buf_1 has a limit that cannot be read: 'CLK max_transition fast'}

test limits-wrong-kind {a capacitance limit on an input is refused} {
    catch {char::limits ldcml_buf_1 $::clocked_pins "A max_capacitance 0.005"} message
    set message
} {char: ldcml_buf_1 has a max_capacitance on A, which has no table to bound}

# CMOS arcs of either sense, on either load index
set ::entry_corner [dict create name tt vdd 1.2 temp 25 section mos_tt vbias 0.7]

test combinational-positive {a positive unate arc falls with its input, a negative one rises against it} {
    set decks [tables::combinational inv_1 {combinational A Y positive_unate A Y_N negative_unate} $::entry_corner \
        netlist.spice {A Y Y_N VDD VSS} [file join $::ibcel_tests::here .. build tests entry]]
    lmap deck $decks {
        if {[dict get $deck kind] ne "delay"} continue
        list [dict get $deck output] [dict get $deck edge] [dict get $deck input_edge] [dict get $deck setup sources A]
    }
} {{Y fall fall {pwl(0 1.2 {start} 1.2 {start + slew / 0.6} 0)}} {Y rise rise {pwl(0 0 {start} 0 {start + slew / 0.6} 1.2)}} {Y_N fall rise {pwl(0 0 {start} 0 {start + slew / 0.6} 1.2)}} {Y_N rise fall {pwl(0 1.2 {start} 1.2 {start + slew / 0.6} 0)}}}

test combinational-current-loads {an entry cell takes the current-mode load index and its own template} {
    set deck [lindex [tables::combinational inv_1 {combinational -loads current A Y positive_unate} $::entry_corner \
        netlist.spice {A Y VDD VSS} [file join $::ibcel_tests::here .. build tests entry]] 0]
    list [dict get $deck loads] [dict get $deck template] [lindex [dict get $deck slews] end]
} {{0.001 0.0015 0.002 0.003 0.004 0.006 0.008} delay_entry 2.5074}

test combinational-cmos-loads {a plain CMOS cell keeps the kit's index} {
    set deck [lindex [tables::combinational inv_1 {combinational A Y negative_unate} $::entry_corner \
        netlist.spice {A Y VDD VSS} [file join $::ibcel_tests::here .. build tests entry]] 0]
    list [lindex [dict get $deck loads] end] [dict get $deck template]
} {0.3 delay_cmos}

test combinational-unknown-index {an unknown load index is refused} {
    catch {tables::combinational inv_1 {combinational -loads huge A Y negative_unate} $::entry_corner \
        netlist.spice {A Y VDD VSS} [file join $::ibcel_tests::here .. build tests entry]} message
    set message
} {tables: inv_1 asks for load index 'huge'; the indices are cmos and current}

test combinational-unknown-sense {a non-unate CMOS arc is refused} {
    catch {tables::combinational inv_1 {combinational A Y non_unate} $::entry_corner \
        netlist.spice {A Y VDD VSS} [file join $::ibcel_tests::here .. build tests entry]} message
    set message
} {tables: inv_1 arc A to Y is non_unate; a CMOS arc is negative_unate or positive_unate}

test used-templates {only the templates that an arc names reach the Liberty} {
    set cells [list [dict create name c pins [list [dict create name Y timing [list [dict create template delay_data]]] [dict create name A]]]]
    dict keys [char::used_templates $cells {delay_cmos {1 2} delay_data {3 4} delay_clock {5 6}}]
} delay_data
