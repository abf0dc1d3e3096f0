# Slice rule table consistency

namespace eval ::slice {
    variable list_keys {layers slice_order tap_slots cell_sites ports pins tracks track_pins stand_ins column_ports jog_levels}
}

# List the entries that hold one number, which is every entry but the lists
proc ::slice::numeric_keys {table} {
    variable list_keys
    set keys {}
    foreach key [dict keys $table] {
        if {$key ni $list_keys} {
            lappend keys $key
        }
    }
    return $keys
}

# Get an entry, failing with a problem sentence when it is missing
proc ::slice::get {table args} {
    if {![dict exists $table {*}$args]} {
        return -code error -errorcode {SLICE MISSING} "[join $args { }] is missing"
    }
    return [dict get $table {*}$args]
}

# Tell whether a value is a whole number of steps
proc ::slice::whole {value step} {
    set count [expr {$value / $step}]
    return [expr {abs($count - round($count)) < 1e-6}]
}

# Tell whether an x lies on a met2 grid line
proc ::slice::on_met2_grid {table x} {
    set offset [get $table met2_offset]
    set pitch [get $table met2_pitch]
    return [whole [expr {$x - $offset}] $pitch]
}

# List every problem of a table as sentences; an empty list is a clean table
proc ::slice::check {table} {
    set problems {}
    if {[catch {dict size $table}]} {
        return [list "the table is not a list of names and values"]
    }

    # Check the lists are present and every other entry is a number
    variable list_keys
    foreach key $list_keys {
        if {![dict exists $table $key]} {
            lappend problems "$key is missing"
        }
    }
    foreach key [numeric_keys $table] {
        set value [dict get $table $key]
        if {![string is double -strict $value]} {
            lappend problems "$key is not a number: '$value'"
        }
    }
    if {![dict exists $table grid]} {
        lappend problems "grid is missing"
    }
    if {[llength $problems] > 0} {
        return $problems
    }

    # Hold every length to the grid; an area is not a length
    set grid [dict get $table grid]
    foreach key [numeric_keys $table] {
        if {[string match *_area $key]} continue
        if {![whole [dict get $table $key] $grid]} {
            lappend problems "$key [dict get $table $key] is off the [set grid] um grid"
        }
    }

    # Apply the rules; a missing entry ends them with its own problem
    if {[catch {rules $table} found options]} {
        if {[dict get $options -errorcode] ne {SLICE MISSING}} {
            return -options $options $found
        }
        lappend problems $found
        return $problems
    }
    return [concat $problems $found]
}

# List the problems of a numeric table under the rules of the slice
proc ::slice::rules {table} {
    set problems {}
    set site [get $table site_width]
    set height [get $table row_height]

    # Check the pitches that the device rules need
    set contact [get $table contact]
    set half [expr {$contact / 2.0}]
    set shortest [get $table gate_length_min]
    set pad_width [expr {$contact + 2 * [get $table poly_enclosure]}]
    set pad_pitch [expr {$pad_width + [get $table poly_space]}]
    set need [expr {$half + [get $table contact_gate] + $shortest / 2.0}]
    if {[get $table pitch_contact_gate] < $need - 1e-9} {
        lappend problems "pitch_contact_gate is under $need um, the contact to gate spacing of the shortest gate"
    }
    if {2 * [get $table pitch_contact_gate] < $pad_pitch - 1e-9} {
        lappend problems "pitch_contact_gate is under half of $pad_pitch um, so the poly pads of two gates round one contact would touch"
    }
    if {[get $table pitch_gate_gate] < $pad_pitch - 1e-9} {
        lappend problems "pitch_gate_gate is under $pad_pitch um, the poly spacing of two gate pads at one level"
    }
    set need [expr {[get $table li_width] + [get $table li_space]}]
    if {[get $table pitch_cross_gate] < $need - 1e-9} {
        lappend problems "pitch_cross_gate is under $need um, the li1 spacing of a crossing strip and a gate pad"
    }
    set need [expr {$contact + 2 * [get $table diff_enclosure] + [get $table diff_space]}]
    if {[get $table pitch_break] < $need - 1e-9} {
        lappend problems "pitch_break is under $need um, the diffusion spacing between two strips"
    }
    if {[get $table gate_length_max] < $shortest - 1e-9} {
        lappend problems "gate_length_max is under gate_length_min"
    }

    # Check the poly contact levels between the device rows
    set near_n [get $table poly_contact_diff]
    set near_p [get $table poly_contact_pdiff]
    set mid [get $table poly_mid_y]
    set low [get $table poly_low_y]
    set high [get $table poly_high_y]
    if {$mid - $half - [get $table ndiff_top] < $near_n - 1e-9} {
        lappend problems "poly_mid_y is too close to the nfet row"
    }
    if {[get $table pdiff_bottom] - $mid - $half < $near_p - 1e-9} {
        lappend problems "poly_mid_y is too close to the pfet row"
    }
    if {[get $table ndiff_narrow_top] > [get $table ndiff_top] + 1e-9
        || [get $table pdiff_narrow_bottom] < [get $table pdiff_bottom] - 1e-9} {
        lappend problems "a narrow band reaches beyond its full band"
    }
    if {$low - $half - [get $table ndiff_narrow_top] < $near_n - 1e-9} {
        lappend problems "poly_low_y is too close to the narrow nfet row"
    }
    if {[get $table pdiff_narrow_bottom] - $high - $half < $near_p - 1e-9} {
        lappend problems "poly_high_y is too close to the narrow pfet row"
    }
    set pad [expr {$half + [get $table poly_enclosure_end]}]
    if {($high - $pad) - ($low + $pad) < [get $table poly_space] - 1e-9} {
        lappend problems "the poly pads of the two contact levels are closer than the poly spacing"
    }

    # Check the rails and the fire track
    set rail [expr {[get $table rail_width] / 2.0}]
    set wire [expr {[get $table met1_width] / 2.0}]
    set space [get $table met1_space]
    set fire [get $table fire_y]
    if {$fire - $wire - $rail < $space - 1e-9 || $height - $rail - ($fire + $wire) < $space - 1e-9} {
        lappend problems "the fire track at $fire does not clear the rails by $space um"
    }
    # Check the met1 runs inside the cells: the low run with its contact
    # pads clears the VGND rail and the pads at the middle poly level, the
    # upper run clears those pads, and the top run with its contact pads
    # clears the upper run and the fire track
    set pad [expr {$contact / 2.0 + [get $table mcon_enclosure]}]
    set middle [get $table poly_mid_y]
    set low [get $table low_track_y]
    set upper [get $table upper_track_y]
    set top [get $table top_track_y]
    if {$low - $pad - $rail < $space - 1e-9} {
        lappend problems "low_track_y does not clear the VGND rail"
    }
    if {($middle - $pad) - ($low + $pad) < $space - 1e-9} {
        lappend problems "low_track_y does not clear the pads at poly_mid_y"
    }
    if {($upper - $wire) - ($middle + $pad) < $space - 1e-9} {
        lappend problems "upper_track_y does not clear the pads at poly_mid_y"
    }
    if {($top - $pad) - ($upper + $wire) < $space - 1e-9} {
        lappend problems "top_track_y does not clear upper_track_y"
    }
    if {($fire - $wire) - ($top + $pad) < $space - 1e-9} {
        lappend problems "top_track_y does not clear the fire track"
    }

    # Check whole sites, and every point of a slice near a tap
    set sites [get $table cell_sites]
    set total 0.0
    foreach cell [get $table slice_order] {
        if {![dict exists $sites $cell]} {
            lappend problems "the slice names $cell but cell_sites does not"
            continue
        }
        set count [dict get $sites $cell]
        if {![string is integer -strict $count] || $count <= 0} {
            lappend problems "$cell is not a whole number of sites: '$count'"
            continue
        }
        set total [expr {$total + $count * $site}]
    }
    if {[lindex [get $table slice_order] 0] ne "end_tap" || [lindex [get $table slice_order] end] ne "end_tap"} {
        lappend problems "a slice must begin and end with end_tap"
    } else {
        # The centres of the tap slots, and the widest gap between two of them
        set x 0.0
        set centres {}
        foreach cell [get $table slice_order] {
            if {![dict exists $sites $cell] || ![string is integer -strict [dict get $sites $cell]]} {
                set centres {}
                break
            }
            set width [expr {[dict get $sites $cell] * $site}]
            if {$cell in [get $table tap_slots]} {
                lappend centres [expr {$x + $width / 2.0}]
            }
            set x [expr {$x + $width}]
        }
        foreach left [lrange $centres 0 end-1] right [lrange $centres 1 end] {
            if {($right - $left) / 2.0 > [get $table tap_distance] + 1e-9} {
                lappend problems "the slice between the taps at $left and $right um is farther than [get $table tap_distance] um from a tap"
            }
        }
    }
    foreach cell [get $table tap_slots] {
        if {$cell ni [get $table slice_order]} {
            lappend problems "the tap slot $cell is not in the slice"
        }
    }

    # Check pins on the routing grid, inside their cell and off the fire track
    foreach {cell pins} [get $table pins] {
        if {![dict exists $sites $cell]} {
            lappend problems "pins are given for $cell, which has no width"
            continue
        }
        set width [expr {[dict get $sites $cell] * $site}]
        foreach {name position} $pins {
            lassign $position x y
            if {![string is double -strict $x] || ![string is double -strict $y]} {
                lappend problems "$cell pin $name has no numeric position: '$position'"
                continue
            }
            if {![on_met2_grid $table $x]} {
                lappend problems "$cell pin $name at x $x is off the met2 grid"
            }
            if {![whole [expr {$y - [get $table met1_offset]}] [get $table met1_pitch]]} {
                lappend problems "$cell pin $name at y $y is off the met1 tracks"
            }
            if {$x <= 0 || $x >= $width || $y <= $rail || $y >= $height - $rail} {
                lappend problems "$cell pin $name at ($x, $y) is outside the cell's free area"
            }
            if {abs($y - $fire) < 2 * $wire + $space - 1e-9} {
                lappend problems "$cell pin $name at y $y blocks the fire track"
            }
            if {$name ni [dict get [get $table ports] $cell]} {
                lappend problems "$cell pin $name is not one of its ports"
            }
        }
    }

    # Check the state-wire, complement and data tracks
    set tracks [get $table tracks]
    set keys {pred_in succ_out pred_n_out succ_n_in D_in Q_out mc pred_n_in pred_and succ_and mc_n}
    set placed {}
    foreach key $keys {
        if {![dict exists $tracks $key]} {
            lappend problems "the track $key is missing"
            continue
        }
        set x [dict get $tracks $key]
        if {![string is double -strict $x]} {
            lappend problems "the track $key is not a number: '$x'"
        } elseif {![on_met2_grid $table $x]} {
            lappend problems "the track $key at x $x is off the met2 grid"
        } elseif {$x <= 0 || $x >= $total} {
            lappend problems "the track $key at x $x is outside the slice"
        } else {
            dict set placed $key $x
        }
    }

    # Each kind of jog lies a whole number of jog offsets off its rail
    foreach kind {state complement data} {
        if {![dict exists [get $table jog_levels] $kind]} {
            lappend problems "the jog level of $kind is missing"
            continue
        }
        set level [dict get [get $table jog_levels] $kind]
        if {![string is integer -strict $level] || $level == 0} {
            lappend problems "the jog level of $kind must be a whole number of jog offsets above (positive) or below (negative) its rail, not '$level'"
        }
    }

    # The supply straps lie on the met2 grid, clear of every track
    foreach key {strap_vgnd strap_vpwr} {
        set x [get $table $key]
        if {![string is double -strict $x]} {
            continue
        }
        if {![on_met2_grid $table $x]} {
            lappend problems "$key at x $x is off the met2 grid"
        }
        dict for {track at} $placed {
            if {abs($at - $x) < 1e-6} {
                lappend problems "$key and the track $track share one x"
            }
        }
    }

    # Every track must meet the pin that it serves
    foreach key [dict keys $placed] {
        if {![dict exists [get $table track_pins] $key]} {
            lappend problems "the track $key names no pin in track_pins"
            continue
        }
        lassign [dict get [get $table track_pins] $key] cell pin
        if {![dict exists [get $table pins] $cell $pin] || $cell ni [get $table slice_order]} {
            lappend problems "the track $key serves $cell pin $pin, which the table does not place"
            continue
        }
        set pin_x [lindex [dict get [get $table pins] $cell $pin] 0]
        if {![string is double -strict $pin_x]} {
            continue
        }
        set at [expr {[origin $table $cell] + $pin_x}]
        if {abs($at - [dict get $placed $key]) > 1e-6} {
            lappend problems "the track $key at x [dict get $placed $key] misses $cell pin $pin at slice x [format %.3f $at]"
        }
    }
    set names [dict keys $placed]
    foreach first $names {
        foreach second [lrange $names [expr {[lsearch -exact $names $first] + 1}] end] {
            if {abs([dict get $placed $first] - [dict get $placed $second]) < 1e-6} {
                lappend problems "$first and $second share one x, so wires of adjacent rows would overlap"
            }
        }
    }

    # Keep the complement on the same side of the state wire in both rows,
    # so that its drop never crosses the state wire's jog
    if {[llength [dict keys [dict filter $placed key pred_in succ_out pred_n_out succ_n_in]]] == 4} {
        set above [expr {[dict get $placed pred_n_out] > [dict get $placed pred_in]}]
        set below [expr {[dict get $placed succ_n_in] > [dict get $placed succ_out]}]
        if {$above != $below} {
            lappend problems "the complement tracks pred_n_out and succ_n_in lie on opposite sides of the state-wire tracks, so the complement would cross the state wire's jog"
        }
    }
    return $problems
}

# Give the x of a cell's left edge in the slice
proc ::slice::origin {table cell} {
    set x 0.0
    foreach name [dict get $table slice_order] {
        if {$name eq $cell} {
            return [format %.3f $x]
        }
        set x [expr {$x + [dict get $table cell_sites $name] * [dict get $table site_width]}]
    }
    error "$cell is not in the slice"
}
