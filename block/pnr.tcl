# Pipeline block in plain OpenROAD: openroad -exit -no_init block/pnr.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root platform ibcel platform.tcl]
source [file join $root block floorplan.tcl]
source [file join $root tcl ibcel template.tcl]

set output [file join $root build block]
file mkdir $output
set started [clock milliseconds]

proc step {text} {
    set seconds [expr {([clock milliseconds] - $::started) / 1000.0}]
    puts [format "pnr: %6.1f s  %s" $seconds $text]
}

proc um {value} {
    return [expr {round($value * [[ord::get_db_block] getDbUnitsPerMicron])}]
}

set_thread_count [exec nproc]
step "threads [exec nproc]"

# views
foreach lef [ibcel::platform::lefs] {
    read_lef $lef
}
define_corners {*}[dict keys $ibcel::platform::corners]
foreach corner [dict keys $ibcel::platform::corners] {
    read_liberty -corner $corner [ibcel::platform::liberty $corner]
}
read_verilog [ibcel::platform::readable [file join $root block pipeline.v]]
link_design pipeline
step "read [llength [ibcel::platform::lefs]] LEF files, Liberty of [dict keys $ibcel::platform::corners], block/pipeline.v"

# floorplan
set site_width $ibcel::platform::site_width
set row_height $ibcel::platform::row_height
set die [floorplan::die $site_width $row_height]
set core [floorplan::core $site_width $row_height]
set problems [ibcel::platform::misalignment $ibcel::template::track_offset $ibcel::template::track_pitch $die $core]
if {$problems ne ""} {
    error "pnr: [join $problems {; }]"
}
initialize_floorplan -die_area $die -core_area $core -site $ibcel::platform::site
set rows [lsort -command {apply {{a b} {expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} \
    [[ord::get_db_block] getRows]]
if {[llength $rows] != $floorplan::row_count} {
    error "pnr: the floorplan made [llength $rows] rows, not $floorplan::row_count"
}
step "floorplan: die $die, core $core, [llength $rows] rows"

# tracks
foreach layer [[ord::get_db_tech] getLayers] {
    if {[$layer getType] ne "ROUTING"} {
        continue
    }
    set name [$layer getName]
    if {[dict exists $ibcel::platform::tracks $name]} {
        lassign [dict get $ibcel::platform::tracks $name] x_offset x_pitch y_offset y_pitch
        make_tracks $name -x_offset $x_offset -x_pitch $x_pitch -y_offset $y_offset -y_pitch $y_pitch
    } else {
        make_tracks $name
    }
}
step "tracks: Metal2 at x = [ibcel::platform::track Metal2 x_offset] + [ibcel::platform::track Metal2 x_pitch] k"

# supplies
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# Placement by script, a lane to a row with its cells abutted. tapcell's
# checkerboard leaves the odd rows of a core this narrow without a tap, so
# the floorplan places the taps too.
set block [ord::get_db_block]
set tap_master [[ord::get_db] findMaster $floorplan::tap_cell]
if {$tap_master eq "NULL"} {
    error "pnr: no LEF macro $floorplan::tap_cell"
}
set sites [dict create]
foreach inst [$block getInsts] {
    dict set sites [$inst getName] [expr {[[$inst getMaster] getWidth] / [um $site_width]}]
}
set placed 0
set row_index 0
foreach row $rows {
    lassign [$row getOrigin] row_x row_y
    set orient [$row getOrient]
    foreach {name x} [floorplan::row_places $row_index $sites $site_width] {
        set inst [$block findInst $name]
        if {$inst eq "NULL"} {
            if {![string match tap_* $name]} {
                error "pnr: block/pipeline.v has no instance $name"
            }
            set inst [odb::dbInst_create $block $tap_master $name]
        }
        $inst setOrient $orient
        $inst setLocation [expr {$row_x + $x * [um $site_width]}] $row_y
        # the Tcl binding refuses FIXED; LOCKED is written to DEF as FIXED
        $inst setPlacementStatus [expr {[string match tap_* $name] ? "LOCKED" : "PLACED"}]
        incr placed
    }
    incr row_index
}
set unplaced [lmap inst [$block getInsts] {expr {[$inst isPlaced] ? [continue] : [$inst getName]}}]
if {$unplaced ne ""} {
    error "pnr: the floorplan places no [join $unplaced {, }]"
}
global_connect
step "placed $placed instances, taps at sites [floorplan::tap_columns $site_width] of every row"

# pins: data and clock in on the left, results out on the right
set_io_pin_constraint -direction INPUT -region left:*
set_io_pin_constraint -direction OUTPUT -region right:*
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 1.0 -min_distance 2 -min_distance_in_tracks
step "pins on the die edge"

detailed_placement
check_placement -verbose
step "legalised"

# Metal1 follow-pins on the rails and Metal4 straps, VDD and VSS in turn,
# centred on the tap columns. A strap's via stack puts Metal2 on the rail,
# which would sit 0.195 um from dr2cmos_1's Metal2 (M2.b asks 0.21), and
# the taps have no Metal2. Metal2 stays free for signals and VBIAS.
# pdngen puts the first strap's centre at the offset but checks the offset
# plus the straps' whole span against the core, which the last column
# overruns by half a strap, so the straps take -allow_out_of_core.
set strap_width 0.8
set columns [floorplan::tap_columns $site_width]
set column_pitch [expr {([lindex $columns 1] - [lindex $columns 0]) * $site_width}]
foreach left [lrange $columns 0 end-1] right [lrange $columns 1 end] {
    if {abs(($right - $left) * $site_width - $column_pitch) > 1e-6} {
        error "pnr: tap columns at sites $columns are unevenly spaced, so evenly pitched straps would miss some"
    }
}
set strap_offset [expr {$floorplan::tap_sites * $site_width / 2.0}]
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins Metal4 -starts_with POWER
add_pdn_stripe -grid core -layer Metal1 -width $ibcel::template::rail_width -followpins
add_pdn_stripe -grid core -layer Metal4 -width $strap_width -offset $strap_offset \
    -spacing [expr {$column_pitch - $strap_width}] -pitch [expr {2 * $column_pitch}] -extend_to_boundary -allow_out_of_core
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen
step "power grid: Metal1 follow-pins, Metal4 straps $strap_width um wide over the tap columns"

# routing
set_routing_layers -signal Metal2-Metal5 -clock Metal2-Metal5
global_route -congestion_report_file [file join $output congestion.rpt]
step "global route"
detailed_route -output_drc [file join $output route_drc.rpt] -verbose 1
set violations [detailed_route_num_drvs]
if {$violations > 0} {
    error "pnr: detailed route left $violations violations; see [file join $output route_drc.rpt]"
}
step "detailed route: no violation"

# results
write_db [file join $output pipeline.odb]
write_def [file join $output pipeline.def]
step "wrote build/block/pipeline.odb and pipeline.def"

# The kit has one OpenRCX rule set, the nominal one, so the typical corner
# alone gets a SPEF.
define_process_corner -ext_model_index 0 tt
extract_parasitics -ext_model_file [ibcel::platform::rcx_rules]
write_spef [file join $output pipeline_tt.spef]
step "wrote build/block/pipeline_tt.spef"

# figures
set block_area 0
set cells 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set block_area [expr {$block_area + [$master getWidth] * [$master getHeight]}]
    incr cells
}
set dbu [$block getDbUnitsPerMicron]
lassign $die die_x0 die_y0 die_x1 die_y1
lassign $core core_x0 core_y0 core_x1 core_y1
set cell_area [expr {double($block_area) / $dbu / $dbu}]
set core_area [expr {($core_x1 - $core_x0) * ($core_y1 - $core_y0)}]
step [format "die %.2f x %.2f um, core %.2f x %.2f um, %d cells of %.1f um2, utilisation %.1f %%" \
    [expr {$die_x1 - $die_x0}] [expr {$die_y1 - $die_y0}] [expr {$core_x1 - $core_x0}] [expr {$core_y1 - $core_y0}] \
    $cells $cell_area [expr {100.0 * $cell_area / $core_area}]]

with_output_to_variable lengths {report_wire_length -detailed_route -summary}
set wire 0.0
set layers {}
foreach {- layer length} [regexp -all -inline -line {^(\w+)\s+([0-9.]+)um} $lengths] {
    set wire [expr {$wire + $length}]
    lappend layers "$layer $length"
}
step [format "signal wire %.1f um (%s)" $wire [join $layers {, }]]
