# Test families that share diffusion, rightly and wrongly, and whose bias
# pins keep or break the template
ibcel::family net_probe {
    cells {net_probe_1}
    ports {
        VDD power
        VSS ground
    }
    options {}
    sites 4
    devices {
        N1 sg13_lv_nmos {VSS A X} 0.5 0.13 0.6
        N2 sg13_lv_nmos {Z B VSS} 0.5 0.13 1.11
    }
    wiring {}
}

ibcel::family width_probe {
    cells {width_probe_1}
    ports {
        VDD power
        VSS ground
    }
    options {}
    sites 4
    devices {
        N1 sg13_lv_nmos {VSS A X} 0.5 0.13 0.6
        N2 sg13_lv_nmos {X B VSS} 0.3 0.13 1.11
    }
    wiring {}
}

ibcel::family gap_probe {
    cells {gap_probe_1}
    ports {
        VDD power
        VSS ground
    }
    options {}
    sites 5
    devices {
        N1 sg13_lv_nmos {VSS A X} 0.5 0.13 0.6
        N2 sg13_lv_nmos {Z B VSS} 0.5 0.13 1.415
    }
    wiring {}
}

ibcel::family shared_probe {
    cells {shared_probe_1}
    ports {
        VDD power
        VSS ground
    }
    options {}
    sites 4
    devices {
        N1 sg13_lv_nmos {VSS A X} 0.5 0.13 0.6
        N2 sg13_lv_nmos {X B VSS} 0.5 0.13 1.11
    }
    wiring {
        rail VSS N1.left
        rail VSS N2.right
    }
}

ibcel::family bias_metal1 {
    cells {bias_metal1_1}
    ports {
        B bias
        VDD power
        VSS ground
    }
    options {}
    sites 4
    devices {}
    wiring {
        pin B 1.095 1.0 1.305 2.0
    }
}

ibcel::family bias_track {
    cells {bias_track_1}
    ports {
        B bias
        VDD power
        VSS ground
    }
    options {}
    sites 4
    devices {}
    wiring {
        pin B m2 1.0 1.0 1.21 2.0
    }
}

ibcel::family bias_rail {
    cells {bias_rail_1}
    ports {
        B bias
        VDD power
        VSS ground
    }
    options {}
    sites 4
    devices {
        N1 sg13_lv_nmos {B G X} 0.5 0.13 0.6
    }
    wiring {
        rail B N1.left
        pin B m2 1.095 1.0 1.305 2.0
    }
}

ibcel::family input_metal2 {
    cells {input_metal2_1}
    ports {
        B input
        VDD power
        VSS ground
    }
    options {}
    sites 4
    devices {}
    wiring {
        pin B m2 1.095 1.0 1.305 2.0
    }
}

ibcel::family bias_good {
    cells {bias_good_1}
    ports {
        B bias
        VDD power
        VSS ground
    }
    options {}
    sites 4
    devices {}
    wiring {
        pin B m2 1.095 1.0 1.305 2.0
    }
}
