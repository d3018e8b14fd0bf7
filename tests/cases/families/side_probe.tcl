# Test family whose device keeps 0.115 um from the cell side at the default
# length and reaches within 0.08 um at 0.2 um, so drawing then fails after
# the devices are made
ibcel::family side_probe {
    cells {side_probe_1}
    ports {
        A input
        VDD power
        VSS ground
    }
    options {
        l {length 0.13}
    }
    sites 3
    devices {
        N1 sg13_lv_nmos {VSS A VSS} 0.5 $l 0.52
    }
    wiring {
        pin A 0.13 1.32 0.62 1.62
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
