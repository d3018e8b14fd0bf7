# Test family: an input that is a plain capacitor, for the characteriser
ibcel::family cap_probe {
    cells {cap_probe}
    ports {
        A input
        VDD power
        VSS ground
    }
    options {}
    sites 1
    devices {}
    wiring {}
}
