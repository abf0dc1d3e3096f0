* cfg_column2, a column of two buffers as Magic would extract it
.subckt cfg_column2 in out VPWR VGND
X0 VGND in xr0_buf_y_n VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X1 w[1] xr0_buf_y_n VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
Cw0 VGND w[1] 1.5e-15
Cw1 w[1] VPWR 2.0f
Cw2 w[1] out 5e-16
Cw3 out w[1] 0.25fF
Cw4 out VGND 1e-15
Cw5 in
+ w[1] 1e-16
Cw6 in VGND 3e-16
.ends cfg_column2
