# Layout of one cell in Magic. Devices come from the kit's generators, each
# made as its own cell, placed and flattened, because the kit's draw
# procedure resets the box and cannot draw in place.

namespace eval ibcel {
    variable plans {}
    variable terminals {}
}

proc ibcel::paths {cell} {
    variable build
    return [dict create \
        mag [file join $build mag $cell.mag] \
        raw [file join $build mag $cell.gds] \
        bands [file join $build mag $cell.bands] \
        gds [file join $build gds $cell.gds]]
}

proc ibcel::cell {cell args} {
    variable plans
    set plan [plan $cell $args]
    set paths [paths $cell]

    # the old layout goes now, so views never follow a plan it no longer has
    dict unset plans $cell
    dict for {kind path} $paths {
        file delete -force $path
    }
    if {[catch {draw $plan $paths} message options]} {
        dict for {kind path} $paths {
            file delete -force $path
        }
        catch {cellname delete $cell}
        return -options $options $message
    }
    dict set plans $cell $plan
    puts "ibcel: $cell drawn, [dict get $plan width] by $ibcel::template::row_height um"
    return $cell
}

proc ibcel::um {value} {
    return [format %.4fum $value]
}

proc ibcel::rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# device cell from the kit's generator, without gate contacts or vias
proc ibcel::make_device {device} {
    set model [dict get $device model]
    set parameters [dict merge [sg13g2::${model}_defaults] [dict create \
        w [dict get $device w] l [dict get $device l] nf 1 m 1 \
        guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]]
    set parameters [sg13g2::${model}_check $parameters]
    return [magic::gencell_makecell sg13g2::$model {*}$parameters]
}

# contact boxes of a device cell, left to right, and its diffusion box
proc ibcel::measure_device {name row} {
    if {$row eq "nmos"} {
        set diffusion ndiff
        set contact ndiffc
    } else {
        set diffusion pdiff
        set contact pdiffc
    }
    load $name
    select top cell
    set whole [select bbox]
    box values {*}$whole
    select clear
    select area $diffusion
    set diff [select bbox]
    lassign $whole x0 y0 x1 y1
    set middle [expr {($x0 + $x1) / 2}]
    set contacts {}
    foreach half [list [list $x0 $y0 $middle $y1] [list $middle $y0 $x1 $y1]] {
        box values {*}$half
        select clear
        select area $contact
        lappend contacts [select bbox]
    }
    select clear
    return [dict create diff $diff contacts $contacts]
}

proc ibcel::draw {plan paths} {
    variable terminals
    set cell [dict get $plan cell]
    set width [dict get $plan width]

    # devices first, as their own cells, one for each finger
    set made {}
    foreach device [dict get $plan devices] {
        set finger [dict replace $device w [format %.3f [finger_width $device]]]
        set name [make_device $finger]
        dict set made [dict get $device name] [list $name [measure_device $name [dict get $device row]]]
    }

    catch {cellname delete $cell}
    cellname create $cell
    load $cell
    set terminals {}

    # rails and well
    foreach rail [ibcel::template::rails [dict get $plan sites]] {
        rect m1 {*}[lrange $rail 1 end]
    }
    rect nwell 0 $ibcel::template::nwell_bottom $width $ibcel::template::nwell_top

    # fingers placed by gate centre and diffusion bottom
    set placed {}
    foreach device [dict get $plan devices] {
        set name [dict get $device name]
        lassign [dict get $made $name] master geometry
        lassign [dict get $geometry diff] dx0 dy0 dx1 dy1
        set nets [device_terminals $device]
        set k 0
        foreach finger [dict get $device fingers] {
            incr k
            set x [dict get $finger x]
            set y [dict get $device y]
            set dx [expr {$x - ($dx0 + $dx1) / 2.0}]
            set dy [expr {$y - $dy0}]
            if {$dx0 + $dx < 0.105 - 1e-9 || $dx1 + $dx > $width - 0.105 + 1e-9} {
                error "ibcel: $name of $cell has its diffusion within 0.105 um of the cell side (Act.b to a neighbour)"
            }
            box values 0 0 0 0
            set instance [getcell $master child [um [expr {($dx0 + $dx1) / 2.0}]] [um $dy0] parent [um $x] [um $y]]
            flatten -doinplace $instance
            set boxes {}
            foreach contact [dict get $geometry contacts] side {left right} {
                lassign $contact cx0 cy0 cx1 cy1
                set terminal [list [expr {$cx0 + $dx - 0.05}] [expr {$cy0 + $dy}] [expr {$cx1 + $dx + 0.05}] [expr {$cy1 + $dy}]]
                dict set terminals $name.$k.$side $terminal
                if {$k == 1} {dict set terminals $name.$side $terminal}
                lappend boxes [list [expr {$cx0 + $dx}] [expr {$cx1 + $dx}] [dict get $nets $name.$k.$side]]
            }
            set half [expr {[dict get $device l] / 2.0}]
            set gate [list [expr {$x - $half}] [expr {$dy0 + $dy - 0.18}] [expr {$x + $half}] [expr {$dy1 + $dy + 0.18}]]
            dict set terminals $name.$k.gate $gate
            if {$k == 1} {dict set terminals $name.gate $gate}
            lappend placed [dict create name $name.$k row [dict get $device row] \
                box [list [expr {$dx0 + $dx}] [expr {$dy0 + $dy}] [expr {$dx1 + $dx}] [expr {$dy1 + $dy}]] \
                contacts $boxes width [finger_width $device]]
        }
    }
    check_diffusions $cell $placed

    # wiring
    foreach line [dict get $plan wiring] {
        wire $cell $line
    }

    # abutment box and LEF properties
    select top cell
    box values 0 0 [um $width] [um $ibcel::template::row_height]
    property FIXED_BBOX [box values]
    property LEFclass CORE
    property LEFsite ibcel_site
    property LEFsymmetry "X Y"
    # the word 'options' keeps the property set when a family has none
    property ibcel_options [list options {*}[dict get $plan options]]

    # ports in their stated order
    set index 0
    foreach {port kind} [dict get $plan ports] {
        incr index
        set shapes [port_shapes $plan $port $kind]
        if {$shapes eq ""} {
            error "ibcel: port $port of $cell has no pin shape"
        }
        if {$kind ni {power ground bias}} {
            set metal1 [lmap shape $shapes {lrange $shape 1 end}]
            set landings [ibcel::template::landings [dict get $plan sites] $metal1]
            if {$landings eq ""} {
                error "ibcel: pin $port of $cell has no Via1 landing on a Metal2 track"
            }
        }
        foreach shape $shapes {
            box values {*}[lmap v [lrange $shape 1 end] {um $v}]
            label $port c [lindex $shape 0]
            select clear
            select area label
            port make $index
            switch -- $kind {
                input - bias {port class input; port use signal}
                output {port class output; port use signal}
                clock {port class input; port use clock}
                power {port class inout; port use power}
                ground {port class inout; port use ground}
            }
        }
    }
    select clear

    # files
    file mkdir [file dirname [dict get $paths mag]]
    cellname filepath $cell [file dirname [dict get $paths mag]]
    save
    gds write [dict get $paths raw]
    write_file [dict get $paths bands] "[join [dict get $plan bands] \n]\n"
}

# Fingers whose diffusions touch must share one contact exactly, with the
# same net and bottom on both sides; any others keep Act.b (0.21 um) apart.
# A narrower finger beside a wider one would bring its gate too near the
# wider diffusion (Gat.d), unless the narrower one is under 0.30 um, whose
# dogbone moves its gate 0.03 um further out.
proc ibcel::check_diffusions {cell placed} {
    set count [llength $placed]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set first [lindex $placed $i]
            set second [lindex $placed $j]
            if {[dict get $first row] ne [dict get $second row]} continue
            if {[lindex [dict get $first box] 0] > [lindex [dict get $second box] 0]} {
                lassign [list $second $first] first second
            }
            lassign [dict get $first box] ax0 ay0 ax1 ay1
            lassign [dict get $second box] bx0 by0 bx1 by1
            set xgap [expr {$bx0 - $ax1}]
            set ygap [expr {max($by0 - $ay1, $ay0 - $by1)}]
            set names "[dict get $first name] and [dict get $second name] of $cell"
            if {$xgap >= 0.21 - 1e-9 || $ygap >= 0.21 - 1e-9} continue
            if {$xgap >= -1e-9 || $ygap >= -1e-9} {
                error "ibcel: $names keep less than 0.21 um between their diffusions (Act.b)"
            }
            lassign [lindex [dict get $first contacts] 1] rx0 rx1 rnet
            lassign [lindex [dict get $second contacts] 0] lx0 lx1 lnet
            if {abs($rx0 - $lx0) > 1e-6 || abs($rx1 - $lx1) > 1e-6} {
                error "ibcel: $names overlap without sharing a contact"
            }
            if {$rnet ne $lnet} {
                error "ibcel: $names share a contact but put it on $rnet and $lnet"
            }
            set narrow [expr {min([dict get $first width], [dict get $second width])}]
            set wide [expr {max([dict get $first width], [dict get $second width])}]
            if {abs($ay0 - $by0) > 1e-6 || ($wide - $narrow > 1e-6 && !($narrow < 0.30 - 1e-9 && $wide >= 0.30 - 1e-9))} {
                error "ibcel: $names share a contact but differ in height, or in width without a dogbone on the narrower (Gat.d)"
            }
        }
    }
}

# pin shapes as {LAYER X0 Y0 X1 Y1}
proc ibcel::port_shapes {plan port kind} {
    if {$kind in {power ground}} {
        foreach rail [ibcel::template::rails [dict get $plan sites]] {
            if {[lindex $rail 0] eq $port} {
                return [list [list m1 {*}[lrange $rail 1 end]]]
            }
        }
    }
    set shapes {}
    foreach line [dict get $plan wiring] {
        if {[lindex $line 0] eq "pin" && [lindex $line 1] eq $port} {
            set arguments [lrange $line 2 end]
            if {[lindex $arguments 0] eq "m2"} {
                lappend shapes [list m2 {*}[lrange $arguments 1 end]]
            } else {
                lappend shapes [list m1 {*}[shape [dict get $plan cell] $arguments]]
            }
        }
    }
    return $shapes
}

# four numbers, or the bounding box of terminals
proc ibcel::shape {cell arguments} {
    if {[llength $arguments] == 4 && [string is double -strict [lindex $arguments 0]]} {
        return $arguments
    }
    set boxes [lmap name $arguments {terminal $cell $name}]
    return [list \
        [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]] \
        [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]] \
        [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]] \
        [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]]]
}

# terminals were checked against the devices by ibcel::check_wiring
proc ibcel::terminal {cell name} {
    variable terminals
    return [dict get $terminals $name]
}

# Wiring operations:
#   rail NET TERMINAL            Metal1 from a contact to its row's rail
#   strap NET TERMINAL ...       Metal1 over the bounding box of contacts
#   m1, pin NET SHAPE            Metal1 or a Metal1 pin, over X0 Y0 X1 Y1 or terminals
#   gates NET DEVICE DEVICE      GatPoly joining two gates of one column
#   contact NET X Y              poly contact centred at X Y
#   poly NET X0 Y0 X1 Y1
#   tie nwell|substrate X0 Y0 X1 Y1   contacted active of a well or substrate tie
#   link NET TERMINAL TERMINAL   Metal1 across two contacts where their heights meet
#   bar NET Y TERMINAL ...       Metal1 bar 0.16 um high at Y, with a drop from each contact
#   via1 NET X Y [wide]          one Via1 cut, 0.01 um of both metals beside it and 0.05 um above and below,
#                                or with wide 0.05 um beside it and 0.01 um above and below
#   m2 NET X0 Y0 X1 Y1, pin NET m2 X0 Y0 X1 Y1   Metal2, or a Metal2 pin
proc ibcel::wire {cell line} {
    set operation [lindex $line 0]
    set net [lindex $line 1]
    set arguments [lrange $line 2 end]
    switch -- $operation {
        rail {
            lassign [terminal $cell [lindex $arguments 0]] x0 y0 x1 y1
            if {$net eq "VSS"} {
                rect m1 $x0 0 $x1 $y1
            } elseif {$net eq "VDD"} {
                rect m1 $x0 $y0 $x1 $ibcel::template::row_height
            } else {
                error "ibcel: rail of $cell must be VDD or VSS, got '$net'"
            }
        }
        strap - m1 - pin {
            if {[lindex $arguments 0] eq "m2"} {
                rect m2 {*}[lrange $arguments 1 end]
            } else {
                rect m1 {*}[shape $cell $arguments]
            }
        }
        link {
            lassign [terminal $cell [lindex $arguments 0]] ax0 ay0 ax1 ay1
            lassign [terminal $cell [lindex $arguments 1]] bx0 by0 bx1 by1
            set y0 [expr {max($ay0, $by0)}]
            set y1 [expr {min($ay1, $by1)}]
            if {$y1 - $y0 < 0.16 - 1e-9} {
                error "ibcel: link $net of $cell joins contacts whose heights share less than 0.16 um"
            }
            rect m1 [expr {min($ax0, $bx0)}] $y0 [expr {max($ax1, $bx1)}] $y1
        }
        bar {
            set y [lindex $arguments 0]
            set centres {}
            foreach name [lrange $arguments 1 end] {
                lassign [terminal $cell $name] x0 y0 x1 y1
                set centre [expr {($x0 + $x1) / 2.0}]
                lappend centres $centre
                rect m1 [expr {$centre - 0.08}] [expr {min($y0, $y)}] [expr {$centre + 0.08}] [expr {max($y1, $y + 0.16)}]
            }
            rect m1 [expr {[tcl::mathfunc::min {*}$centres] - 0.08}] $y \
                [expr {[tcl::mathfunc::max {*}$centres] + 0.08}] [expr {$y + 0.16}]
        }
        via1 {
            lassign $arguments x y shape
            if {$shape eq "wide"} {
                lassign {0.145 0.105} across along
            } else {
                lassign {0.105 0.145} across along
            }
            rect via1 [expr {$x - $across}] [expr {$y - $along}] [expr {$x + $across}] [expr {$y + $along}]
        }
        m2 {
            rect m2 {*}$arguments
        }
        gates {
            lassign $arguments first second
            lassign [terminal $cell $first.gate] ax0 ay0 ax1 ay1
            lassign [terminal $cell $second.gate] bx0 by0 bx1 by1
            rect poly [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] \
                [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]
        }
        contact {
            lassign $arguments x y
            rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
            rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
        }
        poly {
            rect poly {*}$arguments
        }
        tie {
            lassign [lrange $arguments 1 end] x0 y0 x1 y1
            switch -- [lindex $arguments 0] {
                nwell {set active nsubdiff; set cut nsubdiffcont}
                substrate {set active psubdiff; set cut psubdiffcont}
                default {error "ibcel: tie of $cell must be nwell or substrate"}
            }
            rect $active $x0 $y0 $x1 $y1
            rect $cut [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
            rect m1 [expr {$x0 + 0.02}] [expr {$y0 + 0.02}] [expr {$x1 - 0.02}] [expr {$y1 - 0.02}]
        }
        default {
            error "ibcel: unknown wiring operation '$operation' in $cell"
        }
    }
}
