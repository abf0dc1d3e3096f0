.subckt inv in out VGND VNB VPB VPWR
X0 out in VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
