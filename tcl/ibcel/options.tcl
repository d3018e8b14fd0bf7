# Option checks. Everything here runs before anything is drawn.

namespace eval ibcel {}

# kinds: width, length, count
proc ibcel::check_value {option kind value} {
    if {![string is double -strict $value]} {
        error "ibcel: $option expects a number, got '$value'"
    }
    switch -- $kind {
        width {
            if {$value < $ibcel::template::width_min - 1e-9} {
                error "ibcel: $option $value um is below the kit's minimum width of $ibcel::template::width_min um"
            }
            check_drawn $option $value
        }
        length {
            if {$value < $ibcel::template::length_min - 1e-9} {
                error "ibcel: $option $value um is below the kit's minimum length of $ibcel::template::length_min um"
            }
            check_drawn $option $value
        }
        count {
            if {![string is integer -strict $value] || $value < 1} {
                error "ibcel: $option must be a whole number of at least 1, got '$value'"
            }
        }
        default {
            error "ibcel: unknown option kind '$kind'"
        }
    }
    return $value
}

# The kit's Magic generator centres a device on the 5 nm grid, so it draws
# an odd multiple of 5 nm 5 nm larger (0.795 um becomes 0.800 um). Sizes are
# therefore whole multiples of 10 nm, which also keeps a finger under 0.3 um
# contacted in the kit's PCells.
proc ibcel::check_drawn {option value} {
    if {![ibcel::template::on_grid $value]} {
        error "ibcel: $option $value um is off the 5 nm grid"
    }
    set steps [expr {$value / 0.01}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "ibcel: $option $value um is an odd multiple of 5 nm, which the kit's generator draws as [format %.3f [expr {$value + 0.005}]] um; use a multiple of 10 nm"
    }
}

# defaults: dict of name {kind value ?follows?}, where FOLLOWS names an
# option whose given value this one takes unless it is given itself;
# given: the arguments after the cell name
proc ibcel::parse_options {cell defaults given} {
    if {[llength $given] % 2} {
        error "ibcel: options of $cell come in pairs, got '$given'"
    }
    set values {}
    dict for {name spec} $defaults {
        dict set values $name [lindex $spec 1]
    }
    set given_names {}
    foreach {option value} $given {
        set name [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $defaults $name]} {
            set known [lmap n [dict keys $defaults] {string cat - $n}]
            if {$known eq ""} {
                error "ibcel: unknown option '$option' for $cell, which takes none"
            }
            error "ibcel: unknown option '$option' for $cell (known: [join $known {, }])"
        }
        dict set values $name $value
        lappend given_names $name
    }

    # an option that follows another takes its given value
    dict for {name spec} $defaults {
        set follows [lindex $spec 2]
        if {$follows eq ""} continue
        if {![dict exists $defaults $follows]} {
            error "ibcel: option -$name of $cell follows -$follows, which $cell does not have"
        }
        if {$name ni $given_names && $follows in $given_names} {
            dict set values $name [dict get $values $follows]
        }
    }
    dict for {name value} $values {
        check_value -$name [lindex [dict get $defaults $name] 0] $value
    }
    return $values
}
