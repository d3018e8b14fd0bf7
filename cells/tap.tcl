# Well tap: NWell tie in the PMOS half, substrate tie under VSS. The NWell
# tie sits in a hole of the pSD band away from the rows' edges, so that two
# taps meeting corner to corner in flipped rows leave no pSD corner between
# them (pSD.a, pSD.b).
ibcel::family tap {
    cells {tap_1}
    ports {
        VDD power
        VSS ground
    }
    options {}
    sites 2
    devices {}
    bands {
        nwell $ibcel::template::nwell_bottom $ibcel::template::nwell_top
        psd $ibcel::template::psd_bottom 1.88
        psd 2.56 $ibcel::template::psd_top
        psd 0.155 0.515
    }
    wiring {
        tie VDD nwell 0.24 2.06 0.72 2.38
        m1 VDD 0.26 2.08 0.70 3.36
        tie VSS substrate 0.24 0.185 0.72 0.485
    }
}
