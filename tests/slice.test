# Slice rule table tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root rules slice.tcl]
source [file join $root rules check.tcl]

# A copy of the table with some entries replaced
proc with {args} {
    set table $::slice::table
    foreach {key value} $args {
        dict set table {*}$key $value
    }
    return $table
}

# Problems of a table that mention a word
proc problems_about {table word} {
    return [llength [lsearch -all [slice::check $table] *$word*]]
}

test table-clean {the committed table has no problem} -body {
    slice::check $::slice::table
} -result {}

test table-not-dict {an odd list is refused} -body {
    slice::check {site_width 0.46 row_height}
} -match glob -result {*not a list*}

test table-garbled {a garbled number is refused} -body {
    problems_about [with site_width 0.4x6] site_width
} -result 1

test table-missing {a missing entry is refused} -body {
    set table $::slice::table
    dict unset table fire_y
    problems_about $table fire_y
} -result 1

test grid-off {an entry off the 5 nm grid is refused} -body {
    problems_about [with ndiff_top 0.657] ndiff_top
} -result 1

test new-entry-off-grid {an entry added only to the table is held to the grid} -body {
    problems_about [with tap_offset 0.123] {tap_offset 0.123 is off}
} -result 1

test new-entry-on-grid {an entry added on the grid passes} -body {
    problems_about [with tap_offset 0.125] tap_offset
} -result 0

test new-entry-garbled {an entry added only to the table must be a number} -body {
    problems_about [with tap_offset 0.1x5] {tap_offset is not a number}
} -result 1

test new-area-entry {an area is not held to the length grid} -body {
    problems_about [with via_min_area 0.0123] via_min_area
} -result 0

test table-missing-list {a missing list entry is refused} -body {
    set table $::slice::table
    dict unset table tracks
    problems_about $table {tracks is missing}
} -result 1

test table-missing-met2 {a missing met2 pitch is refused, not a crash} -body {
    set table $::slice::table
    dict unset table met2_pitch
    problems_about $table {met2_pitch is missing}
} -result 1

test pitch-gate-at-limit {gate pitch at the spacing of two poly pads passes} -body {
    problems_about [with pitch_gate_gate 0.48] pitch_gate_gate
} -result 0

test pitch-gate-past-limit {gate pitch 5 nm under the pad spacing is refused} -body {
    problems_about [with pitch_gate_gate 0.475] pitch_gate_gate
} -result 1

test pitch-break-past-limit {a diffusion break just under the spacing is refused} -body {
    problems_about [with pitch_break 0.515] pitch_break
} -result 1

test pitch-contact-at-limit {contact pitch at half the pad spacing passes} -body {
    problems_about [with pitch_contact_gate 0.24] pitch_contact_gate
} -result 0

test pitch-contact-past-limit {contact pitch 5 nm under half the pad spacing is refused} -body {
    problems_about [with pitch_contact_gate 0.235] {pads of two gates}
} -result 1

test pitch-contact-shortest-gate {contact pitch 5 nm under the need of a 0.21 um shortest gate is refused} -body {
    problems_about [with gate_length_min 0.21] {shortest gate}
} -result 1

test pitch-cross-at-limit {crossing pitch at the li1 spacing passes} -body {
    problems_about [with pitch_cross_gate 0.34] pitch_cross_gate
} -result 0

test pitch-cross-past-limit {crossing pitch 5 nm under the li1 spacing is refused} -body {
    problems_about [with pitch_cross_gate 0.335] pitch_cross_gate
} -result 1

test poly-mid-at-limit {the middle contact level at its pdiff spacing passes} -body {
    problems_about [with poly_mid_y 1.165] poly_mid_y
} -result 0

test poly-mid-past-limit {the middle contact level 5 nm too close to the pfets is refused} -body {
    problems_about [with poly_mid_y 1.17] poly_mid_y
} -result 1

test poly-mid-past-low-limit {the middle contact level 5 nm too close to the nfets is refused} -body {
    problems_about [with poly_mid_y 1.155] {poly_mid_y is too close to the nfet row}
} -result 1

test narrow-band-beyond {a narrow band taller than its full band is refused} -body {
    problems_about [with ndiff_narrow_top 0.89] {narrow band}
} -result 1

test poly-high-at-limit {the high contact level at its pdiff spacing passes} -body {
    problems_about [with poly_high_y 1.47] poly_high_y
} -result 0

test poly-high-past-limit {the high contact level 5 nm too close to the pfets is refused} -body {
    problems_about [with poly_high_y 1.475] poly_high_y
} -result 1

test poly-levels-past-limit {contact levels too close to each other are refused} -body {
    problems_about [with poly_high_y 1.21 pdiff_narrow_bottom 1.6] {two contact levels}
} -result 1

test fire-at-limit {the fire track exactly the met1 spacing below VPWR passes} -body {
    problems_about [with fire_y 2.27] {fire track}
} -result 0

test fire-past-limit {the fire track 5 nm closer to VPWR is refused} -body {
    problems_about [with fire_y 2.275] {fire track}
} -result 1

test fire-past-low-limit {the fire track too close to VGND is refused} -body {
    problems_about [with fire_y 0.445] {does not clear the rails}
} -result 1

test track-low-at-limit {the low run exactly clear of the VGND rail passes} -body {
    problems_about [with low_track_y 0.495] low_track_y
} -result 0

test track-low-rail {the low run 5 nm too close to the VGND rail is refused} -body {
    problems_about [with low_track_y 0.49] {low_track_y does not clear the VGND rail}
} -result 1

test track-low-pads {the low run 5 nm too close to the middle pads is refused} -body {
    problems_about [with low_track_y 0.795] {low_track_y does not clear the pads}
} -result 1

test track-upper-at-limit {the upper run exactly clear of the middle pads passes} -body {
    problems_about [with upper_track_y 1.485 top_track_y 1.87] upper_track_y
} -result 0

test track-upper-pads {the upper run 5 nm too close to the middle pads is refused} -body {
    problems_about [with upper_track_y 1.48] {upper_track_y does not clear the pads}
} -result 1

test track-top-upper {the top run 5 nm too close to the upper run is refused} -body {
    problems_about [with top_track_y 1.85] {top_track_y does not clear upper_track_y}
} -result 1

test track-top-fire {the top run 5 nm too close to the fire track is refused} -body {
    problems_about [with top_track_y 1.89] {top_track_y does not clear the fire track}
} -result 1

test track-missing {a missing run entry is refused, not a crash} -body {
    set table $::slice::table
    dict unset table upper_track_y
    problems_about $table {upper_track_y is missing}
} -result 1

test sites-whole {a width of half a site is refused} -body {
    problems_about [with {cell_sites gasp_and} 21.5] {not a whole number}
} -result 1

test sites-tap-distance {a consumer that puts the end tap 30.13 um from the inner tap is refused} -body {
    problems_about [with {cell_sites consumer} 64] {farther than}
} -result 1

test sites-tap-distance-limit {a consumer that puts the end tap 29.67 um from the inner tap passes} -body {
    problems_about [with {cell_sites consumer} 63] {farther than}
} -result 0

test sites-tap-left {the left part is held to the reach too: a GasP control 64 sites wider is refused} -body {
    problems_about [with {cell_sites gasp_and} 90] {farther than}
} -result 1

test tap-slot-missing {a tap slot that the slice lacks is refused} -body {
    problems_about [with tap_slots {end_tap inner_tap}] {inner_tap is not in the slice}
} -result 1

test slice-ends {a slice without end taps is refused} -body {
    problems_about [with slice_order {gasp_pred_drv gasp_and gasp_succ_drv}] {begin and end with end_tap}
} -result 1

test pin-off-grid {a pin 5 nm off the met2 grid is refused} -body {
    problems_about [with {pins gasp_pred_drv pred} {1.615 1.53}] {off the met2 grid}
} -result 1

test pin-off-track {a pin 10 nm off the met1 tracks is refused} -body {
    problems_about [with {pins gasp_pred_drv pred} {1.61 1.54}] {off the met1 tracks}
} -result 1

test pin-fire-track {a pin on the fire track is refused} -body {
    problems_about [with {pins gasp_pred_drv pred} {1.61 2.21}] {fire track}
} -result 1

test pin-outside {a pin beyond its cell is refused} -body {
    problems_about [with {pins gasp_pred_drv pred} {4.37 1.53}] outside
} -result 1

test pin-unknown-port {a pin that is not a port is refused} -body {
    problems_about [with {pins gasp_pred_drv nothing} {1.61 1.53}] {not one of its ports}
} -result 1

test tracks-state-same {one x for pred and succ is refused} -body {
    problems_about [with {tracks succ_out} [dict get $::slice::table tracks pred_in]] {share one x}
} -result 1

test tracks-data-same {one x for D and Q is refused} -body {
    problems_about [with {tracks Q_out} [dict get $::slice::table tracks D_in]] {share one x}
} -result 1

test tracks-off-grid {a track 10 nm off the met2 grid is refused} -body {
    problems_about [with {tracks D_in} 14.96] {off the met2 grid}
} -result 1

test tracks-garbled {a garbled track is refused} -body {
    problems_about [with {tracks Q_out} 16.7q] {not a number}
} -result 1

test tracks-complement-missing {a missing complement track is refused} -body {
    set table $::slice::table
    dict unset table tracks succ_n_in
    problems_about $table {succ_n_in is missing}
} -result 1

test tracks-complement-same {one x for pred_n and pred is refused} -body {
    problems_about [with {tracks pred_n_out} [dict get $::slice::table tracks pred_in]] {share one x}
} -result 1

test tracks-complement-crossing {a complement that changes sides of the state wire is refused} -body {
    set succ [dict get $::slice::table tracks succ_out]
    problems_about [with {tracks succ_n_in} [format %.2f [expr {$succ - 0.46}]]] {cross the state wire}
} -result 1

test tracks-complement-both-left {a complement left of the state wire in both rows passes} -body {
    set pred [dict get $::slice::table tracks pred_in]
    set succ [dict get $::slice::table tracks succ_out]
    set table [with {tracks pred_n_out} [format %.2f [expr {$pred - 0.46}]] {tracks succ_n_in} [format %.2f [expr {$succ - 0.46}]]]
    problems_about $table {cross the state wire}
} -result 0

test tracks-complement-just-past {a complement one met2 pitch onto the other side in one row is refused} -body {
    set pred [dict get $::slice::table tracks pred_in]
    problems_about [with {tracks pred_n_out} [format %.2f [expr {$pred - 0.46}]]] {cross the state wire}
} -result 1

# Drawn cells against the table
proc mag_text {cell} {
    set handle [open [file join $::root mag $cell.mag]]
    set text [read $handle]
    close $handle
    return $text
}

proc drawn_cells {} {
    set cells {}
    foreach script [glob -directory [file join $::root cells] */layout.tcl] {
        lappend cells [file tail [file dirname $script]]
    }
    return [lsort $cells]
}

test drawn-widths {every drawn cell is as wide as the table says} -body {
    set wrong {}
    foreach cell [drawn_cells] {
        regexp {FIXED_BBOX 0 0 (\d+) (\d+)} [mag_text $cell] -> width height
        set sites [dict get $::slice::table cell_sites $cell]
        if {abs($width * 0.005 - $sites * 0.46) > 1e-6 || abs($height * 0.005 - 2.72) > 1e-6} {
            lappend wrong $cell
        }
    }
    set wrong
} -result {}

test drawn-pins {every table pin is labelled at its place in the drawn cell} -body {
    set wrong {}
    foreach {cell pins} [dict get $::slice::table pins] {
        set text [mag_text $cell]
        foreach {name position} $pins {
            lassign $position x y
            if {![regexp "flabel metal1 (-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+) \[^\\n\]* $name\n" $text -> x0 y0 x1 y1]} {
                lappend wrong "$cell/$name unlabelled"
                continue
            }
            if {abs(($x0 + $x1) * 0.0025 - $x) > 1e-6 || abs(($y0 + $y1) * 0.0025 - $y) > 1e-6} {
                lappend wrong "$cell/$name"
            }
        }
    }
    set wrong
} -result {}

test drawn-tracks {the state-wire, complement and data tracks meet the drawn pins} -body {
    set table $::slice::table
    set result {}
    foreach {track cell pin} {pred_in gasp_pred_drv pred succ_out gasp_succ_drv succ
                              pred_n_out gasp_and pred_n succ_n_in gasp_succ_drv succ_n
                              D_in cfg_latch_hvt D Q_out cfg_latch_hvt Q
                              mc gasp_pred_drv mc pred_n_in gasp_pred_drv pred_n
                              pred_and gasp_and pred succ_and gasp_and succ mc_n gasp_and mc_n} {
        set x [expr {[slice::origin $table $cell] + [lindex [dict get $table pins $cell $pin] 0]}]
        lappend result [expr {abs($x - [dict get $table tracks $track]) < 1e-6}]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1}

test track-misses-pin {a track 0.46 um right of its pin is refused} -body {
    problems_about [with {tracks mc} 3.91] {misses gasp_pred_drv pin mc}
} -result 1

test track-pin-missing {a track with no pin in track_pins is refused} -body {
    set table $::slice::table
    dict unset table track_pins mc_n
    problems_about $table {mc_n names no pin}
} -result 1

test track-mc-on-pred {the first table, with pred and mc of gasp_pred_drv at one x, is refused (review entry 19)} -body {
    problems_about [with {pins gasp_pred_drv pred} {2.07 0.51} {tracks pred_in} 2.99] {pred_in and mc share one x}
} -result 1

test drawn-fire {the latch labels G on the fire track} -body {
    regexp {flabel metal1 (-?\d+) (-?\d+) (-?\d+) (-?\d+) [^\n]* G\n} [mag_text cfg_latch_hvt] -> x0 y0 x1 y1
    expr {abs(($y0 + $y1) * 0.0025 - [dict get $::slice::table fire_y]) < 1e-6}
} -result 1

test drawn-layers {drawn cells use li1 and met1 and nothing above} -body {
    set wrong {}
    foreach cell [drawn_cells] {
        if {[regexp {<< (metal[2-5]|via[1-4]|m2contact|m3contact) >>} [mag_text $cell] -> layer]} {
            lappend wrong "$cell/$layer"
        }
    }
    set wrong
} -result {}

cleanupTests
