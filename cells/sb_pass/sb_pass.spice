* sb_pass schematic

.subckt sb_pass A B EN EN_N VGND VNB VPB VPWR
* transmission gate, on while EN is HI and EN_N is LO
Xpass_n B EN A VNB sky130_fd_pr__nfet_01v8 w=1.68 l=0.17
Xpass_p B EN_N A VPB sky130_fd_pr__pfet_01v8_hvt w=2.60 l=0.18
.ends
