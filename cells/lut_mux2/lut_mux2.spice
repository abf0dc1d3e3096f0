* lut_mux2 schematic

.subckt lut_mux2 A0 A1 S VGND VNB VPB VPWR Y
* complement of the select
Xinv_s_n s_n S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.17
Xinv_s_p s_n S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* A0 passes while S is LO
Xpass0_n Y s_n A0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.17
Xpass0_p Y S A0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.25
* A1 passes while S is HI
Xpass1_n Y S A1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.17
Xpass1_p Y s_n A1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.25
.ends
