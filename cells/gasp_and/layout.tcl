# gasp_and layout

set cell gasp_and
source tcl/draw.tcl
namespace import ::draw::*

# List the columns from left to right
set columns [list \
    [dict create name pred_n_out kind c n pred_n p pred_n] \
    [dict create name pred_gate kind g n [device $cell inv_pred_n pred] p [device $cell inv_pred_p pred]] \
    [dict create name supply_a kind c n VGND p VPWR] \
    [dict create name mc_gate kind g n [device $cell nor_mc_n mc] p [device $cell nor_mc_p mc]] \
    [dict create name nor_left kind c n nor p =] \
    [dict create name succ_gate kind g n [device $cell nor_succ_n succ] p [device $cell nor_succ_p succ]] \
    [dict create name ground_b kind c n VGND p =] \
    [dict create name pred_n_gate kind g n [device $cell nor_pred_n pred_n] p [device $cell nor_pred_p pred_n]] \
    [dict create name nor_out kind c n nor p nor] \
    [dict create name fire_b_out kind c n fire_b p fire_b] \
    [dict create name nor_gate kind g n [device $cell inv1_n nor] p [device $cell inv1_p nor]] \
    [dict create name supply_b kind c n VGND p VPWR] \
    [dict create name fire_b_gate kind g n [device $cell inv2_n fire_b] p [device $cell inv2_p fire_b]] \
    [dict create name fire_out kind c n fire p fire] \
]

# Draw the frame, the devices and the supply ties
begin $cell
set width [place_columns $columns]
frame $cell $width
devices $columns
supply_ties $columns
set low [rule poly_low_y]
set high [rule poly_high_y]
foreach name {pred_n_out nor_out fire_b_out fire_out} {
    cross $columns $name
}

# Route pred_n to the NOR's last input
gate_contact pred_n_gate low
li [list [x pred_n_out] $low [x pred_n_gate] $low]

# Route the inputs to their pins
foreach name {pred mc succ} {
    gate_contact ${name}_gate high
    lassign [pin $cell $name] pin_x pin_y
    li [list [x ${name}_gate] $high [x ${name}_gate] $pin_y]
    mcon [x ${name}_gate] $pin_y h
    signal_pin $name $pin_x $pin_y [list [x ${name}_gate] $pin_y]
}

# Join the NOR output halves to the first inverter
set track [rule nor_track_y]
gate_contact nor_gate low
mcon [x nor_left] $track h
mcon [x nor_out] $track h
mcon [x nor_gate] $low
m1 [list [x nor_left] $track [x nor_gate] $track [x nor_gate] $low]

# Route fire_b to the second inverter
gate_contact fire_b_gate high
li [list [x fire_b_out] $high [x fire_b_gate] $high]

# Bring fire out on the fire track
set fire_y [rule fire_y]
mcon [x fire_out] $fire_y h
fire_pin fire [x fire_out] output

# Label the supplies and save
supply_ports $width
finish $cell
