# DCML buffer: differential pair over a biased, clocked tail, PMOS precharge
ibcel::family dcml_buf {
    cells {dcml_buf_1}
    ports {
        A input
        A_N input
        CLK clock
        VBIAS bias
        Y output
        Y_N output
        VDD power
        VSS ground
    }
    options {
        wn {width 0.15}
        wp {width 0.15}
        wtail {width 0.50}
        wfoot {width 0.15 wtail}
        stack {count 1}
        l {length 0.13}
    }
    geometry {
        set layout [ibcel::current_mode::layout $wn $wp $wtail $wfoot $stack $l]
    }
    sites {[dict get $layout sites]}
    devices {[dict get $layout devices]}
    wiring {[dict get $layout wiring]}
    verilog {
        assign Y = !CLK | A;
        assign Y_N = !CLK | A_N;
    }
    timing {
        clocked CLK VBIAS {A Y} {A_N Y_N}
    }
    limits {
        CLK max_transition 0.24
    }
}
