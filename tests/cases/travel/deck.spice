* cfg_column2 for the deck tests: two bistable pairs stand in for its latches
.subckt cfg_column2 head head_n tail tail_n din dout mc mc_n VPWR VGND
X0 q_n[0] q[0] VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 q_n[0] q[0] VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 q[0] q_n[0] VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 q[0] q_n[0] VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X4 q_n[1] dout VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 q_n[1] dout VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X6 dout q_n[1] VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 dout q_n[1] VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
C0 q[0] VGND 1e-15
.ends cfg_column2
