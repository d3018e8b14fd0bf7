namespace import -force tcltest::*

proc chain_error {args} {
    if {[catch {ibcel::chain {*}$args} message]} {
        return $message
    }
    return "no error"
}

# one finger
set ::single [ibcel::chain TAIL {{NB# VBIAS 1} {NF CLK 1}} VSS sg13_lv_nmos 0.5 0.13 1.31 1]

test chain-single-nodes {one finger runs TAIL, FOOT, VSS} {
    dict get $::single nodes
} {TAIL FOOT VSS}

test chain-single-contacts {contacts one pitch apart} {
    dict get $::single contacts
} {1.310 1.820 2.330}

test chain-single-devices {bias device over the clocked foot} {
    dict get $::single devices
} "NB1 sg13_lv_nmos {TAIL VBIAS FOOT} 0.5 0.13 1.565\nNF sg13_lv_nmos {FOOT CLK VSS} 0.5 0.13 2.075"

# two stacked bias devices in two fingers
set ::double [ibcel::chain TAIL {{NB# VBIAS 2} {NF CLK 1}} VSS sg13_lv_nmos 1.0 0.13 1.31 2]

test chain-double-nodes {the second copy is mirrored and shares VSS} {
    dict get $::double nodes
} {TAIL STACK1 FOOT VSS FOOT STACK1 TAIL}

test chain-double-fingers {each device has a finger in each copy, the second reversed} {
    lindex [split [dict get $::double devices] \n] 0
} {NB1 sg13_lv_nmos {TAIL VBIAS STACK1} 1.0 0.13 {1.565 {4.115 reversed}}}

test chain-double-bars {bars nest with the shorter span lower} {
    lindex [ibcel::chain_bars $::double 1.275 {TAIL VSS}] 0
} "bar FOOT 1.275 NB2.1.right NF.2.right\nbar STACK1 1.615 NB1.1.right NB2.2.right"

test chain-bars-next {the next free height follows the last bar} {
    lindex [ibcel::chain_bars $::double 1.275 {TAIL VSS}] 1
} 1.955

test chain-single-no-bars {one finger needs no bar} {
    ibcel::chain_bars $::single 1.275 {TAIL VSS}
} {{} 1.275}

# mirrored
set ::mirrored [ibcel::chain TAIL {{NB# VBIAS 1} {NF CLK 1}} VSS sg13_lv_nmos 0.5 0.13 0.33 1 1]

test chain-mirror-nodes {a mirrored chain starts at VSS} {
    dict get $::mirrored nodes
} {VSS FOOT TAIL}

test chain-mirror-terminals {the first contact is the clock device's physical left} {
    dict get $::mirrored terminals
} {2 NB1.1.right 1 NB1.1.left 0 NF.1.left}

test chain-mirror-gates {gates are reflected in place} {
    dict get $::mirrored gates
} {VBIAS 1.095 CLK 0.585}

# a narrower foot
set ::narrow [ibcel::chain TAIL {{NB# VBIAS 1} {NF CLK 1 0.15}} VSS sg13_lv_nmos 0.5 0.13 1.31 1]

test chain-narrow-shared {a foot under 0.30 um shares FOOT at its dogbone pitch, bottoms aligned} {
    list [dict get $::narrow contacts] [dict get $::narrow devices] [dict get $::narrow links]
} {{1.310 1.820 2.390} {NB1 sg13_lv_nmos {TAIL VBIAS FOOT} 0.5 0.13 1.565 y 0.665
NF sg13_lv_nmos {FOOT CLK VSS} 0.15 0.13 2.105 y 0.665} {}}

set ::split [ibcel::chain TAIL {{NB# VBIAS 1} {NF CLK 1 0.4}} VSS sg13_lv_nmos 0.6 0.13 1.31 1]

test chain-split {a foot of 0.30 um or more and of another width gets its own FOOT contact, linked along the bottom of the shorter contact} {
    list [dict get $::split nodes] [dict get $::split contacts] [dict get $::split gates] [dict get $::split links]
} {{TAIL FOOT FOOT VSS} {1.310 1.820 2.330 2.840} {VBIAS 1.565 CLK 2.585} {{m1 FOOT 1.740 0.835 2.410 0.995}}}

test chain-split-bars {split contacts count once when copies are joined} {
    set chain [ibcel::chain TAIL {{NB# VBIAS 1} {NF CLK 1 0.8}} VSS sg13_lv_nmos 1.2 0.13 1.31 2]
    list [dict get $chain nodes] [lindex [ibcel::chain_bars $chain 1.275 {TAIL VSS}] 0] [dict get $chain links]
} {{TAIL FOOT FOOT VSS FOOT FOOT TAIL} {bar FOOT 1.275 NB1.1.right NF.2.right} {{m1 FOOT 1.740 0.835 2.410 0.995} {m1 FOOT 3.270 0.835 3.940 0.995}}}

test chain-split-mirror {a mirrored split chain keeps its link between the reflected contacts} {
    set chain [ibcel::chain TAIL {{NB# VBIAS 1} {NF CLK 1 0.4}} VSS sg13_lv_nmos 0.6 0.13 0.33 1 1]
    list [dict get $chain nodes] [dict get $chain contacts] [dict get $chain links]
} {{VSS FOOT FOOT TAIL} {0.330 0.840 1.350 1.860} {{m1 FOOT 0.760 0.835 1.430 0.995}}}

# refusals
test chain-stage-count-zero {a stage of no devices is refused} {
    chain_error TAIL {{NB# VBIAS 0}} VSS sg13_lv_nmos 0.5 0.13 1.0 1
} {ibcel: stage NB# of a chain needs a count of at least 1, got '0'}

test chain-stage-unnumbered {a repeated stage needs a numbered name} {
    chain_error TAIL {{NB VBIAS 2}} VSS sg13_lv_nmos 0.5 0.13 1.0 1
} {ibcel: stage NB of a chain has 2 devices, so its name must end in #}

test chain-fingers-garbled {fingers must be a whole number} {
    chain_error TAIL {{NF CLK 1}} VSS sg13_lv_nmos 0.5 0.13 1.0 1.5
} {ibcel: a chain needs a whole number of fingers, got '1.5'}

# Metal2 tracks within reach
test reach-nearest-left {the track nearest to the contact, from the left} {
    ibcel::template::reach 8 1.0 3.0 1.75
} {1.575 1.785 1.680}

test reach-nearest-right {the track nearest to the contact, from the right} {
    ibcel::template::reach 8 1.0 3.0 2.10
} {2.055 2.265 2.160}

test reach-avoids-used {a used track is passed over for the nearest free one} {
    ibcel::template::reach 8 1.0 3.0 2.10 {2.16}
} {1.575 1.785 1.680}

test reach-used-last {a used track is taken when no other fits} {
    ibcel::template::reach 8 2.0 2.3 2.10 {2.16}
} {2.055 2.265 2.160}

test reach-window-edge {a window that ends exactly at the limit fits} {
    ibcel::template::reach 8 1.575 1.785 1.68
} {1.575 1.785 1.680}

test reach-window-short {a window 5 nm short of the limit is refused} {
    catch {ibcel::template::reach 8 1.575 1.78 1.68} message
    set message
} {ibcel: no Metal2 track has a Via1 window within x = 1.575 to 1.780 um}

test reach-wide {a wide window is 0.29 um} {
    ibcel::template::reach 8 1.0 3.0 1.68 {} 1
} {1.535 1.825 1.680}

test sites-for-edge {a shape reaching 3.735 um fits in eight sites} {
    ibcel::template::sites_for 3.735
} 8

test sites-for-past {a shape reaching 3.74 um needs nine} {
    ibcel::template::sites_for 3.74
} 9

test pitch-wide {devices of 0.30 um and more share contacts 0.51 um apart} {
    list [ibcel::template::pitch 0.30 0.13] [ibcel::template::pitch 0.5 0.13]
} {0.510 0.510}

test pitch-dogbone {a device under 0.30 um has its contact 0.03 um further out} {
    list [ibcel::template::pitch 0.29 0.13] [ibcel::template::pitch 0.15 0.13]
} {0.570 0.570}

test fingers-count {fingers needed in each row, just past each limit} {
    list [ibcel::fingers 0.79 nmos] [ibcel::fingers 0.80 nmos] [ibcel::fingers 1.58 nmos] \
        [ibcel::fingers 1.59 nmos] [ibcel::fingers 1.20 pmos] [ibcel::fingers 1.21 pmos]
} {1 2 2 3 1 2}

test chain-bars-order {the node of shorter span takes the lower bar whatever its name} {
    set chain [dict create nodes {A B C B A} terminals {0 T.0 1 T.1 2 T.2 3 T.3 4 T.4}]
    lindex [ibcel::chain_bars $chain 1.0 {}] 0
} "bar B 1.000 T.1 T.3\nbar A 1.340 T.0 T.4"

test chain-bars-order-reversed {the same with the names exchanged} {
    set chain [dict create nodes {B A C A B} terminals {0 T.0 1 T.1 2 T.2 3 T.3 4 T.4}]
    lindex [ibcel::chain_bars $chain 1.0 {}] 0
} "bar A 1.000 T.1 T.3\nbar B 1.340 T.0 T.4"

# pins widened to the Metal1 area rule
test pin-span-enough {a pin of 0.315 um by 0.29 um is kept} {
    ibcel::current_mode::pin_span 1.0 1.315 0.5 2.0
} {1.000 1.315}

test pin-span-right {a short pin grows to the right first} {
    ibcel::current_mode::pin_span 1.0 1.26 0.5 2.0
} {1.000 1.315}

test pin-span-left {a pin with no room on the right grows to the left} {
    ibcel::current_mode::pin_span 1.0 1.26 0.5 1.28
} {0.965 1.280}

test pin-span-no-room {a pin 5 nm short of room on both sides is refused} {
    catch {ibcel::current_mode::pin_span 1.0 1.26 0.975 1.285} message
    set message
} {ibcel: a pin between x = 0.975 and 1.285 um cannot reach 0.09 um2 of Metal1}

test pin-span-room {the same pin with exactly the room it needs} {
    ibcel::current_mode::pin_span 1.0 1.26 0.97 1.285
} {0.970 1.285}
