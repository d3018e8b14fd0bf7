# LDCML buffer: the DCML buffer with a minimum PMOS latch across its outputs
set body [ibcel::family_body dcml_buf]
dict set body cells {ldcml_buf_1}
dict set body options wtail {width 0.60}
dict set body geometry {
    set layout [ibcel::current_mode::latched $wn $wp $wtail $wfoot $stack $l]
}
dict set body limits {
    CLK max_transition 0.18
}
ibcel::family ldcml_buf $body
