# OpenROAD platform of ibcel on the kit's technology LEF

namespace eval ibcel::platform {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable site ibcel_site
    variable site_width 0.48
    variable row_height 3.36

    # The kit's LEF puts Metal2 and Metal4 tracks at x = 0.48 k, but every
    # ibcel pin sits on x = 0.24 + 0.48 k, so the vertical layers are moved
    # by half a pitch. Offsets count from the die origin.
    # LAYER {x_offset x_pitch y_offset y_pitch}
    variable tracks {
        Metal1 {0.24 0.48 0.00 0.42}
        Metal2 {0.24 0.48 0.00 0.42}
        Metal3 {0.24 0.48 0.00 0.42}
        Metal4 {0.24 0.48 0.00 0.42}
        Metal5 {0.24 0.48 0.00 0.42}
    }

    variable corners {
        tt lib/ibcel_tt_1p20V_25C.lib
        ss lib/ibcel_ss_1p08V_125C.lib
    }
    variable rcx_rules ihp-sg13g2/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules
}

proc ibcel::platform::kit_file {path} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "platform: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"
    }
    return [readable [file join $::env(PDK_ROOT) $path]]
}

proc ibcel::platform::readable {path} {
    if {![file readable $path]} {
        error "platform: cannot read $path"
    }
    return $path
}

proc ibcel::platform::tech_lef {} {
    return [kit_file ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef]
}

proc ibcel::platform::rcx_rules {} {
    variable rcx_rules
    return [kit_file $rcx_rules]
}

# technology first, then the site, then the cells
proc ibcel::platform::lefs {} {
    variable root
    set site [readable [file join $root lef ibcel_site.lef]]
    set cells [lsort [glob -nocomplain -directory [file join $root lef] *.lef]]
    set cells [lsearch -all -inline -exact -not $cells $site]
    if {$cells eq ""} {
        error "platform: no cell LEF in [file join $root lef]"
    }
    return [list [tech_lef] $site {*}$cells]
}

proc ibcel::platform::liberty {corner} {
    variable root
    variable corners
    if {![dict exists $corners $corner]} {
        error "platform: no corner '$corner'; the corners are [dict keys $corners]"
    }
    return [readable [file join $root [dict get $corners $corner]]]
}

proc ibcel::platform::track {layer field} {
    variable tracks
    if {![dict exists $tracks $layer]} {
        error "platform: no tracks for $layer"
    }
    set index [lsearch -exact {x_offset x_pitch y_offset y_pitch} $field]
    if {$index < 0} {
        error "platform: no track field '$field'"
    }
    return [lindex [dict get $tracks $layer] $index]
}

proc ibcel::platform::multiple {value step} {
    set steps [expr {$value / $step}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

# What keeps the cells' pins off the Metal2 tracks, as a list of sentences:
# tracks other than the template's, or a core that does not start a whole
# number of sites from the die origin. DIE and CORE are {x0 y0 x1 y1}.
proc ibcel::platform::misalignment {offset pitch die core} {
    variable site_width
    set problems {}
    set have_offset [track Metal2 x_offset]
    set have_pitch [track Metal2 x_pitch]
    if {abs($have_offset - $offset) > 1e-6} {
        lappend problems "Metal2 tracks start at x = $have_offset um, the template's pins at $offset um"
    }
    if {abs($have_pitch - $pitch) > 1e-6} {
        lappend problems "Metal2 tracks are $have_pitch um apart, the template's pins $pitch um"
    }
    set margin [expr {[lindex $core 0] - [lindex $die 0]}]
    if {![multiple $margin $site_width]} {
        lappend problems "the core starts [format %.3f $margin] um from the die origin, not a whole number of $site_width um sites"
    }
    return $problems
}
