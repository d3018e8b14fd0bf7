# Test family with a stack option and nothing to draw
ibcel::family stack_probe {
    cells {stack_probe_1}
    ports {
        VDD power
        VSS ground
    }
    options {
        stack {count 1}
    }
    sites 2
    devices {}
    wiring {}
}
