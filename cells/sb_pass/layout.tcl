# sb_pass layout

set cell sb_pass
source tcl/draw.tcl
namespace import ::draw::*

# Check the finger pairs
set count [fingers $cell pass_n]
if {[fingers $cell pass_p] != $count} {
    error "pass_n has $count fingers and pass_p [fingers $cell pass_p], and the layout pairs them"
}

# List the columns
set columns {}
for {set index 0} {$index <= $count} {incr index} {
    if {$index > 0} {
        lappend columns [dict create name gate_$index kind g pad {low high} \
            n [device $cell pass_n EN] p [device $cell pass_p EN_N]]
    }
    set net [expr {$index % 2 ? "B" : "A"}]
    lappend columns [dict create name contact_$index kind c n $net p $net]
}

# Draw the frame and devices
begin $cell
set width [place_columns $columns]
frame $cell $width
devices $columns
for {set index 0} {$index <= $count} {incr index} {
    cross $columns contact_$index
}

# Contact the gates
set low [rule poly_low_y]
set high [rule poly_high_y]
set gates {}
set anchors {}
for {set index 1} {$index <= $count} {incr index} {
    gate_contact gate_$index low n
    gate_contact gate_$index high p
    lappend gates gate_$index
    dict lappend anchors EN [list [x gate_$index] $low]
    dict lappend anchors EN_N [list [x gate_$index] $high]
}

# Join the gates
foreach y [list $low $high] {
    foreach name $gates {
        mcon [x $name] $y h
    }
    m1 [list [x [lindex $gates 0]] $y [x [lindex $gates end]] $y]
}

# Join the contacts
# A takes the met1 track under low_track_y, because the EN pads at
# poly_low_y leave no met1 space at low_track_y.
set tracks [dict create A [expr {[rule met1_offset] + [rule met1_pitch]}] B [rule top_track_y]]
foreach net {A B} first {0 1} {
    set y [dict get $tracks $net]
    set contacts {}
    for {set index $first} {$index <= $count} {incr index 2} {
        mcon [x contact_$index] $y h
        lappend contacts contact_$index
        dict lappend anchors $net [list [x contact_$index] $y]
    }
    m1 [list [x [lindex $contacts 0]] $y [x [lindex $contacts end]] $y]
}

# Bring out the pins
# Every pin lies in the first three sites, so the table's places hold for
# any finger count.
foreach {name class direction} {A inout v EN input b EN_N input h B inout h} {
    lassign [pin $cell $name] pin_x pin_y
    set nearest {}
    foreach anchor [dict get $anchors $name] {
        if {$nearest eq "" || abs([lindex $anchor 0] - $pin_x) < abs([lindex $nearest 0] - $pin_x)} {
            set nearest $anchor
        }
    }
    signal_pin $name $pin_x $pin_y $nearest $class $direction
}

# Label the supplies and save
supply_ports $width
finish $cell
