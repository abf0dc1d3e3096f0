# Configuration column tiler

set ::column_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $::column_root rules slice.tcl]
source [file join $::column_root rules check.tcl]

namespace eval ::column {
    # One unit of a .mag file at magscale 1 2, in um
    variable mag_unit 0.005
    # Diffusion layers of a drawn cell, by the well whose tap they need
    variable diffusion {
        pdiff  {pdiffusion pdiffc pdiff pdc psd pdiffcontact}
        ndiff  {ndiffusion ndiffc ndiff ndc nsd ndiffcontact}
    }
    # The tap contact layers of a placed tap cell, by the well they tie
    variable tap_contact {
        pdiff nsubdiffcont
        ndiff psubdiffcont
    }
}

# Read N, a whole number of at least 1, or fail with a sentence
proc ::column::count {text} {
    if {$text eq ""} {
        error "give the number of stage rows: tclsh orderchain.tcl column N"
    }
    if {![regexp {^[0-9]+$} $text]} {
        error "N must be a whole number of at least 1, not \"$text\""
    }
    set n [scan $text %d]
    if {$n < 1} {
        error "N must be a whole number of at least 1, not \"$text\""
    }
    return $n
}

# Read a .mag file once
proc ::column::mag_text {file} {
    variable texts
    if {![info exists texts($file)]} {
        if {![file readable $file]} {
            error "no layout at $file"
        }
        set handle [open $file]
        set texts($file) [read $handle]
        close $handle
    }
    return $texts($file)
}

# Find a cell's .mag file in the project or the kit
proc ::column::mag_file {cell} {
    set own [file join $::column_root mag $cell.mag]
    if {[file exists $own]} {
        return $own
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the kit cell $cell cannot be read"
    }
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag $cell.mag]
    if {![file exists $kit]} {
        error "no layout of $cell in mag/ or in the kit's sky130_fd_sc_hd"
    }
    return $kit
}

# Give the rectangles of some layers of a .mag file, in um
proc ::column::mag_rects {file layers} {
    variable mag_unit
    set rects {}
    set layer ""
    foreach line [split [mag_text $file] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {$layer in $layers && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            lappend rects [list [expr {$x0 * $mag_unit}] [expr {$y0 * $mag_unit}] \
                               [expr {$x1 * $mag_unit}] [expr {$y1 * $mag_unit}]]
        }
    }
    return $rects
}

# Give the rectangle of a port label of a .mag file, in um
proc ::column::mag_label {file name} {
    variable mag_unit
    if {![regexp -line "^flabel \\S+ (-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+) .* [string map {[ \\[ ] \\]} $name]\$" \
              [mag_text $file] -> x0 y0 x1 y1]} {
        error "[file tail $file] has no label $name"
    }
    return [list [expr {$x0 * $mag_unit}] [expr {$y0 * $mag_unit}] [expr {$x1 * $mag_unit}] [expr {$y1 * $mag_unit}]]
}

# Give the width of a cell from its fixed bounding box, in um
proc ::column::mag_width {file} {
    variable mag_unit
    if {![regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} [mag_text $file] -> x0 y0 x1 y1]} {
        error "[file tail $file] has no FIXED_BBOX"
    }
    return [expr {($x1 - $x0) * $mag_unit}]
}

# Give the ports of a cell in schematic order
proc ::column::ports {cell} {
    set file [file join $::column_root cells $cell $cell.spice]
    if {![file readable $file]} {
        error "no schematic of $cell at $file"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    if {![regexp -line -nocase "^\\.subckt $cell (.*)\$" $text -> ports]} {
        error "$file has no .subckt $cell"
    }
    return $ports
}

# Name the net of a cell pin in stage k of an n-stage column
proc ::column::pin_net {k n cell pin} {
    switch -- $pin {
        VGND - VNB { return VGND }
        VPWR - VPB { return VPWR }
        mc { return mc }
        mc_n { return mc_n }
        fire - G { return "fire\[$k\]" }
    }
    switch -- $cell/$pin {
        gasp_pred_drv/pred - gasp_and/pred { return [wire $k $n] }
        gasp_pred_drv/pred_n - gasp_and/pred_n { return [wire_n $k $n] }
        gasp_and/succ - gasp_succ_drv/succ { return [wire [expr {$k + 1}] $n] }
        gasp_succ_drv/succ_n { return [wire_n [expr {$k + 1}] $n] }
        cfg_latch_hvt/D { return [data [expr {$k - 1}] $n] }
        cfg_latch_hvt/Q { return [data $k $n] }
        cfg_latch_hvt/Q_N { return "q_n\[$k\]" }
    }
    error "the column joins no net to $cell pin $pin"
}

# State wire j joins succ of stage j-1 and pred of stage j; its ends are ports
proc ::column::wire {j n} {
    if {$j == 0} { return head }
    if {$j == $n} { return tail }
    return "w\[$j\]"
}

proc ::column::wire_n {j n} {
    if {$j == 0} { return head_n }
    if {$j == $n} { return tail_n }
    return "w_n\[$j\]"
}

# Data j is Q of latch j and D of latch j+1
proc ::column::data {j n} {
    if {$j < 0} { return din }
    if {$j == $n - 1} { return dout }
    return "q\[$j\]"
}

# Give the rail at which a net's jog lies, and the jog's offset from it.
# The rule table gives each kind of jog a level, in jog offsets above
# (positive) or below (negative) its rail.
proc ::column::jog_of {table net n} {
    set offset [::slice::get $table jog_offset]
    set levels [::slice::get $table jog_levels]
    switch -regexp -matchvar match -- $net {
        {^head$} { return [list 0 [expr {[dict get $levels state] * $offset}]] }
        {^tail$} { return [list $n [expr {[dict get $levels state] * $offset}]] }
        {^head_n$} { return [list 0 [expr {[dict get $levels complement] * $offset}]] }
        {^tail_n$} { return [list $n [expr {[dict get $levels complement] * $offset}]] }
        {^din$} { return [list 0 [expr {[dict get $levels data] * $offset}]] }
        {^dout$} { return [list $n [expr {[dict get $levels data] * $offset}]] }
        {^w\[(\d+)\]$} { return [list [lindex $match 1] [expr {[dict get $levels state] * $offset}]] }
        {^w_n\[(\d+)\]$} { return [list [lindex $match 1] [expr {[dict get $levels complement] * $offset}]] }
        {^q\[(\d+)\]$} { return [list [expr {[lindex $match 1] + 1}] [expr {[dict get $levels data] * $offset}]] }
    }
    error "the net $net has no jog"
}

# Map a cell's own y to the column's y in row k
proc ::column::row_y {table k y} {
    set height [::slice::get $table row_height]
    if {$k % 2 == 0} {
        return [expr {$k * $height + $y}]
    }
    return [expr {($k + 1) * $height - $y}]
}

proc ::column::rect {x0 y0 x1 y1} {
    return [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
}

# A square centred on a point
proc ::column::square {x y side} {
    set half [expr {$side / 2.0}]
    return [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# A box centred on a point
proc ::column::centred {x y width height} {
    set w [expr {$width / 2.0}]
    set h [expr {$height / 2.0}]
    return [list [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]]
}

# The shapes of a via1 at a point: the cut and both metal pads, the met1 pad
# longer along x (the pins' bars lie under the fire track) and the met2 pad
# along y (the tracks' direction)
proc ::column::via1 {table net x y {shape h}} {
    set size [::slice::get $table via1_size]
    set tall [expr {$size + 2 * [::slice::get $table via1_enclosure_end]}]
    set pad [expr {$shape eq "h" ? [centred $x $y $tall $size] : [centred $x $y $size $tall]}]
    return [list \
        [list via1 $net {*}[square $x $y $size]] \
        [list metal1 $net {*}$pad] \
        [list metal2 $net {*}[centred $x $y $size $tall]]]
}

# The shapes of a via2 at a point: the cut and both metal pads
proc ::column::via2 {table net x y} {
    set size [::slice::get $table via2_size]
    set tall [expr {$size + 2 * [::slice::get $table via2_met2_end]}]
    set m3 [expr {$size + 2 * [::slice::get $table via2_met3_enclosure]}]
    return [list \
        [list via2 $net {*}[square $x $y $size]] \
        [list metal2 $net {*}[centred $x $y $size $tall]] \
        [list metal3 $net {*}[square $x $y $m3]]]
}

# Tell whether two boxes overlap or share an edge
proc ::column::touch {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$bx0 <= $ax1 + 1e-9 && $ax0 <= $bx1 + 1e-9 && $by0 <= $ay1 + 1e-9 && $ay0 <= $by1 + 1e-9}]
}

# Split a cell's met1 into the pieces joined to a pin's label and the rest
proc ::column::pin_metal {cell pin} {
    set rects [mag_rects [mag_file $cell] {metal1 viali}]
    set own [list [mag_label [mag_file $cell] $pin]]
    set changed 1
    while {$changed} {
        set changed 0
        set rest {}
        foreach box $rects {
            set joined 0
            foreach piece $own {
                if {[touch $box $piece]} {
                    set joined 1
                    break
                }
            }
            if {$joined} {
                lappend own $box
                set changed 1
            } else {
                lappend rest $box
            }
        }
        set rects $rest
    }
    return [list $own $rects]
}

# Tell whether the gap between two boxes is wholly covered by some boxes,
# so that no notch lies between them; points on the layout grid stand for it
proc ::column::filled {a b boxes} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set gx0 [expr {min($ax1, $bx1)}]
    set gx1 [expr {max($ax0, $bx0)}]
    set gy0 [expr {min($ay1, $by1)}]
    set gy1 [expr {max($ay0, $by0)}]
    if {$gx0 > $gx1} { lassign [list [expr {max($ax0, $bx0)}] [expr {min($ax1, $bx1)}]] gx0 gx1 }
    if {$gy0 > $gy1} { lassign [list [expr {max($ay0, $by0)}] [expr {min($ay1, $by1)}]] gy0 gy1 }
    variable mag_unit
    set half [expr {$mag_unit / 2.0}]
    for {set x [expr {$gx0 + $half}]} {$x < $gx1} {set x [expr {$x + $mag_unit}]} {
        for {set y [expr {$gy0 + $half}]} {$y < $gy1} {set y [expr {$y + $mag_unit}]} {
            set inside 0
            foreach box $boxes {
                lassign $box x0 y0 x1 y1
                if {$x > $x0 && $x < $x1 && $y > $y0 && $y < $y1} {
                    set inside 1
                    break
                }
            }
            if {!$inside} {
                return 0
            }
        }
    }
    return 1
}

# Find where on a pin a via1 fits: the shift along y from the table's pin
# position and the met1 pad, whose long side may lie along x or y. The pad
# must be centred on the pin's label, touch no met1 of another net, and keep
# the met1 spacing from every met1 of the cell that it does not touch, of its
# own net too, because Magic measures the notch between them. The least shift wins, a pad along the
# pin's bar first.
proc ::column::via_spot {table cell pin} {
    variable spots
    if {[info exists spots($cell/$pin)]} {
        return $spots($cell/$pin)
    }
    lassign [dict get [::slice::get $table pins] $cell $pin] x y
    lassign [mag_label [mag_file $cell] $pin] lx0 ly0 lx1 ly1
    lassign [pin_metal $cell $pin] own others
    set size [::slice::get $table via1_size]
    set long [expr {$size + 2 * [::slice::get $table via1_enclosure_end]}]
    set space [::slice::get $table met1_space]
    set shapes [expr {($lx1 - $lx0) >= ($ly1 - $ly0) ? {h v} : {v h}}]
    set grid [::slice::get $table grid]
    for {set step 0} {$step <= 120} {incr step} {
        foreach sign {1 -1} {
            set dy [expr {$sign * $step * $grid}]
            set cy [expr {$y + $dy}]
            if {$cy < $ly0 - 1e-9 || $cy > $ly1 + 1e-9} {
                continue
            }
            foreach shape $shapes {
                set pad [expr {$shape eq "h" ? [centred $x $cy $long $size] : [centred $x $cy $size $long]}]
                set clear 1
                foreach box [concat $own $others] mine [concat [lrepeat [llength $own] 1] [lrepeat [llength $others] 0]] {
                    if {$mine && ([touch $box $pad] || [filled $pad $box $own])} {
                        continue
                    }
                    lassign $box bx0 by0 bx1 by1
                    lassign $pad px0 py0 px1 py1
                    set dx [expr {max($bx0 - $px1, $px0 - $bx1, 0.0)}]
                    set gap [expr {max($by0 - $py1, $py0 - $by1, 0.0)}]
                    if {hypot($dx, $gap) < $space - 1e-9 || ($dx <= 1e-9 && $gap <= 1e-9)} {
                        set clear 0
                        break
                    }
                }
                if {$clear} {
                    set spots($cell/$pin) [list [format %.3f $dy] $shape]
                    return $spots($cell/$pin)
                }
            }
        }
    }
    error "no via1 fits on $cell pin $pin"
}

# Build the plan of an n-stage column: its rows, instances, nets, shapes and
# labels. Every layout and schematic of the column is written from it.
proc ::column::plan {table n} {
    set problems [::slice::check $table]
    if {[llength $problems] > 0} {
        error "the slice rule table has problems: [join $problems {; }]"
    }
    set n [count $n]
    set site [::slice::get $table site_width]
    set height [::slice::get $table row_height]
    set tracks [::slice::get $table tracks]
    set pins [::slice::get $table pins]
    set half_jog [expr {[::slice::get $table jog_width] / 2.0}]
    set offset [::slice::get $table jog_offset]
    set levels [dict values [::slice::get $table jog_levels]]
    set bottom [expr {min(0, [tcl::mathfunc::min {*}$levels]) * $offset - $half_jog}]
    set top [expr {$n * $height + max(0, [tcl::mathfunc::max {*}$levels]) * $offset + $half_jog}]

    # Slots of the slice from left to right
    set slots {}
    set x 0.0
    set order [::slice::get $table slice_order]
    foreach slot $order {
        set width [expr {[::slice::get $table cell_sites $slot] * $site}]
        lappend slots [list $slot $x $width]
        set x [expr {$x + $width}]
    }
    set row_width $x

    set instances {}
    set shapes {}
    set labels {}
    set taps {}
    set reached {}
    set jogs {}
    for {set k 0} {$k < $n} {incr k} {
        set y [expr {$k * $height}]
        set flip [expr {$k % 2}]
        foreach entry $slots index [lsearch -all $order *] {
            lassign $entry slot slot_x slot_width
            if {[dict exists [::slice::get $table stand_ins] $slot]} {
                # The kit's cells stand in until the slot's own cell is drawn;
                # a slot at the right end takes them in reverse, tap outermost
                set cells [dict get [::slice::get $table stand_ins] $slot]
                if {$index == [llength $order] - 1} {
                    set cells [lreverse $cells]
                }
                set at $slot_x
                foreach cell $cells position [lsearch -all $cells *] {
                    set width [mag_width [mag_file $cell]]
                    lappend instances [dict create name r${k}_${slot}_$index\_$position cell $cell x $at y $y flip $flip kit 1]
                    if {$slot in [::slice::get $table tap_slots]
                        && [llength [mag_rects [mag_file $cell] {nsubdiffcont psubdiffcont}]] > 0} {
                        lappend taps [list $k $cell $at]
                    }
                    set at [expr {$at + $width}]
                }
                if {abs($at - $slot_x - $slot_width) > 1e-6} {
                    error "the kit cells [join $cells {, }] fill [format %.2f [expr {$at - $slot_x}]] um of the $slot slot, which is [format %.2f $slot_width] um"
                }
                continue
            }
            set connections {}
            foreach pin [ports $slot] {
                lappend connections $pin [pin_net $k $n $slot $pin]
            }
            lappend instances [dict create name r${k}_$slot cell $slot x $slot_x y $y flip $flip kit 0 \
                                   connections $connections]
        }

        # The vias on the pins that the tracks serve, and the drops to the jogs
        foreach {track serves} [::slice::get $table track_pins] {
            lassign $serves cell pin
            set net [pin_net $k $n $cell $pin]
            set track_x [dict get $tracks $track]
            lassign [via_spot $table $cell $pin] dy shape
            set pin_y [row_y $table $k [expr {[lindex [dict get $pins $cell $pin] 1] + $dy}]]
            lappend shapes {*}[via1 $table $net $track_x $pin_y $shape]
            dict lappend reached $net [list via1 $track_x $pin_y]
            if {$net in {mc mc_n}} {
                continue
            }
            lassign [jog_of $table $net $n] rail level
            set jog_y [expr {$rail * $height + $level}]
            set half [expr {[::slice::get $table met2_width] / 2.0}]
            lappend shapes [list metal2 $net {*}[rect [expr {$track_x - $half}] $pin_y [expr {$track_x + $half}] $jog_y]]
            lappend shapes {*}[via2 $table $net $track_x $jog_y]
            dict lappend jogs [list $net $rail $jog_y] $track_x
        }

        # The fire strap along the fire track, from the first fire pin to the latch's G
        set ends {}
        foreach {cell pin} {gasp_pred_drv fire gasp_and fire gasp_succ_drv fire cfg_latch_hvt G} {
            lassign [mag_label [mag_file $cell] $pin] x0 y0 x1 y1
            set origin [::slice::origin $table $cell]
            lappend ends [expr {$origin + $x0}] [expr {$origin + $x1}]
        }
        set fire_y [row_y $table $k [::slice::get $table fire_y]]
        set half [expr {[::slice::get $table met1_width] / 2.0}]
        set strap [list [tcl::mathfunc::min {*}$ends] [expr {$fire_y - $half}] [tcl::mathfunc::max {*}$ends] [expr {$fire_y + $half}]]
        lappend shapes [list metal1 "fire\[$k\]" {*}$strap]
        lappend labels [list "fire\[$k\]" metal1 {*}$strap 0]
    }

    # The jogs: met3 at their level from the first via to the last, at least
    # the least met3 area long
    set pad [expr {[::slice::get $table via2_size] / 2.0 + [::slice::get $table via2_met3_enclosure]}]
    set least [expr {[::slice::get $table met3_min_area] / [::slice::get $table jog_width]}]
    dict for {key xs} $jogs {
        lassign $key net rail jog_y
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - $pad}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + $pad}]
        if {$x1 - $x0 < $least} {
            set grid [::slice::get $table grid]
            set grow [expr {ceil(($least - ($x1 - $x0)) / 2.0 / $grid) * $grid}]
            set x0 [expr {$x0 - $grow}]
            set x1 [expr {$x1 + $grow}]
        }
        set box [list $x0 [expr {$jog_y - $half_jog}] $x1 [expr {$jog_y + $half_jog}]]
        lappend shapes [list metal3 $net {*}$box]
        lappend labels [list $net metal3 {*}$box [expr {$net in [::slice::get $table column_ports]}]]
    }

    # mc and mc_n run straight, and the supply straps join every rail of theirs
    set half [expr {[::slice::get $table met2_width] / 2.0}]
    foreach net {mc mc_n} {
        set x [dict get $tracks $net]
        set box [list [expr {$x - $half}] $bottom [expr {$x + $half}] $top]
        lappend shapes [list metal2 $net {*}$box]
        lappend labels [list $net metal2 {*}$box 1]
    }
    set strap_half [expr {[::slice::get $table strap_width] / 2.0}]
    foreach net {VGND VPWR} key {strap_vgnd strap_vpwr} first {0 1} {
        set x [::slice::get $table $key]
        set box [list [expr {$x - $strap_half}] $bottom [expr {$x + $strap_half}] $top]
        lappend shapes [list metal2 $net {*}$box]
        lappend labels [list $net metal2 {*}$box 1]
        for {set rail $first} {$rail <= $n} {incr rail 2} {
            lappend shapes {*}[via1 $table $net $x [expr {$rail * $height}]]
        }
    }

    return [dict create n $n width $row_width height [expr {$n * $height}] bottom $bottom top $top \
                instances $instances shapes $shapes labels $labels taps $taps reached $reached]
}

# The spacing that a layer of the plan keeps between nets
proc ::column::spacing {table layer} {
    switch -- $layer {
        metal1 { return [::slice::get $table met1_space] }
        metal2 { return [::slice::get $table met2_space] }
        metal3 { return [::slice::get $table met3_space] }
        via1 - via2 { return 0.0 }
    }
    error "the plan has no spacing for $layer"
}

# Tell whether two boxes come within a distance of each other (touching
# counts), by their gap along x and along y
proc ::column::near {a b space} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max($bx0 - $ax1, $ax0 - $bx1, 0.0)}]
    set dy [expr {max($by0 - $ay1, $ay0 - $by1, 0.0)}]
    return [expr {hypot($dx, $dy) < $space - 1e-9 || ($dx <= 1e-9 && $dy <= 1e-9)}]
}

# List every pair of shapes of different nets on one layer that touch or come
# within the layer's spacing, vertical against horizontal included
proc ::column::clashes {table shapes} {
    set found {}
    set by_layer {}
    foreach shape $shapes {
        dict lappend by_layer [lindex $shape 0] $shape
    }
    dict for {layer list} $by_layer {
        set space [spacing $table $layer]
        set sorted [lsort -real -index 2 $list]
        set count [llength $sorted]
        for {set i 0} {$i < $count} {incr i} {
            set a [lindex $sorted $i]
            set a_x1 [lindex $a 4]
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set b [lindex $sorted $j]
                if {[lindex $b 2] > $a_x1 + $space} {
                    break
                }
                if {[lindex $a 1] ne [lindex $b 1] && [near [lrange $a 2 5] [lrange $b 2 5] $space]} {
                    lappend found "$layer: [lindex $a 1] at [format {%.3f %.3f %.3f %.3f} {*}[lrange $a 2 5]] and [lindex $b 1] at [format {%.3f %.3f %.3f %.3f} {*}[lrange $b 2 5]]"
                }
            }
        }
    }
    return $found
}

# Group a net's shapes into pieces that touch on one layer or through a via
proc ::column::pieces {shapes} {
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    proc find {name i} {
        upvar 1 $name parent
        while {$parent($i) != $i} {
            set i $parent($i)
        }
        return $i
    }
    set joins {metal1 {metal1 via1} metal2 {metal2 via1 via2} metal3 {metal3 via2} via1 {metal1 metal2 via1} via2 {metal2 metal3 via2}}
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $shapes $i]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set b [lindex $shapes $j]
            if {[lindex $b 0] ni [dict get $joins [lindex $a 0]]} {
                continue
            }
            lassign [lrange $a 2 5] ax0 ay0 ax1 ay1
            lassign [lrange $b 2 5] bx0 by0 bx1 by1
            if {$bx0 < $ax1 - 1e-9 && $ax0 < $bx1 - 1e-9 && $by0 < $ay1 - 1e-9 && $ay0 < $by1 - 1e-9} {
                set parent([find parent $i]) [find parent $j]
            }
        }
    }
    set groups {}
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [find parent $i] [lindex $shapes $i]
    }
    return [dict values $groups]
}

# Tell whether a net's shapes join every point given, each a layer and x y
proc ::column::joins {shapes net points} {
    set own {}
    foreach shape $shapes {
        if {[lindex $shape 1] eq $net} {
            lappend own $shape
        }
    }
    set groups [pieces $own]
    set hit {}
    foreach point $points {
        lassign $point layer x y
        set where -1
        foreach group $groups index [lsearch -all $groups *] {
            foreach shape $group {
                lassign [lrange $shape 2 5] x0 y0 x1 y1
                if {[lindex $shape 0] eq $layer && $x >= $x0 - 1e-9 && $x <= $x1 + 1e-9 && $y >= $y0 - 1e-9 && $y <= $y1 + 1e-9} {
                    set where $index
                    break
                }
            }
            if {$where >= 0} break
        }
        lappend hit $where
    }
    return [expr {[llength $hit] > 0 && -1 ni $hit && [llength [lsort -unique $hit]] == 1}]
}

# The distance from a point to the nearest point of a box
proc ::column::distance {x y box} {
    lassign $box x0 y0 x1 y1
    set dx [expr {max($x0 - $x, $x - $x1, 0.0)}]
    set dy [expr {max($y0 - $y, $y - $y1, 0.0)}]
    return [expr {hypot($dx, $dy)}]
}

# List every diffusion of a row's drawn cells that lies farther than the
# rule table's reach from the contact of a placed tap of its well. Corners
# and edge midpoints of each diffusion box stand for its points.
proc ::column::tap_reach {table plan} {
    variable diffusion
    variable tap_contact
    set reach [::slice::get $table tap_distance]
    set far {}
    set contacts {}
    foreach tap [dict get $plan taps] {
        lassign $tap k cell x
        foreach {well layer} $tap_contact {
            foreach box [mag_rects [mag_file $cell] $layer] {
                lassign $box x0 y0 x1 y1
                dict lappend contacts "$k $well" [list [expr {$x + $x0}] $y0 [expr {$x + $x1}] $y1]
            }
        }
    }
    foreach instance [dict get $plan instances] {
        if {[dict get $instance kit] || [dict get $instance y] > 0} {
            continue
        }
        set cell [dict get $instance cell]
        set x [dict get $instance x]
        foreach {well layers} $diffusion {
            if {![dict exists $contacts "0 $well"]} {
                lappend far "$cell: no tap of its well ($well) in the row"
                continue
            }
            foreach box [mag_rects [mag_file $cell] $layers] {
                lassign $box x0 y0 x1 y1
                set x0 [expr {$x + $x0}]
                set x1 [expr {$x + $x1}]
                set xm [expr {($x0 + $x1) / 2.0}]
                set ym [expr {($y0 + $y1) / 2.0}]
                foreach {px py} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1 $xm $y0 $xm $y1 $x0 $ym $x1 $ym] {
                    set nearest 1e9
                    foreach contact [dict get $contacts "0 $well"] {
                        set nearest [expr {min($nearest, [distance $px $py $contact])}]
                    }
                    if {$nearest > $reach + 1e-9} {
                        lappend far [format "%s %s at (%.3f, %.3f) is %.2f um from a tap contact" $cell $well $px $py $nearest]
                    }
                }
            }
        }
    }
    return $far
}

# Every problem of a plan, as sentences: shapes of different nets too near,
# a state wire that does not join succ of the stage before to pred of its
# stage, a net that does not join all its pins, a jog off its rail's levels, and
# diffusion out of a tap's reach
proc ::column::problems {table plan} {
    set problems [clashes $table [dict get $plan shapes]]
    set n [dict get $plan n]
    set height [::slice::get $table row_height]
    set tracks [::slice::get $table tracks]
    set pins [::slice::get $table pins]
    set shapes [dict get $plan shapes]
    for {set j 0} {$j <= $n} {incr j} {
        set points {}
        if {$j > 0} {
            set y [row_y $table [expr {$j - 1}] [lindex [dict get $pins gasp_succ_drv succ] 1]]
            lappend points [list via1 [dict get $tracks succ_out] $y]
        }
        if {$j < $n} {
            set y [row_y $table $j [lindex [dict get $pins gasp_pred_drv pred] 1]]
            lappend points [list via1 [dict get $tracks pred_in] $y]
        }
        set net [wire $j $n]
        if {![joins $shapes $net $points]} {
            lappend problems "the state wire $net does not join succ of stage [expr {$j - 1}] to pred of stage $j"
        }
    }
    dict for {net points} [dict get $plan reached] {
        if {![joins $shapes $net $points]} {
            lappend problems "the net $net does not join every pin that it serves"
        }
    }
    set offset [::slice::get $table jog_offset]
    set levels [lsort -unique [dict values [::slice::get $table jog_levels]]]
    foreach shape $shapes {
        lassign $shape layer net x0 y0 x1 y1
        if {$layer ne "metal3"} {
            continue
        }
        set y [expr {($y0 + $y1) / 2.0}]
        set landed 0
        for {set rail 0} {$rail <= $n} {incr rail} {
            foreach level $levels {
                if {abs($y - $rail * $height - $level * $offset) < 1e-6} {
                    set landed 1
                }
            }
        }
        if {!$landed} {
            lappend problems [format "the jog of %s at y %.3f is off the levels of a rail" $net $y]
        }
    }
    lappend problems {*}[tap_reach $table $plan]
    return $problems
}

# Write the column schematic from the plan and the cell schematics' ports
proc ::column::schematic {plan name} {
    set lines [list "* $name: the column of [dict get $plan n] stage rows" \
                   "* Written by tcl/column.tcl from its plan and the cell schematics (tclsh orderchain.tcl column [dict get $plan n]); do not edit." \
                   "* The kit's tap and fill cells of the layout have no devices and are left out." \
                   "" ".subckt $name [::slice::get $::slice::table column_ports]"]
    foreach instance [dict get $plan instances] {
        if {[dict get $instance kit]} {
            continue
        }
        set nets {}
        foreach {pin net} [dict get $instance connections] {
            lappend nets $net
        }
        lappend lines "X[dict get $instance name] [join $nets { }] [dict get $instance cell]"
    }
    lappend lines ".ends $name" ""
    return [join $lines \n]
}

# Write the Magic Tcl script that draws the column from the plan
proc ::column::magic_script {plan name folder} {
    set lines [list "# $name: written by tcl/column.tcl from its plan; do not edit" \
                   "addpath $::column_root/mag" "drc off" "load $name -silent" "select top cell" "erase *"]
    foreach instance [dict get $plan instances] {
        set x [um [dict get $instance x]]
        set y [um [dict get $instance y]]
        lappend lines "box values ${x}i ${y}i ${x}i ${y}i"
        if {[dict get $instance flip]} {
            lappend lines "getcell [dict get $instance cell] v"
        } else {
            lappend lines "getcell [dict get $instance cell]"
        }
        lappend lines "identify [dict get $instance name]"
    }
    foreach shape [dict get $plan shapes] {
        lassign $shape layer net x0 y0 x1 y1
        lappend lines "box values [um $x0]i [um $y0]i [um $x1]i [um $y1]i" "paint $layer"
    }
    set index 0
    set ports [::slice::get $::slice::table column_ports]
    foreach label [dict get $plan labels] {
        lassign $label net layer x0 y0 x1 y1 port
        lappend lines "box values [um $x0]i [um $y0]i [um $x1]i [um $y1]i" \
            "label [list $net] FreeSans 0.2um 0 0 0 c $layer"
        if {$port} {
            set use [expr {$net eq "VPWR" ? "power" : ($net eq "VGND" ? "ground" : "signal")}]
            lappend lines "port make [expr {[lsearch -exact $ports $net] + 1}]" "port use $use" "port class bidirectional"
        }
    }
    lappend lines "select top cell" "property LEFclass BLOCK" "property generator tcl/column.tcl" \
        "cellname timestamp $name 1" "cd $folder" "save $name"
    return [join $lines \n]
}

# um to Magic's internal units
proc ::column::um {value} {
    variable mag_unit
    return [expr {round($value / $mag_unit)}]
}

# Write a file
proc ::column::write_file {file text} {
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
}

# The Magic batch script: draw the column, count DRC in full rules, extract,
# and write LEF and GDS
proc ::column::views_script {plan name folder} {
    return "[magic_script $plan $name $folder]
select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts \"drc_count = \[drc list count total\]\"
foreach {why boxes} \[drc listall why\] {
    puts \"drc_rule = \[llength \$boxes\] \$why\"
    foreach b \[lrange \$boxes 0 40\] { puts \"drc_box = \$why : \$b\" }
}
extract all
ext2spice lvs
ext2spice -o $folder/$name.layout.spice
lef write $folder/$name.lef -hide
gds write $folder/$name.gds
puts \"column views done\"
quit -noprompt
"
}

# Tile an n-stage column: plan, schematic, layout, DRC, extraction, LVS and
# LEF. Returns the folder that holds them; fails on any problem.
proc ::column::build {root n} {
    set n [count $n]
    set name cfg_column$n
    set plan [plan $::slice::table $n]
    set problems [problems $::slice::table $plan]
    if {[llength $problems] > 0} {
        error "the plan of $name has [llength $problems] problems:\n  [join $problems "\n  "]"
    }
    set folder [file join $root build column]
    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder $name.*] {
        file delete $old
    }
    set schematic [file join $folder $name.spice]
    write_file $schematic [schematic $plan $name]
    puts "column $n: plan of $n rows, [llength [dict get $plan instances]] instances, [llength [dict get $plan shapes]] tiler shapes; plan checks clean"
    set low 0.0
    set high [dict get $plan height]
    foreach shape [dict get $plan shapes] {
        set low [expr {min($low, [lindex $shape 3])}]
        set high [expr {max($high, [lindex $shape 5])}]
    }
    puts [format "column %d: rows %.2f um wide (%d sites) and %.2f um tall; the tracks reach from y %.3f to %.3f um" $n \
              [dict get $plan width] [expr {round([dict get $plan width] / [::slice::get $::slice::table site_width])}] \
              [dict get $plan height] $low $high]

    # Magic: layout, DRC, extraction, LEF and GDS
    set script [file join $folder $name.magic.tcl]
    write_file $script [views_script $plan $name $folder]
    set log [file join $folder $name.magic.log]
    if {[catch {exec magic -dnull -noconsole -rcfile [::views::magicrc] $script < /dev/null > $log 2>@1} message]} {
        error "Magic failed on $name ($message); see $log"
    }
    set text [read_file $log]
    if {![regexp {\ncolumn views done} $text]} {
        error "Magic stopped before the end of the views of $name; see $log"
    }
    if {![regexp {drc_count = (\d+)} $text -> count]} {
        error "no DRC count in $log"
    }
    foreach line [split $text \n] {
        if {[regexp {^drc_rule = (.*)$} $line -> rule]} {
            puts "  DRC: $rule"
        }
    }
    puts "column $n: DRC count $count in Magic's full rules"
    foreach output [list $name.mag $name.layout.spice $name.lef $name.gds] {
        if {![file exists [file join $folder $output]] || [file size [file join $folder $output]] == 0} {
            error "Magic wrote no $output; see $log"
        }
    }

    # netgen: the extracted layout against the column schematic with the cells'
    set lvs_schematic [file join $folder $name.lvs.spice]
    set text ""
    foreach cell {gasp_pred_drv gasp_and gasp_succ_drv cfg_latch_hvt} {
        append text [read_file [file join $root cells $cell $cell.spice]] \n
    }
    append text [read_file $schematic]
    write_file $lvs_schematic $text
    set setup [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
    set report [file join $folder $name.lvs.txt]
    set lvs_log [file join $folder $name.netgen.log]
    catch {exec netgen -batch lvs "[file join $folder $name.layout.spice] $name" "$lvs_schematic $name" \
               $setup $report < /dev/null > $lvs_log 2>@1}
    set result [read_file $lvs_log]
    if {[regexp {Final result:\s*Circuits match uniquely\.} $result]
        && ![regexp {Netlists do not match|failed pin matching|Property errors} $result]} {
        puts "column $n: LVS: circuits match uniquely (netgen, $report)"
        set matched 1
    } else {
        puts "column $n: LVS: the layout and the column schematic differ; see $report"
        set matched 0
    }
    if {$count > 0 || !$matched} {
        error "$name: [expr {$count > 0 ? "$count DRC errors" : ""}][expr {$count > 0 && !$matched ? " and " : ""}][expr {$matched ? "" : "LVS mismatch"}]"
    }
    return $folder
}

proc ::column::read_file {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}
