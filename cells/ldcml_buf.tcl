# LDCML buffer: the DCML buffer with a minimum PMOS latch across its outputs
ibcel::family ldcml_buf [dict replace [ibcel::family_body dcml_buf] cells {ldcml_buf_1} geometry {
    set layout [ibcel::current_mode::latched $wn $wp $wtail $wfoot $stack $l]
}]
