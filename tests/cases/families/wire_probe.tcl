# Test families whose wiring contradicts their devices
ibcel::family wire_probe {
    cells {wire_probe_1}
    ports {
        A input
        Y output
        VDD power
        VSS ground
    }
    options {}
    sites 3
    devices {
        N1 sg13_lv_nmos {VSS A Y} 0.74 0.13 0.72
    }
    wiring {
        rail VSS N1.left
        pin Y N1.left
    }
}

ibcel::family terminal_probe {
    cells {terminal_probe_1}
    ports {
        VDD power
        VSS ground
    }
    options {}
    sites 3
    devices {
        N1 sg13_lv_nmos {VSS A Y} 0.74 0.13 0.72
    }
    wiring {
        strap Y N1.right N2.right
    }
}

ibcel::family operation_probe {
    cells {operation_probe_1}
    ports {
        VDD power
        VSS ground
    }
    options {}
    sites 3
    devices {}
    wiring {
        via VDD 0.2 0.2
    }
}
