* lut_mux2, extracted by Magic through signoff extract on 2026-12-20, test case
.subckt lut_mux2 A0 A1 S VGND VNB VPB VPWR Y
X0 A1 s_n Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.221 pd=1.98 as=0.13975 ps=1.08 w=0.65 l=0.25
X1 Y S A0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.13975 pd=1.08 as=0.221 ps=1.98 w=0.65 l=0.25
X2 Y s_n A0 VNB sky130_fd_pr__nfet_01v8 ad=0.1071 pd=0.93 as=0.1596 ps=1.6 w=0.42 l=0.17
X3 A1 S Y VNB sky130_fd_pr__nfet_01v8 ad=0.1596 pd=1.6 as=0.1071 ps=0.93 w=0.42 l=0.17
X4 s_n S VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1596 pd=1.6 as=0.1176 ps=1.4 w=0.42 l=0.17
X5 s_n S VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2535 pd=2.08 as=0.1885 ps=1.88 w=0.65 l=0.15
Cw0 A0 A1 4.66e-18
Cw1 A0 S 6.305e-17
Cw2 A0 VGND 8.848e-17
Cw3 A0 VNB 2.375e-17
Cw4 A0 VPB 1.329e-17
Cw5 A0 VPWR 1.987e-17
Cw6 A0 Y 5.234e-17
Cw7 A0 s_n 2.2284e-16
Cw8 A1 S 5.281e-17
Cw9 A1 VGND 1.844e-17
Cw10 A1 VNB 7.056e-17
Cw11 A1 VPB 2.799e-17
Cw12 A1 VPWR 1.767e-17
Cw13 A1 Y 1.8846e-16
Cw14 A1 s_n 5.134e-17
Cw15 S VGND 5.597e-17
Cw16 S VNB 2.7665e-16
Cw17 S VPB 1.6009e-16
Cw18 S VPWR 1.0435e-16
Cw19 S Y 1.44e-16
Cw20 S s_n 4.0753e-16
Cw21 VGND VNB 4.7612e-16
Cw22 VGND VPB 2.198e-17
Cw23 VGND VPWR 3.392e-17
Cw24 VGND Y 1.8825e-16
Cw25 VGND s_n 9.186e-17
Cw26 VNB VPB 7.8196e-16
Cw27 VNB VPWR 3.889e-16
Cw28 VNB Y 9.293e-17
Cw29 VNB s_n 1.5298e-16
Cw30 VPB VPWR 1.2876e-16
Cw31 VPB Y 3.189e-17
Cw32 VPB s_n 9.261e-17
Cw33 VPWR Y 1.2155e-16
Cw34 VPWR s_n 6.872e-17
Cw35 Y s_n 6.029e-17
.ends lut_mux2
