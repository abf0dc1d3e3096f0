* cfg_latch_hvt, extracted by Magic through signoff extract on 2026-12-20, test case
.subckt cfg_latch_hvt D G VGND VNB VPB VPWR Q Q_N
X0 Q Q_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1399 pd=1.13 as=0.13975 ps=1.08 w=0.65 l=0.25
X1 VPWR x Q_N VPB sky130_fd_pr__pfet_01v8_hvt ad=0.13975 pd=1.08 as=0.221 ps=1.98 w=0.65 l=0.25
X2 VGND x Q_N VNB sky130_fd_pr__nfet_01v8 ad=0.1071 pd=0.93 as=0.1596 ps=1.6 w=0.42 l=0.17
X3 D g_n x VPB sky130_fd_pr__pfet_01v8_hvt ad=0.221 pd=1.98 as=0.1399 ps=1.13 w=0.65 l=0.25
X4 Q Q_N VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=0.94 as=0.1071 ps=0.93 w=0.42 l=0.17
X5 VPWR G g_n VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1885 pd=1.88 as=0.2535 ps=2.08 w=0.65 l=0.15
X6 D G x VNB sky130_fd_pr__nfet_01v8 ad=0.1596 pd=1.6 as=0.1092 ps=0.94 w=0.42 l=0.17
X7 x G Q VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1399 pd=1.13 as=0.1399 ps=1.13 w=0.42 l=0.15
X8 VGND G g_n VNB sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1596 ps=1.6 w=0.42 l=0.17
X9 x g_n Q VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=0.94 as=0.1092 ps=0.94 w=0.42 l=0.15
Cw0 D G 7.348e-17
Cw1 D Q 4.65e-18
Cw2 D VGND 2.294e-17
Cw3 D VNB 1.301e-17
Cw4 D VPB 1.7e-17
Cw5 D VPWR 3.929e-17
Cw6 D g_n 1.9652e-16
Cw7 D x 5.385e-17
Cw8 G Q 8.798e-17
Cw9 G Q_N 2.763e-17
Cw10 G VGND 1.2554e-16
Cw11 G VNB 3.0197e-16
Cw12 G VPB 1.7924e-16
Cw13 G VPWR 1.2126e-16
Cw14 G g_n 4.4267e-16
Cw15 G x 1.1663e-16
Cw16 Q Q_N 6.987e-17
Cw17 Q VGND 3.749e-17
Cw18 Q VNB 2.069e-17
Cw19 Q VPB 1.536e-17
Cw20 Q VPWR 5.16e-17
Cw21 Q g_n 4.86e-17
Cw22 Q x 1.61e-16
Cw23 Q_N VGND 8.556e-17
Cw24 Q_N VNB 1.9364e-16
Cw25 Q_N VPB 8.737e-17
Cw26 Q_N VPWR 1.0706e-16
Cw27 Q_N g_n 2.047e-17
Cw28 Q_N x 2.6977e-16
Cw29 VGND VNB 5.7607e-16
Cw30 VGND VPB 2.054e-17
Cw31 VGND VPWR 3.436e-17
Cw32 VGND g_n 6.527e-17
Cw33 VGND x 2.5932e-16
Cw34 VNB VPB 9.5915e-16
Cw35 VNB VPWR 4.6199e-16
Cw36 VNB g_n 1.2683e-16
Cw37 VNB x 1.8318e-16
Cw38 VPB VPWR 1.5711e-16
Cw39 VPB g_n 1.0421e-16
Cw40 VPB x 8.829e-17
Cw41 VPWR g_n 9.526e-17
Cw42 VPWR x 1.8399e-16
Cw43 g_n x 5.987e-17
.ends cfg_latch_hvt
