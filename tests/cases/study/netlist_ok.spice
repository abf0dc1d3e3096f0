* two inverters in a loop and one buffer
.subckt pair a b VGND VNB VPB VPWR
X0 b a VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 b a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42
+ l=0.15
X2 a b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 a b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Cw0 a b 1e-16
.ends pair
.subckt inv in out VGND VNB VPB VPWR
X0 out in VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 out in mid VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 mid in VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends inv
