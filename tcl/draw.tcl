# Slice drawing procedures for Magic

set ::draw_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $::draw_root rules slice.tcl]
source [file join $::draw_root rules check.tcl]
source [file join $::draw_root sizing sizes.tcl]

namespace eval ::draw {
    variable column
    variable placed {}
    variable cuts
    variable cell ""
    variable timestamp 1
    namespace export device fingers rule x li m1 mcon place_columns frame devices supply_ties cross \
        gate_contact contact_y contact_ys signal_pin fire_pin supply_ports begin finish pin
}

# Make a column entry of one finger of a sizing-table device
proc ::draw::device {cell name net} {
    lassign [dict get $::sizes $cell $name] w l
    return [dict create net $net w $w l $l]
}

# Give the finger count of a sizing-table device
proc ::draw::fingers {cell name} {
    return [lindex [dict get $::sizes $cell $name] 2]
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
    variable placed
    array unset column
    set placed $columns
    set x [expr {[rule side_margin] + [rule diff_enclosure] + [rule contact] / 2.0}]
    set count [llength $columns]
    for {set index 0} {$index < $count} {incr index} {
        set item [lindex $columns $index]
        if {$index > 0} {
            set x [expr {$column([expr {$index - 1}]) + [pitch [lindex $columns $index-1] $item]}]
        }

        # Keep the pads of two gates round one contact apart, and leave the
        # taller finger its drain beside the shorter gate's poly
        if {$index > 1} {
            set before [lindex $columns $index-2]
            if {[pads_clash $before $item]} {
                set x [expr {max($x, $column([expr {$index - 2}]) + [rule pitch_gate_gate])}]
            }
            set x [expr {max($x, $column([expr {$index - 2}]) + [step_pitch $columns [expr {$index - 2}] $index])}]
            set x [expr {max($x, $column([expr {$index - 2}]) + [break_pitch $columns [expr {$index - 2}] $index])}]
        }
        set x [on_grid $x]
        set column([dict get $item name]) $x
        set column($index) $x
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

# Give the poly contact levels of a gate column, mid unless it says
proc ::draw::pads {item} {
    if {[dict get $item kind] ne "g"} {
        return {}
    }
    if {[dict exists $item pad]} {
        return [lsearch -all -inline -not -exact [dict get $item pad] none]
    }
    return mid
}

# Tell whether two gate columns have pads whose heights overlap
proc ::draw::pads_clash {left right} {
    foreach one [pads $left] {
        foreach other [pads $right] {
            if {"$one $other" ni {{low high} {high low}}} {
                return 1
            }
        }
    }
    return 0
}

# Give the least distance of two contact columns round a gate that has no
# device in a row where both hold diffusion, which must then be two strips
proc ::draw::break_pitch {columns left right} {
    set gate [expr {$left + 1}]
    foreach index [list $left $right] {
        if {[dict get [lindex $columns $index] kind] ne "c"} {
            return 0
        }
    }
    if {[dict get [lindex $columns $gate] kind] ne "g"} {
        return 0
    }
    foreach row {n p} {
        if {[row_width $columns $gate $row] > 0} continue
        if {[row_width $columns $left $row] > 0 && [row_width $columns $right $row] > 0} {
            return [rule pitch_break]
        }
    }
    return 0
}

# Give the least distance of two gates round one contact whose fingers differ
proc ::draw::step_pitch {columns left right} {
    set pitch 0
    foreach index [list $left $right] {
        if {[dict get [lindex $columns $index] kind] ne "g"} {
            return 0
        }
    }
    foreach row {n p} {
        set left_width [row_width $columns $left $row]
        set right_width [row_width $columns $right $row]
        if {$left_width == 0 || $right_width == 0 || abs($left_width - $right_width) < 1e-9} continue
        if {$left_width > $right_width} {
            lassign [list $left $right] wide narrow
        } else {
            lassign [list $right $left] wide narrow
        }
        set need [expr {[dict get [lindex $columns $wide] $row l] / 2.0 + [rule diff_extension]
            + [rule poly_diff_space] + [gate_length [lindex $columns $narrow]] / 2.0}]
        set pitch [expr {max($pitch, $need)}]
    }
    return $pitch
}

# Tell whether a contact column joins its two rows with li1 across the gap
proc ::draw::crossing {item} {
    if {[dict get $item kind] ne "c"} {
        return 0
    }
    if {[dict exists $item cross]} {
        return [dict get $item cross]
    }
    if {![dict exists $item n] || ![dict exists $item p]} {
        return 0
    }
    set net [dict get $item n]
    return [expr {$net eq [dict get $item p] && $net ni {= - VGND VPWR}}]
}

proc ::draw::pitch {left right} {
    foreach item [list $left $right] {
        if {[dict get $item kind] eq "g" && [gate_length $item] > [rule gate_length_max]} {
            error "gate [dict get $item name] is longer than the slice allows"
        }
    }
    set kinds [dict get $left kind][dict get $right kind]
    switch -- $kinds {
        cc {
            return [rule pitch_break]
        }
        gg {
            set pitch [expr {([gate_length $left] + [gate_length $right]) / 2.0 + [rule poly_space]}]
            if {[pads_clash $left $right]} {
                return [expr {max($pitch, [rule pitch_gate_gate])}]
            }
            set pad [expr {[rule contact] / 2.0 + [rule poly_enclosure]}]
            foreach one [list $left $right] other [list $right $left] {
                if {[llength [pads $one]] > 0} {
                    set pitch [expr {max($pitch, $pad + [gate_length $other] / 2.0 + [rule poly_space])}]
                }
            }
            return $pitch
        }
        cg - gc {
            if {$kinds eq "cg"} {
                lassign [list $left $right] contact gate
            } else {
                lassign [list $right $left] contact gate
            }
            set pitch [expr {max([rule pitch_contact_gate],
                [rule contact] / 2.0 + [rule contact_gate] + [gate_length $gate] / 2.0)}]

            # Keep a gate pad clear of the li1 of the contact beside it
            set levels [pads $gate]
            if {[llength $levels] > 0 && ([crossing $contact]
                    || ("low" in $levels && [has_contact $contact n])
                    || ("high" in $levels && [has_contact $contact p]))} {
                set pitch [expr {max($pitch, [rule pitch_cross_gate])}]
            }
            return $pitch
        }
        default {
            error "unknown column kinds $kinds"
        }
    }
}

# Tell whether a contact column has a diffusion contact in a row
proc ::draw::has_contact {item row} {
    return [expr {[dict exists $item $row] && [dict get $item $row] ni {= -}}]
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
    variable cuts
    array unset cuts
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
                lassign [contact_diffusion $columns $index $row $diffusion] bottom top
                if {[dict get $item $row] ne "="} {
                    set cuts([dict get $item name],$row) [contact_stack $contact $x $bottom $top [crossing $item]]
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

            # Widen the poly across the gap to the longer gate, clear of both rows
            set longer [expr {max([dict get $item n l], [dict get $item p l])}]
            if {$longer > $length} {
                set space [rule poly_diff_space]
                set low [expr {[lindex [row_span n [dict get $item n w]] 1] + $space}]
                set high [expr {[lindex [row_span p [dict get $item p w]] 0] - $space}]
                paint_rect poly [expr {$x - $longer / 2.0}] $low [expr {$x + $longer / 2.0}] $high
            }
            foreach row {n p} transistor {nmos pmoshvt} {
                set width [dict get $item $row w]
                set gate [dict get $item $row l]
                lassign [row_span $row $width] low high
                paint_rect $transistor [expr {$x - $gate / 2.0}] $low [expr {$x + $gate / 2.0}] $high
            }
        }
    }
}

# Draw a contact column's diffusion in one row and return the span that
# holds its contacts. The full core covers only the narrower neighbour's
# finger, because the poly of a narrow gate runs on to its pad beside the
# taller finger of the other neighbour.
proc ::draw::contact_diffusion {columns index row diffusion} {
    set x [x $index]
    set core [expr {[rule contact] / 2.0 + [rule diff_enclosure]}]
    set gates {}
    foreach side {-1 1} {
        set neighbour [expr {$index + $side}]
        if {$neighbour < 0 || $neighbour >= [llength $columns]} continue
        if {[dict get [lindex $columns $neighbour] kind] ne "g"} continue
        set width [row_width $columns $neighbour $row]
        if {$width == 0} continue
        lappend gates [list $neighbour $width]
    }
    set gates [lsort -real -index 1 $gates]
    lassign [lindex $gates 0] narrow narrow_width
    lassign [row_span $row $narrow_width] bottom top
    paint_rect $diffusion [expr {$x - $core}] $bottom [expr {$x + $core}] $top

    # Reach each gate at its own width, clear of the narrower gate's poly
    foreach gate $gates {
        lassign $gate neighbour width
        lassign [row_span $row $width] neck_bottom neck_top
        set other [x $neighbour]
        set left [expr {min($x, $other)}]
        set right [expr {max($x, $other)}]
        if {$width > $narrow_width + 1e-9} {
            set clear [expr {[gate_length [lindex $columns $narrow]] / 2.0 + [rule poly_diff_space]}]
            if {[x $narrow] < $x} {
                set left [expr {max($x - $core, [x $narrow] + $clear)}]
            } else {
                set right [expr {min($x + $core, [x $narrow] - $clear)}]
            }
        }
        paint_rect $diffusion $left $neck_bottom $right $neck_top
    }
    return [list $bottom $top]
}

# Stack diffusion contacts from the row's inner edge, with their li1 strip
proc ::draw::contact_stack {layer x bottom top {crossing 0}} {
    set size [rule contact]
    set half [expr {$size / 2.0}]
    set step [expr {2 * $size}]
    set end [expr {$half + [rule li_enclosure_end]}]
    set low [expr {$bottom + [rule diff_enclosure_end] + $half}]
    set high [expr {$top - [rule diff_enclosure_end] - $half}]

    # Keep the li1 strip clear of the li1 rail beyond the row
    set rail [expr {[rule li_rail_width] / 2.0 + [rule li_space] + $end}]
    if {$layer eq "ndiffc"} {
        set low [expr {max($low, $rail)}]
    } else {
        set high [expr {min($high, [rule row_height] - $rail)}]
    }

    # Keep the li1 strip clear of a gate pad at the middle level
    if {!$crossing} {
        set pad [expr {$half + [rule li_enclosure_end] + [rule li_space] + $end}]
        if {$layer eq "ndiffc"} {
            set high [expr {min($high, [rule poly_mid_y] - $pad)}]
        } else {
            set low [expr {max($low, [rule poly_mid_y] + $pad)}]
        }
    }
    if {$high < $low - 1e-9} {
        error "no room for a $layer contact at x $x between $bottom and $top"
    }
    set count [expr {int(floor(($high - $low) / $step + 1e-6)) + 1}]
    if {$layer eq "ndiffc"} {
        set first $high
        set step [expr {-$step}]
    } else {
        set first $low
    }
    set last [expr {$first + ($count - 1) * $step}]
    for {set index 0} {$index < $count} {incr index} {
        cut $layer $x [expr {$first + $index * $step}]
    }
    set half_li [expr {[rule li_width] / 2.0}]
    li [list $x [expr {min($first, $last) - $end + $half_li}] $x [expr {max($first, $last) + $end - $half_li}]]
    return [lmap index [lsearch -all [lrepeat $count 0] 0] {format %.3f [expr {$first + $index * $step}]}]
}

# Give the contact cut centres of a row at a column, the inner one first
proc ::draw::contact_ys {name row} {
    variable cuts
    if {![info exists cuts($name,$row)]} {
        error "no $row contacts at column $name"
    }
    return $cuts($name,$row)
}

# Give the middle y of a row's contacts at a column
proc ::draw::contact_y {columns name row} {
    variable cuts
    if {[info exists cuts($name,$row)]} {
        set ys $cuts($name,$row)
        return [format %.3f [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]]
    }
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
    if {$level ni {low mid high}} {
        error "unknown poly contact level $level"
    }
    if {$level ne "mid"} {
        narrow_check $gate_name $level
    }
    set x [x $gate_name]
    set y [rule poly_${level}_y]
    set half_contact [expr {[rule contact] / 2.0}]
    set side [expr {$half_contact + [rule poly_enclosure]}]
    set end [expr {$half_contact + [rule poly_enclosure_end]}]
    paint_rect poly [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]
    variable placed
    set item [lindex $placed [lsearch -exact [column_names $placed] $gate_name]]
    set length [gate_length $item]

    # Keep a pad's poly in one row as long as that row's gate
    if {$row in {n p} && [dict exists $item $row l]} {
        set length [dict get $item $row l]
    }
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

# Refuse a low or high pad beside a finger taller than the narrow band
proc ::draw::narrow_check {gate_name level} {
    variable placed
    set index [lsearch -exact [column_names $placed] $gate_name]
    if {$level eq "low"} {
        set row n
        set limit [expr {[rule ndiff_narrow_top] - [rule ndiff_bottom]}]
    } else {
        set row p
        set limit [expr {[rule pdiff_top] - [rule pdiff_narrow_bottom]}]
    }
    foreach neighbour [list [expr {$index - 1}] $index [expr {$index + 1}]] {
        if {$neighbour < 0 || $neighbour >= [llength $placed]} continue
        if {[row_width $placed $neighbour $row] > $limit + 1e-9} {
            error "the $level pad of $gate_name sits beside a $row finger wider than the narrow band"
        }
    }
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

# Draw a signal pin as a met1 bar over the met1 pad of a contact of its net,
# along x unless the direction is v, or as a short box (b) where neither bar
# fits between the wires round it. The pad must lie along the bar too.
proc ::draw::signal_pin {name x y anchor {class input} {direction h}} {
    lassign $anchor anchor_x anchor_y
    set half [expr {[rule met1_width] / 2.0}]
    set long [on_grid [expr {[rule met1_min_area] / [rule met1_width] / 2.0}]]
    set pad [expr {[rule contact] / 2.0 + [rule mcon_enclosure]}]
    set pad_end [expr {[rule contact] / 2.0 + [rule mcon_enclosure_end]}]
    if {$direction eq "v"} {
        lassign [list $half $long] along_x along_y
        set misses [expr {abs($y - $anchor_y) >= $long + $pad_end - 1e-6 || abs($x - $anchor_x) >= $half + $pad - 1e-6}]
    } elseif {$direction eq "b"} {
        set along_y [expr {[rule pin_box_height] / 2.0}]
        set along_x [on_grid [expr {[rule met1_min_area] / [rule pin_box_height] / 2.0}]]
        set misses [expr {abs($x - $anchor_x) >= $along_x + $pad_end - 1e-6 || abs($y - $anchor_y) >= $along_y + $pad - 1e-6}]
    } else {
        lassign [list $long $half] along_x along_y
        set misses [expr {abs($x - $anchor_x) >= $long + $pad_end - 1e-6 || abs($y - $anchor_y) >= $half + $pad - 1e-6}]
    }
    if {$misses} {
        error "pin $name at ($x, $y) does not overlap its contact at ($anchor_x, $anchor_y)"
    }
    set box [list [expr {$x - $along_x}] [expr {$y - $along_y}] [expr {$x + $along_x}] [expr {$y + $along_y}]]
    paint_rect metal1 {*}$box

    # Bridge an offset bar to its pad, to leave no notch between them
    if {$direction eq "h"} {
        m1 [list $anchor_x $anchor_y $anchor_x $y]
    } else {
        m1 [list $anchor_x $anchor_y $x $anchor_y]
    }
    pin_label $name metal1 {*}$box $class signal
}

# Draw a fire pin on the fire track, centred on a wire at x or, to keep the
# left side free, reaching right from the wire's left edge
proc ::draw::fire_pin {name x {class input} {align centre}} {
    set y [rule fire_y]
    set half [expr {[rule met1_width] / 2.0}]
    set long [on_grid [expr {[rule met1_min_area] / [rule met1_width] / 2.0}]]
    if {$align eq "right"} {
        set x [expr {$x - $half + $long}]
    }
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
