# gasp_and layout

set cell gasp_and
source tcl/draw.tcl
namespace import ::draw::*

# Check the finger counts that the columns below are drawn for
foreach {name counts} {nor_pred_p 3 nor_succ_p 3 nand_nor_n 3 nand_mc_n 3 nand_nor_p {2 3}
                       inv_pred_n 1 nor_pred_n 1 nor_succ_n 1 nand_mc_p 1 out_n 1} {
    if {[fingers $cell $name] ni $counts} {
        error "$name has [fingers $cell $name] fingers and the layout draws [join $counts { or }]"
    }
}

# List the pred inverter, its extra pfet fingers first
set count [fingers $cell inv_pred_p]
set columns {}
for {set index $count} {$index > 1} {incr index -1} {
    lappend columns [dict create name inverter_$index kind c p [expr {$index % 2 ? "VPWR" : "pred_n"}]] \
        [dict create name pred_gate_$index kind g p [device $cell inv_pred_p pred]]
}
lappend columns \
    [dict create name supply_a kind c n VGND p VPWR] \
    [dict create name pred_gate_1 kind g n [device $cell inv_pred_n pred] p [device $cell inv_pred_p pred]] \
    [dict create name pred_n_out kind c n pred_n p pred_n]

# List the NOR pull-up as three stacks, VPWR, succ, mid, pred_n and nor in
# each, with the pull-down under the first two gates
lappend columns \
    [dict create name nor_a kind c n VGND p nor] \
    [dict create name pred_n_gate_1 kind g n [device $cell nor_pred_n pred_n] p [device $cell nor_pred_p pred_n]] \
    [dict create name nor_n kind c n nor p = cross 1] \
    [dict create name succ_gate_1 kind g n [device $cell nor_succ_n succ] p [device $cell nor_succ_p succ]] \
    [dict create name supply_b kind c n VGND p VPWR] \
    [dict create name succ_gate_2 kind g p [device $cell nor_succ_p succ]] \
    [dict create name nor_mid_2 kind c p =] \
    [dict create name pred_n_gate_2 kind g p [device $cell nor_pred_p pred_n]] \
    [dict create name nor_b kind c p nor] \
    [dict create name pred_n_gate_3 kind g p [device $cell nor_pred_p pred_n]] \
    [dict create name nor_mid_3 kind c p =] \
    [dict create name succ_gate_3 kind g p [device $cell nor_succ_p succ]] \
    [dict create name supply_c kind c p VPWR]

# List the NAND pull-down as three stacks, fire_b, nor, mid, mc_n and VGND
# in each, with the pfets above their gates
set pull_ups [fingers $cell nand_nor_p]
set third [expr {$pull_ups == 3 ? [dict create p [device $cell nand_nor_p nor]] : {}}]
lappend columns \
    [dict create name fire_b_a kind c n fire_b p fire_b] \
    [dict create name nor_gate_1 kind g n [device $cell nand_nor_n nor] p [device $cell nand_nor_p nor]] \
    [dict create name nand_mid_1 kind c n = p VPWR] \
    [dict create name mc_n_gate_1 kind g n [device $cell nand_mc_n mc_n] p [device $cell nand_mc_p mc_n]] \
    [dict create name ground kind c n VGND p fire_b] \
    [dict create name mc_n_gate_2 kind g n [device $cell nand_mc_n mc_n]] \
    [dict create name nand_mid_2 kind c n = p VPWR] \
    [dict create name nor_gate_2 kind g n [device $cell nand_nor_n nor] p [device $cell nand_nor_p nor]] \
    [dict create name fire_b_b kind c n fire_b p fire_b] \
    [dict merge [dict create name nor_gate_3 kind g n [device $cell nand_nor_n nor]] $third] \
    [dict create name nand_mid_3 kind c n = p [expr {$pull_ups == 3 ? "VPWR" : "-"}]] \
    [dict create name mc_n_gate_3 kind g n [device $cell nand_mc_n mc_n]]

# List the output inverter on the NAND's last ground, its extra pfet
# fingers last
set count_out [fingers $cell out_p]
lappend columns \
    [dict create name supply_d kind c n VGND p VPWR] \
    [dict create name fire_b_gate_1 kind g n [device $cell out_n fire_b] p [device $cell out_p fire_b]] \
    [dict create name fire_out_1 kind c n fire p fire]
for {set index 2} {$index <= $count_out} {incr index} {
    lappend columns [dict create name fire_b_gate_$index kind g p [device $cell out_p fire_b]] \
        [dict create name fire_out_$index kind c p [expr {$index % 2 ? "fire" : "VPWR"}]]
}

# Draw the frame, the devices and the supply ties
begin $cell
set width [place_columns $columns]
frame $cell $width
devices $columns
supply_ties $columns
set mid [rule poly_mid_y]
set low [rule low_track_y]
set high [rule upper_track_y]
set top [rule top_track_y]
foreach name {pred_n_out fire_b_a fire_b_b fire_out_1} {
    cross $columns $name
}
foreach item $columns {
    if {[dict get $item kind] ne "g"} continue
    set row np
    if {![dict exists $item n]} {
        set row p
    } elseif {![dict exists $item p]} {
        set row n
    }
    gate_contact [dict get $item name] mid $row
}

# Join the pred gates and the pred_n drains of the inverter
li [list [x pred_gate_$count] $mid [x pred_gate_1] $mid]
if {$count > 1} {
    set drains [list pred_n_out]
    for {set index 2} {$index <= $count} {incr index 2} {
        lappend drains inverter_$index
    }
    foreach name $drains {
        mcon [x $name] $top h
    }
    m1 [list [x [lindex $drains end]] $top [x pred_n_out] $top]
}

# Hop pred_n to the first stack and run it above the gap to the others
li [list [x pred_n_out] $mid [x pred_n_gate_1] $mid]
li [list [x pred_n_gate_2] $mid [x pred_n_gate_3] $mid]
foreach name {pred_n_gate_1 pred_n_gate_2} {
    mcon [x $name] $mid h
}
m1 [list [x pred_n_gate_1] $mid [x pred_n_gate_1] $high [x pred_n_gate_2] $high [x pred_n_gate_2] $mid]

# Join the succ gates over the shared supply and below the gap
li [list [x succ_gate_1] $mid [x succ_gate_2] $mid]
foreach name {succ_gate_2 succ_gate_3} {
    mcon [x $name] $mid h
}
m1 [list [x succ_gate_2] $mid [x succ_gate_2] $low [x succ_gate_3] $low [x succ_gate_3] $mid]

# Join the NOR drains, and run nor above the gap to the NAND gates
set join_y [lindex [contact_ys nor_a p] 0]
li [list [x nor_n] [contact_y $columns nor_n n] [x nor_n] $join_y [x nor_a] $join_y]
foreach name {nor_a nor_b} {
    mcon [x $name] $top h
}
m1 [list [x nor_a] $top [x supply_c] $top [x supply_c] $high [x nor_gate_3] $high]
foreach name {nor_gate_1 nor_gate_2 nor_gate_3} {
    mcon [x $name] $mid h
    m1 [list [x $name] $mid [x $name] $high]
}

# Join the mc_n gates over the shared ground and below the gap
li [list [x mc_n_gate_1] $mid [x mc_n_gate_2] $mid]
foreach name {mc_n_gate_2 mc_n_gate_3} {
    mcon [x $name] $mid h
}
m1 [list [x mc_n_gate_2] $mid [x mc_n_gate_2] $low [x mc_n_gate_3] $low [x mc_n_gate_3] $mid]

# Join the NAND drains above the gap and bring fire_b to the output gates
foreach name {fire_b_a ground fire_b_b} {
    li [list [x $name] [contact_y $columns $name p] [x $name] $top]
    mcon [x $name] $top h
}
m1 [list [x fire_b_a] $top [x fire_b_gate_1] $top [x fire_b_gate_1] $mid]
mcon [x fire_b_gate_1] $mid h
if {$count_out > 1} {
    li [list [x fire_b_gate_2] $mid [x fire_b_gate_$count_out] $mid]
    mcon [x fire_b_gate_2] $mid h
    m1 [list [x fire_b_gate_1] $high [x fire_b_gate_2] $high [x fire_b_gate_2] $mid]
}

# Bring the fire drains out on the fire track
set fire_y [rule fire_y]
set drains {}
for {set index 1} {$index <= $count_out} {incr index 2} {
    lappend drains fire_out_$index
}
foreach name $drains {
    li [list [x $name] [contact_y $columns $name p] [x $name] $fire_y]
    mcon [x $name] $fire_y h
}
m1 [list [x [lindex $drains 0]] $fire_y [x [lindex $drains end]] $fire_y]
fire_pin fire [x fire_out_1] output right

# Bring the inputs and pred_n to their pins at the gap
foreach {name anchor} {pred pred_gate_1 succ succ_gate_1 mc_n mc_n_gate_2} {
    lassign [pin $cell $name] pin_x pin_y
    mcon [x $anchor] $mid h
    signal_pin $name $pin_x $pin_y [list [x $anchor] $mid] input b
}
lassign [pin $cell pred_n] pin_x pin_y
if {$pin_x < [x pred_n_out] || $pin_x > [x pred_n_gate_1]} {
    error "the pred_n pin at x $pin_x is off the pred_n hop"
}
mcon $pin_x $mid h
signal_pin pred_n $pin_x $pin_y [list $pin_x $mid] output b

# Label the supplies and save
supply_ports $width
finish $cell
