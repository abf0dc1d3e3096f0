# gasp_succ_drv layout

set cell gasp_succ_drv
source tcl/draw.tcl
namespace import ::draw::*

# Split the pull-up into fingers that fit the pfet row
lassign [dict get $sizes $cell pull_up] pull_up_width
set fingers [expr {int(ceil($pull_up_width / ([rule pdiff_top] - [rule pdiff_bottom]) - 1e-9))}]
if {$fingers != 3} {
    error "the pull-up needs $fingers fingers and the layout draws 3"
}
set finger [device $cell pull_up fire_n $fingers]

# List the columns from left to right
set columns [list \
    [dict create name fire_n_out kind c n fire_n p fire_n] \
    [dict create name fire_gate kind g n [device $cell inv_fire_n fire] p [device $cell inv_fire_p fire]] \
    [dict create name supply_a kind c n VGND p VPWR] \
    [dict create name finger_a kind g n [device $cell keep_fire_n fire_n] p $finger] \
    [dict create name succ_a kind c n = p succ] \
    [dict create name finger_b kind g n [device $cell keep_succ_n succ_n] p $finger] \
    [dict create name succ_n_drain kind c n succ p VPWR] \
    [dict create name finger_c kind g p $finger] \
    [dict create name succ_b kind c p succ] \
    [dict create name succ_n_out kind c n succ_n p succ_n] \
    [dict create name succ_gate kind g n [device $cell inv_succ_n succ] p [device $cell inv_succ_p succ]] \
    [dict create name supply_b kind c n VGND p VPWR] \
]

# Draw the frame, the devices and the supply ties
begin $cell
set width [place_columns $columns]
frame $cell $width
devices $columns
supply_ties $columns
set low [rule poly_low_y]
set high [rule poly_high_y]
cross $columns fire_n_out
cross $columns succ_n_out

# Bring the fire input up to the fire track
gate_contact fire_gate high
mcon [x fire_gate] $high
m1 [list [x fire_gate] $high [x fire_gate] [rule fire_y]]
fire_pin fire [x fire_gate]

# Route fire_n to the keeper and the three pull-up fingers
gate_contact finger_a low
li [list [x fire_n_out] $low [x finger_a] $low]
gate_contact finger_b high p
gate_contact finger_c high p
li [list [x finger_b] $high [x finger_c] $high]
mcon [x finger_a] $low
mcon [x finger_b] $high
m1 [list [x finger_a] $low [x finger_a] $high [x finger_b] $high]

# Route succ_n back to the keeper
gate_contact finger_b low n
li [list [x finger_b] $low [x succ_n_out] $low]

# Join succ to the pull-up drains, the keeper drain and its own inverter
set track [rule succ_track_y]
gate_contact succ_gate high
foreach name {succ_a succ_b} {
    li [list [x $name] [contact_y $columns $name p] [x $name] $track]
    mcon [x $name] $track h
}
mcon [x succ_n_drain] [rule nor_track_y]
m1 [list [x succ_n_drain] [rule nor_track_y] [x succ_n_drain] $track]
mcon [x succ_gate] $high
m1 [list [x succ_a] $track [x succ_gate] $track [x succ_gate] $high]
lassign [pin $cell succ] pin_x pin_y
signal_pin succ $pin_x $pin_y [list [x succ_b] $track] inout

# Label the supplies and save
supply_ports $width
finish $cell
