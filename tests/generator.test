namespace import -force tcltest::*

# Magic runs the generator into a build folder of its own
set ::magic_build [file join [file dirname $::ibcel_tests::here] build tests generator]
file delete -force $::magic_build
proc run_magic {script} {
    set root [file dirname $::ibcel_tests::here]
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set ::env(IBCEL_BUILD) $::magic_build
    set code [catch {exec magic -dnull -noconsole -rcfile $rc [file join $root build.tcl] \
        << "$script\nquit -noprompt\n" 2>@1} output]
    unset ::env(IBCEL_BUILD)
    return $output
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set ::generated [run_magic {
    ibcel::cell inv_1
    ibcel::views inv_1
    ibcel::cell tap_1
    ibcel::views tap_1
    if {[catch {ibcel::cell inv_1 -wn 0.149} message]} {puts "refused: $message"}
    ibcel::load_families tests/cases/families
    ibcel::cell side_probe_1
    if {[catch {ibcel::cell side_probe_1 -l 0.2} message]} {puts "refused: $message"}
    if {[catch {ibcel::views side_probe_1} message]} {puts "refused views: $message"}
    if {[catch {ibcel::cell pin_probe_1} message]} {puts "refused: $message"}
}]

test generator-draws {inv_1 and tap_1 are drawn and their views written} {
    list [regexp {ibcel: inv_1 views written} $::generated] [regexp {ibcel: tap_1 views written} $::generated] \
        [file exists $::magic_build/mag/inv_1.mag] [file exists $::magic_build/mag/inv_1.gds] \
        [file exists $::magic_build/lef/tap_1.lef]
} {1 1 1 1 1}

test generator-refuses-in-magic {a bad option in Magic names the rule} {
    regexp {refused: ibcel: -wn 0.149 um is below the kit's minimum width of 0.15 um} $::generated
} 1

test generator-no-partial-cell {a cell that fails while drawing leaves nothing in build, not even its last good layout} {
    list [regexp {ibcel: side_probe_1 drawn} $::generated] \
        [regexp {refused: ibcel: N1 of side_probe_1 has its diffusion within 0.105 um of the cell side} $::generated] \
        [glob -nocomplain -directory $::magic_build -tails */side_probe_1.*]
} {1 1 {}}

test generator-no-stale-views {views after a failed drawing refuse rather than follow the earlier plan} {
    regexp {refused views: ibcel: side_probe_1 is not drawn yet} $::generated
} 1

set ::reloaded [run_magic {
    ibcel::views inv_1
    if {[catch {ibcel::views inv_1 -wn 0.5} message]} {puts "refused: $message"}
    ibcel::load_families tests/cases/families
    if {[catch {ibcel::views side_probe_1} message]} {puts "refused: $message"}
}]

test views-from-saved-layout {views in a new session follow the options that drew the cell} {
    regexp {ibcel: inv_1 views written} $::reloaded
} 1

test views-take-no-options {views refuse options of their own} {
    regexp {refused: ibcel: views of inv_1 take no options} $::reloaded
} 1

test views-of-undrawn-cell {views of a cell whose drawing failed are refused} {
    regexp {refused: ibcel: side_probe_1 is not drawn yet; run ibcel::cell side_probe_1 first} $::reloaded
} 1

test generator-pin-off-track {a signal pin with no Via1 landing is refused} {
    list [regexp {refused: ibcel: pin A of pin_probe_1 has no Via1 landing on a Metal2 track} $::generated] \
        [glob -nocomplain -directory $::magic_build -tails */pin_probe_1.*]
} {1 {}}

# template numbers that every cell keeps
proc lef_size {cell} {
    regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} [read_text $::magic_build/lef/$cell.lef] -> width height
    return [list $width $height]
}

proc lef_pin_rect {cell pin} {
    set text [read_text $::magic_build/lef/$cell.lef]
    regexp "PIN $pin\n.*?RECT (\[-0-9. \]+) ;" $text -> rect
    return [lmap v $rect {format %.3f $v}]
}

foreach cell {inv_1 tap_1} {
    test template-sites-$cell "$cell is a whole number of sites, one row high" {
        lassign [lef_size $cell] width height
        set sites [expr {$width / $ibcel::template::site_width}]
        list [expr {abs($sites - round($sites)) < 1e-6}] $height
    } {1 3.360}

    test template-rails-$cell "$cell has its rails where the template puts them" {
        set width [lindex [lef_size $cell] 0]
        list [lef_pin_rect $cell VSS] [lef_pin_rect $cell VDD]
    } [list [list 0.000 -0.220 [format %.3f [lindex [lef_size $cell] 0]] 0.220] \
            [list 0.000 3.140 [format %.3f [lindex [lef_size $cell] 0]] 3.580]]
}

test template-tracks {three sites give three Metal2 tracks} {
    ibcel::template::tracks 3
} {0.240 0.720 1.200}

test template-site-lef {the site LEF is one site by one row} {
    set saved $ibcel::build
    set ibcel::build $::magic_build
    set path [ibcel::site_lef]
    set ibcel::build $saved
    regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} [read_text $path] -> width height
    list $width $height
} {0.480 3.360}

# current-mode cells, the stacked variant and diffusion sharing
set ::current [run_magic {
    ibcel::cell dcml_buf_1
    ibcel::views dcml_buf_1
    ibcel::cell ldcml_buf_1 -wp 0.2
    ibcel::cell ldcml_buf_1
    ibcel::views ldcml_buf_1
    file copy -force $ibcel::build/cdl/dcml_buf_1.cdl $ibcel::build/cdl/dcml_buf_1.default
    ibcel::cell dcml_buf_1 -wfoot 0.15
    ibcel::views dcml_buf_1
    file copy -force $ibcel::build/cdl/dcml_buf_1.cdl $ibcel::build/cdl/dcml_buf_1.foot
    ibcel::cell dcml_buf_1 -wn 0.6 -wtail 1.0 -stack 2
    ibcel::views dcml_buf_1
    ibcel::load_families tests/cases/families
    foreach probe {net_probe_1 width_probe_1 gap_probe_1 shared_probe_1} {
        if {[catch {ibcel::cell $probe} message]} {puts "refused: $message"}
    }
}]

test current-mode-draws {both current-mode cells are drawn and their views written} {
    list [regexp {ibcel: dcml_buf_1 views written} $::current] [regexp {ibcel: ldcml_buf_1 views written} $::current]
} {1 1}

test latched-narrow-precharge-drawn {ldcml_buf_1 with a 0.20 um precharge pair is drawn, ten sites wide} {
    regexp {ibcel: ldcml_buf_1 drawn, 4.800 by} $::current
} 1

test current-mode-sites {dcml_buf_1 is eight sites wide and ldcml_buf_1 nine} {
    list [lindex [split [read_text $::magic_build/cdl/dcml_buf_1.default] \n] 1] [lef_size ldcml_buf_1]
} {{.SUBCKT dcml_buf_1 A A_N CLK VBIAS Y Y_N VDD VSS} {4.320 3.360}}

test current-mode-bias-pin {VBIAS is a Metal2 pin in the LEF} {
    regexp {PIN VBIAS\n.*?LAYER Metal2 ;} [read_text $::magic_build/lef/ldcml_buf_1.lef]
} 1

test stacked-variant-cdl {the stacked variant's schematic has two bias devices in series and 1.0 um of tail} {
    lsearch -all -inline -regexp [split [read_text $::magic_build/cdl/dcml_buf_1.cdl] \n] {^MN(B|F)}
} {{MNB1 TAIL VBIAS STACK1 VSS sg13_lv_nmos W=1u L=0.13u} {MNB2 STACK1 VBIAS FOOT VSS sg13_lv_nmos W=1u L=0.13u} {MNF FOOT CLK VSS VSS sg13_lv_nmos W=1u L=0.13u}}

test narrow-foot-cdl {a foot of 0.15 um reaches the schematic, the bias device keeps its width} {
    lsearch -all -inline -regexp [split [read_text $::magic_build/cdl/dcml_buf_1.foot] \n] {^MN(B|F)}
} {{MNB1 TAIL VBIAS FOOT VSS sg13_lv_nmos W=0.5u L=0.13u} {MNF FOOT CLK VSS VSS sg13_lv_nmos W=0.15u L=0.13u}}

test stacked-variant-width {the stacked variant is twelve sites wide} {
    lef_size dcml_buf_1
} {5.760 3.360}

test shared-contact-nets {devices that share a contact on two nets are refused} {
    regexp {refused: ibcel: N1.1 and N2.1 of net_probe_1 share a contact but put it on X and Z} $::current
} 1

test shared-contact-widths {devices of two widths over 0.30 um cannot share a contact} {
    regexp {refused: ibcel: N1.1 and N2.1 of width_probe_1 share a contact but differ in height, or in width without a dogbone on the narrower \(Gat.d\)} $::current
} 1

test diffusion-gap {diffusions 5 nm apart are refused} {
    regexp {refused: ibcel: N1.1 and N2.1 of gap_probe_1 keep less than 0.21 um between their diffusions \(Act.b\)} $::current
} 1

test shared-contact-drawn {two devices sharing a contact on one net are drawn} {
    list [regexp {refused: ibcel: .* of shared_probe_1} $::current] [regexp {ibcel: shared_probe_1 drawn} $::current]
} {0 1}

# band step
proc run_bands {raw bands out} {
    set python $::env(PYTHON_EXE)
    set script [file join [file dirname $::ibcel_tests::here] klayout template.py]
    set code [catch {exec $python $script $raw $bands $out 2>@1} output]
    return [list $code [lindex [split [string trim $output] \n] 0]]
}

proc band_extent {gds layer} {
    set python $::env(PYTHON_EXE)
    return [exec $python -c "
import klayout.db as db
layout = db.Layout()
layout.read('$gds')
cell = layout.top_cells()\[0\]
region = db.Region(cell.shapes(layout.layer($layer, 0))).merged()
print(' '.join('%.3f %.3f %.3f %.3f' % (p.bbox().left * layout.dbu, p.bbox().bottom * layout.dbu, p.bbox().right * layout.dbu, p.bbox().top * layout.dbu) for p in region.each()))
"]
}

set ::cases [file join $::ibcel_tests::here cases]

test bands-inv-edge-to-edge {inv_1 gets pSD and NWell from edge to edge} {
    set out $::magic_build/gds/inv_1.gds
    lassign [run_bands $::magic_build/mag/inv_1.gds $::magic_build/mag/inv_1.bands $out] code
    list $code [band_extent $out 14] [band_extent $out 31]
} {0 {0.000 1.475 1.440 3.360} {0.000 1.475 1.440 3.750}}

test bands-tap-exclusion {tap_1 keeps its NWell tie in a hole of the pSD band and gets its island} {
    set out $::magic_build/gds/tap_1.gds
    lassign [run_bands $::magic_build/mag/tap_1.gds $::magic_build/mag/tap_1.bands $out] code
    list $code [band_extent $out 14]
} {0 {0.000 0.155 0.960 0.515 0.000 1.475 0.960 1.880 0.000 2.560 0.960 3.360}}

test bands-missing-layout {a missing layout fails} {
    lassign [run_bands $::cases/absent.gds $::magic_build/mag/inv_1.bands $::magic_build/absent_out.gds] code output
    list $code [string match "template: *absent.gds*" $output] [file exists $::magic_build/absent_out.gds]
} {1 1 0}

test bands-garbled-line {an unreadable bands line fails} {
    lassign [run_bands $::magic_build/mag/inv_1.gds $::cases/garbled.bands $::magic_build/garbled_out.gds] code output
    list $code [string match "template: *garbled.bands:2: cannot read 'psd 1.475'" $output] [file exists $::magic_build/garbled_out.gds]
} {1 1 0}

test bands-inverted {a band whose bottom is not below its top fails} {
    lassign [run_bands $::magic_build/mag/inv_1.gds $::cases/inverted.bands $::magic_build/inverted_out.gds] code output
    list $code [string match "template: *inverted.bands:1: band bottom 3.36 is not below top 1.475" $output]
} {1 1}

test bands-empty {a bands file with no band fails} {
    lassign [run_bands $::magic_build/mag/inv_1.gds $::cases/empty.bands $::magic_build/empty_out.gds] code output
    list $code [string match "template: *empty.bands: no bands" $output]
} {1 1}

file delete -force $::magic_build
