* buf: a buffer of two inverters

.subckt buf A Y VGND VPWR
XN0 y_n A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 y_n A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 Y y_n VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y y_n VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends buf
