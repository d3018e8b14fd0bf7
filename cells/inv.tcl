# CMOS inverter
ibcel::family inv {
    cells {inv_1}
    ports {
        A input
        Y output
        VDD power
        VSS ground
    }
    options {
        wn {width 0.74}
        wp {width 1.12}
        l {length 0.13}
    }
    sites 3
    devices {
        N1 sg13_lv_nmos {VSS A Y} $wn $l 0.72
        P1 sg13_lv_pmos {VDD A Y} $wp $l 0.72
    }
    wiring {
        rail VSS N1.left
        rail VDD P1.left
        strap Y N1.right P1.right
        gates A N1 P1
        contact A 0.49 1.47
        poly A 0.6 1.32 0.72 1.62
        pin A 0.13 1.32 0.62 1.62
        pin Y N1.right P1.right
        pin Y 1.105 1.3 1.305 1.7
    }
    verilog {
        not (Y, A);
    }
    timing {
        combinational A Y negative_unate
    }
}
