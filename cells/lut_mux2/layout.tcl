# lut_mux2 layout

set cell lut_mux2
source tcl/draw.tcl
namespace import ::draw::*

# Check the finger counts that the columns below are drawn for
foreach name {inv_s_n inv_s_p pass0_n pass0_p pass1_n pass1_p} {
    if {[fingers $cell $name] != 1} {
        error "$name has [fingers $cell $name] fingers and the layout draws 1"
    }
}

# List the columns from left to right. The two pass gates take S and S_N in
# opposite rows, so each has a pad at the low and the high level, and their
# fingers must fit the narrow bands.
set columns [list \
    [dict create name supply kind c n VGND p VPWR] \
    [dict create name select_gate kind g n [device $cell inv_s_n S] p [device $cell inv_s_p S]] \
    [dict create name select_n kind c n S_N p S_N] \
    [dict create name a0 kind c n A0 p A0] \
    [dict create name pass0_gate kind g n [device $cell pass0_n S_N] p [device $cell pass0_p S] pad {low high}] \
    [dict create name y kind c n Y p Y cross 0] \
    [dict create name pass1_gate kind g n [device $cell pass1_n S] p [device $cell pass1_p S_N] pad {low high}] \
    [dict create name a1 kind c n A1 p A1] \
]

# Place the columns
begin $cell
set width [place_columns $columns]
set half [expr {[rule met1_width] / 2.0}]
set space [rule met1_space]
set pad_end [expr {[rule contact] / 2.0 + [rule mcon_enclosure_end]}]

# Run the Y wire on the met2 line past the A1 pin, clear of the A1 contact
# pad, and widen the cell to hold it
lassign [pin $cell A1] a1_x a1_y
set y_wire [expr {max($a1_x + [rule met2_pitch], [x a1] + $pad_end + $space + $half)}]
set site [rule site_width]
set width [format %.3f [expr {max($width, ceil(($y_wire + $half + $space / 2.0) / $site - 1e-6) * $site)}]]

# Draw the frame, the devices and the supply ties
frame $cell $width
devices $columns
supply_ties $columns
foreach name {select_n a0 a1} {
    cross $columns $name
}

# Place the poly contacts
set mid [rule poly_mid_y]
set low [rule poly_low_y]
set high [rule poly_high_y]
gate_contact select_gate mid
foreach name {pass0_gate pass1_gate} {
    gate_contact $name low n
    gate_contact $name high p
}

# Swap S_N from the low pad of pass0 to the high pad of pass1 in li1,
# between the Y contacts
li [list [x pass0_gate] $low [x y] $low [x y] $high [x pass1_gate] $high]

# Bring S_N from the inverter to the low pad of pass0. The contacts on the
# pass gate pads stand upright, because a flat met1 pad would leave less than
# the met1 space to the S drop at the Y column.
mcon [x select_n] $low h
mcon [x pass0_gate] $low v
m1 [list [x select_n] $low [x pass0_gate] $low]

# Join the S gates on the upper run and drop to the low pad of pass1. The
# inverter gate is reached on li1 above its pad, because a contact on the pad
# itself would sit within the met1 space of the S_N contact beside it.
set upper [rule upper_track_y]
li [list [x select_gate] $mid [x select_gate] $upper]
mcon [x select_gate] $upper h
mcon [x pass0_gate] $high v
mcon [x pass1_gate] $low v
m1 [list [x select_gate] $upper [x y] $upper [x y] $low [x pass1_gate] $low]
lassign [pin $cell S] pin_x pin_y
signal_pin S $pin_x $pin_y [list [x select_gate] $upper] input

# Join the Y contacts round the right of A1
set bottom [expr {[rule met1_offset] + [rule met1_pitch]}]
set top [rule top_track_y]
li [list [x y] [contact_y $columns y n] [x y] $bottom]
li [list [x y] [contact_y $columns y p] [x y] $top]
mcon [x y] $bottom h
mcon [x y] $top h
m1 [list [x y] $bottom $y_wire $bottom $y_wire $top [x y] $top]
lassign [pin $cell Y] pin_x pin_y
signal_pin Y $pin_x $pin_y [list [x y] $top] output

# Bring A0 and A1 to their pins
mcon [x a0] $bottom h
lassign [pin $cell A0] pin_x pin_y
signal_pin A0 $pin_x $pin_y [list [x a0] $bottom] input
mcon [x a1] $upper h
signal_pin A1 $a1_x $a1_y [list [x a1] $upper] input b

# Label the supplies and save
supply_ports $width
finish $cell
