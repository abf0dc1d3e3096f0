# gasp_succ_drv layout

set cell gasp_succ_drv
source tcl/draw.tcl
namespace import ::draw::*

# Check the pull-up has a finger for each side of the keeper gate, and the
# fire inverter one finger
set count [fingers $cell pull_up]
if {$count < 2} {
    error "the pull-up has $count finger and the layout draws at least 2"
}
foreach name {inv_fire_n inv_fire_p keep_succ_n keep_fire_n} {
    if {[fingers $cell $name] != 1} {
        error "$name has [fingers $cell $name] fingers and the layout draws 1"
    }
}
set finger [device $cell pull_up fire_n]

# List the columns from left to right, the pull-up fingers after the keeper
set columns [list \
    [dict create name fire_n_out kind c n fire_n p fire_n] \
    [dict create name fire_gate kind g n [device $cell inv_fire_n fire] p [device $cell inv_fire_p fire]] \
    [dict create name supply_a kind c n VGND p VPWR] \
    [dict create name finger_1 kind g n [device $cell keep_fire_n fire_n] p $finger] \
    [dict create name succ_a kind c n = p succ] \
    [dict create name succ_n_gate kind g n [device $cell keep_succ_n succ_n]] \
    [dict create name succ_b kind c n succ p succ] \
]
for {set index 2} {$index <= $count} {incr index} {
    lappend columns [dict create name finger_$index kind g p $finger] \
        [dict create name drain_$index kind c p [expr {$index % 2 ? "succ" : "VPWR"}]]
}

# Draw the frame, the devices and the supply ties
begin $cell
set width [place_columns $columns]
frame $cell $width
devices $columns
supply_ties $columns
set mid [rule poly_mid_y]
foreach name {fire_n_out succ_b} {
    cross $columns $name
}
gate_contact fire_gate mid
gate_contact finger_1 mid
gate_contact succ_n_gate mid n
for {set index 2} {$index <= $count} {incr index} {
    gate_contact finger_$index mid p
}

# Run fire_n below the gap to the first finger and above it to the second,
# and hop it along the rest
set low [rule low_track_y]
set high [rule upper_track_y]
li [list [x fire_n_out] [contact_y $columns fire_n_out n] [x fire_n_out] $low]
mcon [x fire_n_out] $low h
foreach name {finger_1 finger_2} {
    mcon [x $name] $mid h
}
m1 [list [x fire_n_out] $low [x finger_1] $low [x finger_1] $high [x finger_2] $high [x finger_2] $mid]
li [list [x finger_2] $mid [x finger_$count] $mid]

# Join the succ drains above the gap and bring succ to its pin
set track [rule top_track_y]
set drains {succ_a succ_b}
for {set index 3} {$index <= $count} {incr index 2} {
    lappend drains drain_$index
}
foreach name $drains {
    mcon [x $name] $track h
}
m1 [list [x [lindex $drains 0]] $track [x [lindex $drains end]] $track]
lassign [pin $cell succ] pin_x pin_y
signal_pin succ $pin_x $pin_y [list [x succ_a] $track] inout

# Bring fire up to the fire track
mcon [x fire_gate] $mid h
m1 [list [x fire_gate] $mid [x fire_gate] [rule fire_y]]
fire_pin fire [x fire_gate]

# Route succ_n to its pin
lassign [pin $cell succ_n] pin_x pin_y
mcon [x succ_n_gate] $mid h
signal_pin succ_n $pin_x $pin_y [list [x succ_n_gate] $mid] input v

# Label the supplies and save
supply_ports $width
finish $cell
