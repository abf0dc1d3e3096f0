# Column placement tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# Stand in for the Magic commands, which placement never reaches
foreach command {box paint erase load select property label port save cellname} {
    proc $command {args} {}
}
source [file join $root tcl draw.tcl]

# Devices and columns for the cases
proc finger {w l} {
    return [dict create net in w $w l $l]
}

proc contact {name args} {
    return [dict create name $name kind c {*}$args]
}

proc gate {name args} {
    return [dict create name $name kind g {*}$args]
}

# Distances between neighbouring columns of a placement
proc gaps {columns} {
    draw::place_columns $columns
    set result {}
    for {set index 1} {$index < [llength $columns]} {incr index} {
        lappend result [format %.3f [expr {[draw::x $index] - [draw::x [expr {$index - 1}]]}]]
    }
    return $result
}

test draw-pitch-contact {a short gate sits at the least contact pitch} -body {
    gaps [list [contact a n VGND p VPWR] [gate g n [finger 0.42 0.15] p [finger 1.0 0.15]] [contact b n y p y cross 0]]
} -result {0.240 0.240}

test draw-pitch-long-gate {a gate of L 0.5 needs the contact spacing of its own length} -body {
    gaps [list [contact a n VGND] [gate g n [finger 0.42 0.5]] [contact b n y]]
} -result {0.390 0.390}

test draw-pitch-cross {a contact whose li1 crosses the gap keeps the li1 spacing from a gate pad} -body {
    gaps [list [contact a n VGND p VPWR] [gate g n [finger 0.42 0.15] p [finger 1.0 0.15]] [contact b n y p y]]
} -result {0.240 0.340}

test draw-pitch-cross-no-pad {a gate without a pad may sit at the least pitch beside a crossing contact} -body {
    gaps [list [contact a n VGND p VPWR] [gate g n [finger 0.42 0.15] p [finger 1.0 0.15] pad none] [contact b n y p y]]
} -result {0.240 0.240}

test draw-pitch-pads {two gates round one contact keep their pads a poly space apart} -body {
    gaps [list [contact a n VGND] [gate g n [finger 0.42 0.15]] [contact b n y] [gate h n [finger 0.42 0.15]] [contact c n VGND]]
} -result {0.240 0.240 0.240 0.240}

test draw-pitch-pads-low-high {pads at the low and high levels do not clash} -body {
    list [draw::pads_clash [gate g pad low] [gate h pad high]] [draw::pads_clash [gate g pad low] [gate h pad mid]] \
        [draw::pads_clash [gate g] [gate h]] [draw::pads_clash [gate g pad none] [gate h]]
} -result {0 1 1 0}

test draw-pitch-series {two gates without a contact between them keep the pad spacing} -body {
    gaps [list [contact a n VGND] [gate g n [finger 0.42 0.15]] [gate h n [finger 0.42 0.15]] [contact b n y]]
} -result {0.240 0.480 0.240}

test draw-step-taller-left {a taller finger on the left keeps its drain clear of the shorter gate's poly} -body {
    gaps [list [contact a p VPWR] [gate g p [finger 1.0 0.15]] [contact b p y] [gate h p [finger 0.42 0.18]] [contact c p VPWR]]
} -result {0.240 0.240 0.250 0.240}

test draw-step-taller-right {the same holds with the taller finger on the right} -body {
    gaps [list [contact a p VPWR] [gate g p [finger 0.42 0.18]] [contact b p y] [gate h p [finger 1.0 0.15]] [contact c p VPWR]]
} -result {0.240 0.240 0.250 0.240}

test draw-step-equal {fingers of one height need no step} -body {
    draw::step_pitch [list [gate g p [finger 1.0 0.15]] [contact b p y] [gate h p [finger 1.0 0.18]]] 0 2
} -result 0

test draw-break {a gate with no device in a row splits that row's diffusion into two strips} -body {
    gaps [list [contact a n VGND p VPWR] [gate g n [finger 0.42 0.15] p [finger 0.42 0.15]] [contact b n y p VPWR] \
        [gate h n [finger 0.42 0.15]] [contact c n VGND p VPWR] [gate k n [finger 0.42 0.15] p [finger 0.42 0.15]] [contact d n y p y cross 0]]
} -result {0.240 0.240 0.240 0.280 0.240 0.240}

test draw-break-empty-row {no break where one side holds no diffusion in that row} -body {
    draw::break_pitch [list [contact b n y p VPWR] [gate h n [finger 0.42 0.15]] [contact c n VGND]] 0 2
} -result 0

test draw-crossing {a contact with one signal net in both rows crosses the gap, a supply or mid contact does not} -body {
    list [draw::crossing [contact a n y p y]] [draw::crossing [contact a n VGND p VPWR]] \
        [draw::crossing [contact a n y p =]] [draw::crossing [contact a n y p y cross 0]] \
        [draw::crossing [contact a n y p = cross 1]]
} -result {1 0 0 0 1}

test draw-too-long {a gate longer than the table allows is refused} -body {
    gaps [list [contact a n VGND] [gate g n [finger 0.42 0.55]] [contact b n y]]
} -returnCodes error -result {gate g is longer than the slice allows}

test draw-unknown-level {an unknown pad level is refused} -body {
    draw::gate_contact g top
} -returnCodes error -result {unknown poly contact level top}

test draw-narrow-low {a low pad beside a finger 5 nm taller than the narrow band is refused} -body {
    draw::place_columns [list [contact a n VGND] [gate g n [finger 0.425 0.15] pad low] [contact b n y]]
    draw::narrow_check g low
} -returnCodes error -result {the low pad of g sits beside a n finger wider than the narrow band}

test draw-narrow-low-fits {a low pad beside fingers of the narrow band passes} -body {
    draw::place_columns [list [contact a n VGND] [gate g n [finger 0.42 0.15] pad low] [contact b n y]]
    draw::narrow_check g low
} -result {}

test draw-bridge-row-length {a pad bridged to one row keeps that row's gate length over its diffusion} -setup {
    proc box {args} {
        set ::box_now [lrange $args 1 end]
    }
    proc paint {layer} {
        if {$layer eq "poly"} {
            lappend ::poly_boxes $::box_now
        }
    }
    set ::poly_boxes {}
} -body {
    draw::place_columns [list [contact a n y p y] [gate g n [finger 0.42 0.18] p [finger 0.65 0.25] pad {low high}] [contact b n z p z]]
    draw::gate_contact g low n
    set lengths {}
    foreach found $::poly_boxes {
        lassign [string map {i {}} $found] left bottom right
        if {abs($bottom * 0.005 - [draw::rule ndiff_bottom]) < 1e-9} {
            lappend lengths [format %.3f [expr {($right - $left) * 0.005}]]
        }
    }
    set lengths
} -cleanup {
    proc box {args} {}
    proc paint {args} {}
} -result 0.180

test draw-pin-box-misses {a box pin that does not reach its contact is refused} -body {
    draw::signal_pin demo 1.0 1.19 {1.33 1.16} input b
} -returnCodes error -result {pin demo at (1.0, 1.19) does not overlap its contact at (1.33, 1.16)}

test draw-pin-box-reaches {a box pin just inside its contact's reach passes the check} -body {
    catch {draw::signal_pin demo 1.0 1.19 {1.315 1.16} input b} message
    string match {*does not overlap*} $message
} -result 0

cleanupTests
