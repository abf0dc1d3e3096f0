# gasp_pred_drv layout

set cell gasp_pred_drv
source tcl/draw.tcl
namespace import ::draw::*

# List the columns from left to right, the extra pull-down fingers first;
# their contacts alternate VGND and pred so that the last one is VGND
set count [fingers $cell pull_down]
set finger [device $cell pull_down fire]
set columns {}
for {set index $count} {$index > 1} {incr index -1} {
    lappend columns [dict create name chain_$index kind c n [expr {$index % 2 ? "pred" : "VGND"}]] \
        [dict create name pull_down_$index kind g n $finger]
}
lappend columns \
    [dict create name pred_a kind c n pred p pred] \
    [dict create name fire_gate kind g n $finger p [device $cell keep_fire fire]] \
    [dict create name ground kind c n VGND p =] \
    [dict create name mc_gate kind g n [device $cell master_clear mc] p [device $cell keep_mc mc]] \
    [dict create name pred_b kind c n pred p =] \
    [dict create name pred_n_gate kind g p [device $cell keep_pred_n pred_n]] \
    [dict create name supply kind c p VPWR]

# Draw the frame, the devices and the supply ties
begin $cell
set width [place_columns $columns]
frame $cell $width
devices $columns
supply_ties $columns
cross $columns pred_a
set mid [rule poly_mid_y]
foreach name {fire mc} {
    gate_contact ${name}_gate mid
}
gate_contact pred_n_gate mid p

# Join every pull-down drain below the gap and bring pred to its pin
set low [rule low_track_y]
set drains {}
foreach item $columns {
    if {[dict get $item kind] eq "c" && [dict exists $item n] && [dict get $item n] eq "pred"} {
        lappend drains [dict get $item name]
    }
}
foreach name $drains {
    li [list [x $name] [contact_y $columns $name n] [x $name] $low]
    mcon [x $name] $low h
}
m1 [list [x [lindex $drains 0]] $low [x [lindex $drains end]] $low]
lassign [pin $cell pred] pin_x pin_y
signal_pin pred $pin_x $pin_y [list [x ground] $low] inout

# Bring every fire gate up to the fire track
set fire_y [rule fire_y]
set gates [list fire_gate]
for {set index 2} {$index <= $count} {incr index} {
    gate_contact pull_down_$index mid n
    lappend gates pull_down_$index
}
foreach name $gates {
    mcon [x $name] $mid h
    m1 [list [x $name] $mid [x $name] $fire_y]
}
m1 [list [x [lindex $gates end]] $fire_y [x fire_gate] $fire_y]
fire_pin fire [x fire_gate]

# Route mc and pred_n up to their pins
foreach name {mc pred_n} {
    lassign [pin $cell $name] pin_x pin_y
    mcon [x ${name}_gate] $mid h
    signal_pin $name $pin_x $pin_y [list [x ${name}_gate] $mid] input v
}

# Label the supplies and save
supply_ports $width
finish $cell
