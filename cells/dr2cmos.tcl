# Sense-amplifier flip-flop: StrongARM latch on A and A_N, NAND set-reset latch on its outputs, inverter to Q
ibcel::family dr2cmos {
    cells {dr2cmos_1}
    ports {
        A input
        A_N input
        CLK clock
        Q output
        VDD power
        VSS ground
    }
    options {
        wn {width 0.30}
        wp {width 0.30}
        wsn {width 0.30}
        wsp {width 0.30}
        wqn {width 0.74}
        wqp {width 1.12}
        l {length 0.13}
    }
    geometry {
        set layout [ibcel::exit::layout $wn $wp $wsn $wsp $wqn $wqp $l]
    }
    sites {[dict get $layout sites]}
    devices {[dict get $layout devices]}
    wiring {[dict get $layout wiring]}
    verilog {
        reg Q;
        always @(posedge CLK) Q <= A;
    }
    timing {
        flipflop CLK Q {A A_N} {LATCH LATCH_N}
    }
}
