# Test family whose device reaches past the cell side, so drawing fails after the devices are made
ibcel::family side_probe {
    cells {side_probe_1}
    ports {
        A input
        VDD power
        VSS ground
    }
    options {
        wn {width 0.5}
    }
    sites 2
    devices {
        N1 sg13_lv_nmos {VSS A VSS} $wn 0.13 0.2
    }
    wiring {
        pin A 0.3 1.3 0.6 1.6
    }
}

# Test family whose input pin misses every Metal2 track
ibcel::family pin_probe {
    cells {pin_probe_1}
    ports {
        A input
        VDD power
        VSS ground
    }
    options {}
    sites 2
    devices {}
    wiring {
        pin A 0.36 1.3 0.6 1.6
    }
}
