# Well tap: NWell tie under VDD, substrate tie under VSS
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
        psd $ibcel::template::psd_bottom 2.905
        psd 0.155 0.515
    }
    wiring {
        tie VDD nwell 0.24 2.935 0.72 3.255
        tie VSS substrate 0.24 0.185 0.72 0.485
    }
}
