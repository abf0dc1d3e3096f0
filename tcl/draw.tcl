# Slice drawing procedures for Magic

set ::draw_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $::draw_root rules slice.tcl]
source [file join $::draw_root rules check.tcl]
source [file join $::draw_root sizing sizes.tcl]

namespace eval ::draw {
    variable column
    variable cell ""
    variable timestamp 1
    namespace export device rule x li m1 mcon place_columns frame devices supply_ties cross \
        gate_contact contact_y signal_pin fire_pin supply_ports begin finish pin
}

# Make a column entry of one sizing-table device, split into fingers
proc ::draw::device {cell name net {fingers 1}} {
    lassign [dict get $::sizes $cell $name] w l
    return [dict create net $net w [format %.3f [expr {$w / $fingers}]] l $l]
}

# Read an entry of the rule table
proc ::draw::rule {name} {
    return [::slice::get $::slice::table $name]
}

proc ::draw::on_grid {value} {
    set grid [rule grid]
    return [format %.3f [expr {round(ceil($value / $grid - 1e-6)) * $grid}]]
}

# Set the box in internal units, one unit a grid step of the rule table
proc ::draw::set_box {x0 y0 x1 y1} {
    set grid [rule grid]
    set values {}
    foreach value [list $x0 $y0 $x1 $y1] {
        lappend values [expr {round($value / $grid)}]i
    }
    box values {*}$values
}

proc ::draw::paint_rect {layer x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    paint $layer
}

# Paint a square contact cut centred on a point
proc ::draw::cut {layer x y} {
    set half [expr {[rule contact] / 2.0}]
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Place an li1 to met1 contact and its met1 pad, long side along the direction
proc ::draw::mcon {x y {direction v}} {
    set half [expr {[rule contact] / 2.0}]
    set side [expr {$half + [rule mcon_enclosure]}]
    set end [expr {$half + [rule mcon_enclosure_end]}]
    cut viali $x $y
    if {$direction eq "v"} {
        paint_rect metal1 [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]
    } else {
        paint_rect metal1 [expr {$x - $end}] [expr {$y - $side}] [expr {$x + $end}] [expr {$y + $side}]
    }
}

# Paint a wire of a given width along a path of points
proc ::draw::wire {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x1 eq ""} break
        set left [expr {min($x0, $x1) - $half}]
        set right [expr {max($x0, $x1) + $half}]
        set bottom [expr {min($y0, $y1) - $half}]
        set top [expr {max($y0, $y1) + $half}]
        paint_rect $layer $left $bottom $right $top
    }
}

proc ::draw::li {points} {
    wire locali [rule li_width] $points
}

proc ::draw::m1 {points} {
    wire metal1 [rule met1_width] $points
}

# Place the columns of a stick list and return the cell width
proc ::draw::place_columns {columns} {
    variable column
    array unset column
    set x [expr {[rule side_margin] + [rule diff_enclosure] + [rule contact] / 2.0}]
    set previous ""
    set index 0
    foreach item $columns {
        set name [dict get $item name]
        if {$previous ne ""} {
            set x [expr {$x + [pitch $previous $item]}]
        }
        set x [on_grid $x]
        set column($name) $x
        set column($index) $x
        set previous $item
        incr index
    }
    set right [expr {$x + [rule contact] / 2.0 + [rule diff_enclosure] + [rule side_margin]}]
    set site [rule site_width]
    return [format %.3f [expr {ceil($right / $site - 1e-6) * $site}]]
}

proc ::draw::gate_length {item} {
    set length 0
    foreach row {n p} {
        if {[dict exists $item $row l]} {
            set length [expr {max($length, [dict get $item $row l])}]
        }
    }
    return $length
}

proc ::draw::pitch {left right} {
    set kinds [dict get $left kind][dict get $right kind]
    switch -- $kinds {
        cg - gc { set pitch [rule pitch_contact_gate] }
        gg { set pitch [rule pitch_gate_gate] }
        cc { set pitch [rule pitch_break] }
        default { error "unknown column kinds $kinds" }
    }
    foreach item [list $left $right] {
        if {[dict get $item kind] eq "g" && [gate_length $item] > [rule gate_length_max]} {
            error "gate [dict get $item name] is longer than the slice pitch allows"
        }
    }
    return $pitch
}

proc ::draw::x {name} {
    variable column
    if {![info exists column($name)]} {
        error "no column named $name"
    }
    return $column($name)
}

# Give the diffusion extent of a row for a finger width
proc ::draw::row_span {row width} {
    if {$row eq "n"} {
        set bottom [rule ndiff_bottom]
        return [list $bottom [expr {$bottom + $width}]]
    }
    set top [rule pdiff_top]
    return [list [expr {$top - $width}] $top]
}

proc ::draw::row_width {columns index row} {
    set item [lindex $columns $index]
    if {[dict get $item kind] eq "g"} {
        if {[dict exists $item $row w]} {
            return [dict get $item $row w]
        }
        return 0
    }
    if {![dict exists $item $row] || [dict get $item $row] eq "-"} {
        return 0
    }
    set width 0
    foreach neighbour [list [expr {$index - 1}] [expr {$index + 1}]] {
        if {$neighbour < 0 || $neighbour >= [llength $columns]} continue
        set other [lindex $columns $neighbour]
        if {[dict get $other kind] eq "g" && [dict exists $other $row w]} {
            set width [expr {max($width, [dict get $other $row w])}]
        }
    }
    return $width
}

# Draw the devices, contacts and gates of both rows
proc ::draw::devices {columns} {
    set half_contact [expr {[rule contact] / 2.0}]
    set extension [rule poly_extension]
    set count [llength $columns]
    for {set index 0} {$index < $count} {incr index} {
        set item [lindex $columns $index]
        set x [x $index]
        set lines {}
        foreach row {n p} diffusion {ndiff pdiff} contact {ndiffc pdiffc} transistor {nmos pmoshvt} {
            set width [row_width $columns $index $row]
            if {$width == 0} continue
            lassign [row_span $row $width] bottom top
            if {[dict get $item kind] eq "c"} {
                set core [expr {$half_contact + [rule diff_enclosure]}]
                paint_rect $diffusion [expr {$x - $core}] $bottom [expr {$x + $core}] $top
                foreach side {-1 1} {
                    set neighbour [expr {$index + $side}]
                    if {$neighbour < 0 || $neighbour >= $count} continue
                    if {[dict get [lindex $columns $neighbour] kind] ne "g"} continue
                    set gate_width [row_width $columns $neighbour $row]
                    if {$gate_width == 0} continue
                    lassign [row_span $row $gate_width] neck_bottom neck_top
                    set other [x $neighbour]
                    paint_rect $diffusion [expr {min($x, $other)}] $neck_bottom [expr {max($x, $other)}] $neck_top
                }
                if {[dict get $item $row] ne "="} {
                    contact_stack $contact $x $bottom $top
                }
            } else {
                set length [dict get $item $row l]
                set left [expr {$x - $length / 2.0}]
                set right [expr {$x + $length / 2.0}]
                paint_rect $diffusion $left $bottom $right $top
                foreach side {-1 1} {
                    set neighbour [expr {$index + $side}]
                    if {$neighbour < 0 || $neighbour >= $count} continue
                    if {[dict get [lindex $columns $neighbour] kind] ne "g"} continue
                    if {[row_width $columns $neighbour $row] == 0} continue
                    set middle [expr {($x + [x $neighbour]) / 2.0}]
                    paint_rect $diffusion [expr {min($x, $middle)}] $bottom [expr {max($x, $middle)}] $top
                }
                lappend lines $row $left $right [expr {$bottom - $extension}] [expr {$top + $extension}]
                paint_rect poly $left [expr {$bottom - $extension}] $right [expr {$top + $extension}]
                paint_rect $transistor $left $bottom $right $top
            }
        }
        if {[dict get $item kind] eq "g" && [dict exists $item n net] && [dict exists $item p net]
            && [dict get $item n net] eq [dict get $item p net]} {
            lassign [lrange $lines 1 4] left right bottom
            set top [lindex $lines end]
            set length [expr {min([dict get $item n l], [dict get $item p l])}]
            paint_rect poly [expr {$x - $length / 2.0}] $bottom [expr {$x + $length / 2.0}] $top
            foreach row {n p} transistor {nmos pmoshvt} {
                set width [dict get $item $row w]
                set gate [dict get $item $row l]
                lassign [row_span $row $width] low high
                paint_rect $transistor [expr {$x - $gate / 2.0}] $low [expr {$x + $gate / 2.0}] $high
            }
        }
    }
}

# Stack diffusion contacts from the row's inner edge, with their li1 strip
proc ::draw::contact_stack {layer x bottom top} {
    set size [rule contact]
    set step [expr {2 * $size}]
    set room [expr {$top - $bottom - 2 * [rule diff_enclosure_end]}]
    set count [expr {max(1, int(floor(($room + $size) / $step + 1e-6)))}]
    set half [expr {$size / 2.0}]

    # Keep the li1 strip clear of the li1 rail beyond the row
    set end [expr {$half + [rule li_enclosure_end]}]
    set rail [expr {[rule li_rail_width] / 2.0 + [rule li_space]}]
    if {$layer eq "ndiffc"} {
        set reach [expr {$top - [rule diff_enclosure_end] - $rail}]
    } else {
        set reach [expr {[rule row_height] - $rail - $bottom - [rule diff_enclosure_end]}]
    }
    set count [expr {max(1, min($count, int(floor(($reach - 2 * $end + $step) / $step + 1e-6))))}]
    if {$layer eq "ndiffc"} {
        set first [expr {$top - [rule diff_enclosure_end] - $half}]
        set step [expr {-$step}]
    } else {
        set first [expr {$bottom + [rule diff_enclosure_end] + $half}]
    }
    set last [expr {$first + ($count - 1) * $step}]
    for {set index 0} {$index < $count} {incr index} {
        cut $layer $x [expr {$first + $index * $step}]
    }
    set low [expr {min($first, $last) - $end}]
    set high [expr {max($first, $last) + $end}]
    set half_li [expr {[rule li_width] / 2.0}]
    li [list $x [expr {$low + $half_li}] $x [expr {$high - $half_li}]]
}

# Give the middle y of a row's contacts at a column
proc ::draw::contact_y {columns name row} {
    set index [lsearch -exact [column_names $columns] $name]
    set width [row_width $columns $index $row]
    lassign [row_span $row $width] bottom top
    return [format %.3f [expr {($bottom + $top) / 2.0}]]
}

proc ::draw::column_names {columns} {
    set names {}
    foreach item $columns {
        lappend names [dict get $item name]
    }
    return $names
}

# Place a poly contact on a gate at a level, bridged to the row's poly
proc ::draw::gate_contact {gate_name level {row np}} {
    set x [x $gate_name]
    set y [rule poly_${level}_y]
    set half_contact [expr {[rule contact] / 2.0}]
    set side [expr {$half_contact + [rule poly_enclosure]}]
    set end [expr {$half_contact + [rule poly_enclosure_end]}]
    paint_rect poly [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]
    set length [rule gate_length_min]
    if {$row eq "n"} {
        paint_rect poly [expr {$x - $length / 2.0}] [rule ndiff_bottom] [expr {$x + $length / 2.0}] $y
    } elseif {$row eq "p"} {
        paint_rect poly [expr {$x - $length / 2.0}] $y [expr {$x + $length / 2.0}] [rule pdiff_top]
    }
    cut polycont $x $y
    set li_end [expr {$half_contact + [rule li_enclosure_end]}]
    paint_rect locali [expr {$x - $half_contact}] [expr {$y - $li_end}] [expr {$x + $half_contact}] [expr {$y + $li_end}]
    return [list $x $y]
}

# Draw the rails, wells and implant hints
proc ::draw::frame {cell width} {
    set height [rule row_height]
    set rail [expr {[rule rail_width] / 2.0}]
    set li_rail [expr {[rule li_rail_width] / 2.0}]
    set overhang [rule well_overhang]

    paint_rect nwell [expr {-$overhang}] [rule nwell_bottom] [expr {$width + $overhang}] [rule nwell_top]
    paint_rect pwell 0 [expr {-$li_rail}] $width [rule pwell_top]

    foreach y [list 0 $height] {
        paint_rect metal1 0 [expr {$y - $rail}] $width [expr {$y + $rail}]
        paint_rect locali 0 [expr {$y - $li_rail}] $width [expr {$y + $li_rail}]
        set site [rule site_width]
        for {set x [expr {$site / 2.0}]} {$x < $width} {set x [expr {$x + $site}]} {
            cut viali $x $y
        }
    }

    set scale [expr {1.0 / [rule grid]}]
    foreach {hint bottom top} [list NSDM [rule nsdm_bottom] [rule nsdm_top] \
                                   PSDM [rule psdm_bottom] [rule psdm_top] \
                                   HVTP [rule hvtp_bottom] [rule hvtp_top]] {
        property MASKHINTS_$hint 0i [expr {round($bottom * $scale)}]i \
            [expr {round($width * $scale)}]i [expr {round($top * $scale)}]i
    }
    property FIXED_BBOX 0i 0i [expr {round($width * $scale)}]i [expr {round($height * $scale)}]i
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"
    property generator "cells/$cell/layout.tcl"
}

# Join the supply contacts to the li1 rails
proc ::draw::supply_ties {columns} {
    set height [rule row_height]
    foreach item $columns {
        if {[dict get $item kind] ne "c"} continue
        set name [dict get $item name]
        set x [x $name]
        if {[dict exists $item n] && [dict get $item n] eq "VGND"} {
            li [list $x 0 $x [contact_y $columns $name n]]
        }
        if {[dict exists $item p] && [dict get $item p] eq "VPWR"} {
            li [list $x $height $x [contact_y $columns $name p]]
        }
    }
}

# Label a port on a rectangle of a layer
proc ::draw::pin_label {name layer x0 y0 x1 y1 class use} {
    variable cell
    set order [dict get [rule ports] $cell]
    set index [lsearch -exact $order $name]
    if {$index < 0} {
        error "the rule table gives $cell no port $name"
    }
    incr index
    set_box $x0 $y0 $x1 $y1
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $index
    port class $class
    port use $use
}

proc ::draw::supply_ports {width} {
    set height [rule row_height]
    set rail [expr {[rule rail_width] / 2.0}]
    set site [rule site_width]
    pin_label VGND metal1 0 [expr {-$rail}] $width $rail bidirectional ground
    pin_label VPWR metal1 0 [expr {$height - $rail}] $width [expr {$height + $rail}] bidirectional power
    set half [expr {[rule contact] / 2.0}]
    pin_label VPB nwell [expr {$site / 2.0 - $half}] [expr {$height - $half}] [expr {$site / 2.0 + $half}] [expr {$height + $half}] bidirectional power
    pin_label VNB pwell [expr {$site / 2.0 - $half}] [expr {-$half}] [expr {$site / 2.0 + $half}] $half bidirectional ground
}

# Start a new cell, refusing a table with problems
proc ::draw::begin {name} {
    variable cell
    set cell $name
    set problems [::slice::check $::slice::table]
    if {[llength $problems] > 0} {
        error "the slice rule table has problems: [join $problems {; }]"
    }
    load $name -silent
    select top cell
    erase *
}

# Save the cell with a fixed timestamp
proc ::draw::finish {cell} {
    variable timestamp
    select top cell

    # Magic stamps a saved cell with the time, so a rebuild of an unchanged
    # cell would differ from the committed file. A fixed stamp keeps it equal.
    cellname timestamp $cell $timestamp
    save mag/$cell.mag
}

# Join an inverter output from the nfet contact to the pfet contact
proc ::draw::cross {columns name} {
    set x [x $name]
    li [list $x [contact_y $columns $name n] $x [contact_y $columns $name p]]
}

# Draw a signal pin as a met1 bar over the met1 pad of a contact of its net
proc ::draw::signal_pin {name x y anchor {class input}} {
    lassign $anchor anchor_x anchor_y
    set half [expr {[rule met1_width] / 2.0}]
    set long [on_grid [expr {[rule met1_min_area] / [rule met1_width] / 2.0}]]
    set pad [expr {[rule contact] / 2.0 + [rule mcon_enclosure]}]
    if {abs($x - $anchor_x) > $long + 1e-6 || abs($y - $anchor_y) >= $half + $pad - 1e-6} {
        error "pin $name at ($x, $y) does not overlap its contact at ($anchor_x, $anchor_y)"
    }
    set box [list [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]]
    paint_rect metal1 {*}$box
    pin_label $name metal1 {*}$box $class signal
}

# Draw a fire pin on the fire track
proc ::draw::fire_pin {name x {class input}} {
    set y [rule fire_y]
    set half [expr {[rule met1_width] / 2.0}]
    set long [on_grid [expr {[rule met1_min_area] / [rule met1_width] / 2.0}]]
    set box [list [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]]
    paint_rect metal1 {*}$box
    pin_label $name metal1 {*}$box $class signal
}

# Look up a pin position in the rule table
proc ::draw::pin {cell name} {
    set pins [dict get [rule pins] $cell]
    if {![dict exists $pins $name]} {
        error "the rule table places no pin $name on $cell"
    }
    return [dict get $pins $name]
}
