# gasp_pred_drv layout

set cell gasp_pred_drv
source tcl/draw.tcl
namespace import ::draw::*

# List the columns from left to right
set columns [list \
    [dict create name pred_k_out kind c n pred_k p pred_k] \
    [dict create name pred_gate kind g n [device $cell inv_pred_n pred] p [device $cell inv_pred_p pred]] \
    [dict create name supply kind c n VGND p VPWR] \
    [dict create name pred_k_gate kind g p [device $cell keep_pred_k pred_k]] \
    [dict create name ground_a kind c n VGND p =] \
    [dict create name mc_gate kind g n [device $cell master_clear mc] p [device $cell keep_mc mc]] \
    [dict create name pred_n kind c n pred p =] \
    [dict create name fire_gate kind g n [device $cell pull_down fire] p [device $cell keep_fire fire]] \
    [dict create name pred_p kind c n VGND p pred] \
]

# Draw the frame, the devices and the supply ties
begin $cell
set width [place_columns $columns]
frame $cell $width
devices $columns
supply_ties $columns
set low [rule poly_low_y]
set high [rule poly_high_y]

# Route the keeper inverter output to the keeper gate
cross $columns pred_k_out
gate_contact pred_k_gate low p
li [list [x pred_k_out] $low [x pred_k_gate] $low]

# Join pred to both drains, the keeper end and the inverter input
gate_contact pred_gate high
li [list [x pred_gate] $high [x pred_p] $high]
li [list [x pred_n] [contact_y $columns pred_n n] [x pred_n] $high]
li [list [x pred_p] [contact_y $columns pred_p p] [x pred_p] $high]
mcon [x ground_a] $high h
lassign [pin $cell pred] pin_x pin_y
signal_pin pred $pin_x $pin_y [list [x ground_a] $high] inout

# Bring fire up to the fire track
gate_contact fire_gate low
mcon [x fire_gate] $low
m1 [list [x fire_gate] $low [x fire_gate] [rule fire_y]]
fire_pin fire [x fire_gate]

# Route mc to its pin
gate_contact mc_gate low
mcon [x mc_gate] $low h
lassign [pin $cell mc] pin_x pin_y
signal_pin mc $pin_x $pin_y [list [x mc_gate] $low]

# Label the supplies and save
supply_ports $width
finish $cell
