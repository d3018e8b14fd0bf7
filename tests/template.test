namespace import -force tcltest::*

# Via1 landings on the tracks of a three-site cell
test landing-ends-along-y {0.21 um of Metal1 across the track with 0.29 um along it} {
    ibcel::template::landings 3 {{0.135 1.0 0.345 1.29}}
} 0.240

test landing-too-short {0.005 um short along the track} {
    ibcel::template::landings 3 {{0.135 1.0 0.345 1.285}}
} {}

test landing-too-narrow {0.005 um short across the track} {
    ibcel::template::landings 3 {{0.14 1.0 0.345 1.29}}
} {}

test landing-ends-along-x {0.29 um across the track with 0.21 um along it} {
    ibcel::template::landings 3 {{0.095 1.0 0.385 1.21}}
} 0.240

test landing-ends-along-x-short {0.005 um short across, with the ends along x} {
    ibcel::template::landings 3 {{0.1 1.0 0.385 1.21}}
} {}

test landing-off-track {a wide rectangle between two tracks has none} {
    ibcel::template::landings 3 {{0.36 1.0 0.6 1.5}}
} {}

test landing-two-tracks {a rectangle over two tracks lands on both, left first} {
    ibcel::template::landings 3 {{0.1 1.0 0.9 1.5}}
} {0.240 0.720}

test landing-abutting-shapes {two abutting shapes give a landing that neither gives alone} {
    ibcel::template::landings 3 {{0.845 0.495 1.105 2.835} {1.105 1.3 1.305 1.7}}
} 1.200

test landing-abutting-short {the same tab 0.005 um short of the track's enclosure} {
    ibcel::template::landings 3 {{0.845 0.495 1.105 2.835} {1.105 1.3 1.3 1.7}}
} {}

test landing-gap {shapes 0.005 um apart do not join} {
    ibcel::template::landings 3 {{0.845 0.495 1.1 2.835} {1.105 1.3 1.305 1.7}}
} {}

test covered-order {coverage does not depend on the order of the shapes} {
    list [ibcel::template::covered {0 0 1 1} {{0 0 0.5 1} {0.5 0 1 1}}] \
        [ibcel::template::covered {0 0 1 1} {{0.5 0 1 1} {0 0 0.5 1}}] \
        [ibcel::template::covered {0 0 1 1} {{0.5 0 1 1} {0 0 0.5 0.99}}]
} {1 1 0}

test template-width {three sites are 1.44 um} {
    ibcel::template::width 3
} 1.440

test template-rails {rails are 0.44 um wide, centred on the cell edges} {
    ibcel::template::rails 2
} {{VSS 0.000 -0.220 0.960 0.220} {VDD 0.000 3.140 0.960 3.580}}

test template-bands {the default bands} {
    ibcel::template::bands
} "nwell 1.475 3.75\npsd 1.475 3.36"

# every family's cells are whole sites
foreach cell {inv_1 tap_1} {
    test template-family-sites-$cell "$cell is a whole number of sites" {
        set sites [dict get [ibcel::plan $cell {}] sites]
        expr {[string is integer -strict $sites] && $sites >= 1}
    } 1
}
