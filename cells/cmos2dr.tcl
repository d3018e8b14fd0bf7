# Single-rail entry: Y through two inverters, Y_N through one inverter and an always-on transmission gate
ibcel::family cmos2dr {
    cells {cmos2dr_1}
    ports {
        A input
        Y output
        Y_N output
        VDD power
        VSS ground
    }
    options {
        wn {width 0.30}
        wp {width 0.50}
        l {length 0.13}
    }
    geometry {
        set layout [ibcel::entry::layout $wn $wp $l]
    }
    sites {[dict get $layout sites]}
    devices {[dict get $layout devices]}
    wiring {[dict get $layout wiring]}
    verilog {
        assign Y = A;
        assign Y_N = !A;
    }
    timing {
        combinational -loads current A Y positive_unate A Y_N negative_unate
    }
}
