# gasp_and layout

set cell gasp_and
source tcl/draw.tcl
namespace import ::draw::*

# Check the series pairs: the NOR in two or three stacks, the NAND in two
set stacks [fingers $cell nor_pred_p]
if {$stacks ni {2 3} || [fingers $cell nor_succ_p] != $stacks} {
    error "the NOR pull-up has [fingers $cell nor_pred_p] and [fingers $cell nor_succ_p] stacks and the layout draws 2 or 3 of each"
}
foreach name {nand_nor_n nand_mc_n} {
    if {[fingers $cell $name] != 2} {
        error "$name has [fingers $cell $name] fingers and the layout stacks 2"
    }
}
foreach name {inv_pred_n nor_pred_n nor_succ_n nand_mc_p out_n} {
    if {[fingers $cell $name] != 1} {
        error "$name has [fingers $cell $name] fingers and the layout draws 1"
    }
}
if {[fingers $cell nand_nor_p] != 2} {
    error "nand_nor_p has [fingers $cell nand_nor_p] fingers and the layout draws 2"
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

# List the NOR as two stacks that share their supply contact
lappend columns \
    [dict create name nor_a kind c n VGND p nor] \
    [dict create name pred_n_gate_1 kind g n [device $cell nor_pred_n pred_n] p [device $cell nor_pred_p pred_n]] \
    [dict create name nor_n kind c n nor p = cross 1] \
    [dict create name succ_gate_1 kind g n [device $cell nor_succ_n succ] p [device $cell nor_succ_p succ]] \
    [dict create name supply_b kind c n VGND p VPWR] \
    [dict create name succ_gate_2 kind g p [device $cell nor_succ_p succ]] \
    [dict create name nor_mid kind c p =] \
    [dict create name pred_n_gate_2 kind g p [device $cell nor_pred_p pred_n]] \
    [dict create name nor_b kind c p nor cross [expr {$stacks == 2}]]
if {$stacks == 3} {
    lappend columns \
        [dict create name pred_n_gate_3 kind g p [device $cell nor_pred_p pred_n]] \
        [dict create name nor_mid_3 kind c p =] \
        [dict create name succ_gate_3 kind g p [device $cell nor_succ_p succ]] \
        [dict create name supply_d kind c p VPWR]
}

# List the NAND as two stacks that share their ground contact
lappend columns \
    [dict create name fire_b_a kind c n fire_b p VPWR] \
    [dict create name nor_gate_1 kind g n [device $cell nand_nor_n nor] p [device $cell nand_nor_p nor]] \
    [dict create name fire_b_p kind c n = p fire_b] \
    [dict create name mc_n_gate_1 kind g n [device $cell nand_mc_n mc_n] p [device $cell nand_mc_p mc_n]] \
    [dict create name ground kind c n VGND p VPWR] \
    [dict create name mc_n_gate_2 kind g n [device $cell nand_mc_n mc_n]] \
    [dict create name nand_mid kind c n = p VPWR] \
    [dict create name nor_gate_2 kind g n [device $cell nand_nor_n nor] p [device $cell nand_nor_p nor]] \
    [dict create name fire_b_b kind c n fire_b p fire_b]

# List the output inverter, its extra pfet fingers last
set count_out [fingers $cell out_p]
lappend columns \
    [dict create name supply_c kind c n VGND p VPWR] \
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
set high [rule mc_n_track_y]
set top [rule succ_track_y]
foreach name {pred_n_out fire_b_b fire_out_1} {
    cross $columns $name
}
foreach item $columns {
    if {[dict get $item kind] ne "g"} continue
    set name [dict get $item name]
    set row np
    if {![dict exists $item n]} {
        set row p
    } elseif {![dict exists $item p]} {
        set row n
    }
    gate_contact $name mid $row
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

# Hop pred_n to the first stack and run it above the gap to the second
li [list [x pred_n_out] $mid [x pred_n_gate_1] $mid]
foreach name {pred_n_gate_1 pred_n_gate_2} {
    mcon [x $name] $mid h
}
m1 [list [x pred_n_gate_1] $mid [x pred_n_gate_1] $high [x pred_n_gate_2] $high [x pred_n_gate_2] $mid]

# Join the succ gates over the shared supply, and the third stack's gates
# along the two below the gap
li [list [x succ_gate_1] $mid [x succ_gate_2] $mid]
if {$stacks == 3} {
    li [list [x pred_n_gate_2] $mid [x pred_n_gate_3] $mid]
    foreach name {succ_gate_2 succ_gate_3} {
        mcon [x $name] $mid h
    }
    m1 [list [x succ_gate_2] $mid [x succ_gate_2] $low [x succ_gate_3] $low [x succ_gate_3] $mid]
}

# Join the NOR drains, hop the output to the first NAND stack and run it
# above the gap to the second
set join_y [lindex [contact_ys nor_a p] 0]
li [list [x nor_n] [contact_y $columns nor_n n] [x nor_n] $join_y [x nor_a] $join_y]
foreach name {nor_a nor_b} {
    mcon [x $name] $top h
}
foreach name {nor_gate_1 nor_gate_2} {
    mcon [x $name] $mid h
}
if {$stacks == 2} {
    m1 [list [x nor_a] $top [x nor_b] $top]
    li [list [x nor_b] [contact_y $columns nor_b p] [x nor_b] $mid [x nor_gate_1] $mid]
    m1 [list [x nor_gate_1] $mid [x nor_gate_1] $high [x nor_gate_2] $high [x nor_gate_2] $mid]
} else {
    m1 [list [x nor_a] $top [x supply_d] $top [x supply_d] $high [x nor_gate_2] $high [x nor_gate_2] $mid]
    m1 [list [x nor_gate_1] $mid [x nor_gate_1] $high]
}

# Join the mc_n gates over the shared ground
li [list [x mc_n_gate_1] $mid [x mc_n_gate_2] $mid]

# Join the NAND drains below and above the gap, and hop fire_b to the
# output inverter
li [list [x fire_b_a] [contact_y $columns fire_b_a n] [x fire_b_a] $low]
li [list [x fire_b_p] [contact_y $columns fire_b_p p] [x fire_b_p] $top]
mcon [x fire_b_a] $low h
mcon [x fire_b_b] $low h
m1 [list [x fire_b_a] $low [x fire_b_b] $low]
mcon [x fire_b_p] $top h
mcon [x fire_b_b] $top h
m1 [list [x fire_b_p] $top [x fire_b_b] $top]
li [list [x fire_b_b] $mid [x fire_b_gate_1] $mid]

# Join the output gates, the first one above the gap
if {$count_out > 1} {
    li [list [x fire_b_gate_2] $mid [x fire_b_gate_$count_out] $mid]
    foreach name {fire_b_gate_1 fire_b_gate_2} {
        mcon [x $name] $mid h
    }
    m1 [list [x fire_b_gate_1] $mid [x fire_b_gate_1] $high [x fire_b_gate_2] $high [x fire_b_gate_2] $mid]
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
foreach {name anchor class} [list pred pred_gate_1 input succ succ_gate_1 input mc_n mc_n_gate_2 input] {
    lassign [pin $cell $name] pin_x pin_y
    mcon [x $anchor] $mid h
    signal_pin $name $pin_x $pin_y [list [x $anchor] $mid] $class b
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
