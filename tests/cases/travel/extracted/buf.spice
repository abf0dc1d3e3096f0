* buf, extracted by Magic
.subckt buf A Y VGND VPWR
X0 y_n A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X1 Y y_n VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
Cw0 A VGND 0.3f
Cw1 Y A 1e-16
Cw2 VPWR Y 2e-16
Cw3 Y VGND 4e-16
Cw4 y_n Y 5e-17
.ends buf
