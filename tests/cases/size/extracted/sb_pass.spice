* sb_pass, extracted by Magic through signoff extract on 2026-12-20, test case
.subckt sb_pass A B EN EN_N VGND VNB VPB VPWR
X0 B EN A VNB sky130_fd_pr__nfet_01v8 ad=0.1071 pd=0.93 as=0.1071 ps=0.93 w=0.42 l=0.17
X1 B EN_N A VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1625 pd=1.15 as=0.1625 ps=1.15 w=0.65 l=0.18
X2 B EN A VNB sky130_fd_pr__nfet_01v8 ad=0.1071 pd=0.93 as=0.1596 ps=1.6 w=0.42 l=0.17
X3 B EN_N A VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1625 pd=1.15 as=0.24375 ps=2.05 w=0.65 l=0.18
X4 A EN_N B VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1625 pd=1.15 as=0.1625 ps=1.15 w=0.65 l=0.18
X5 A EN B VNB sky130_fd_pr__nfet_01v8 ad=0.1071 pd=0.93 as=0.1071 ps=0.93 w=0.42 l=0.17
X6 A EN_N B VPB sky130_fd_pr__pfet_01v8_hvt ad=0.24375 pd=2.05 as=0.1625 ps=1.15 w=0.65 l=0.18
X7 A EN B VNB sky130_fd_pr__nfet_01v8 ad=0.1596 pd=1.6 as=0.1071 ps=0.93 w=0.42 l=0.17
Cw0 A B 2.698e-16
Cw1 A EN 4.2387e-16
Cw2 A EN_N 1.6703e-16
Cw3 A VGND 3.6687e-16
Cw4 A VNB 2.0429e-16
Cw5 A VPB 4.466e-17
Cw6 A VPWR 7.587e-17
Cw7 B EN 1.7016e-16
Cw8 B EN_N 3.881e-16
Cw9 B VGND 4.112e-17
Cw10 B VNB 3.154e-17
Cw11 B VPB 3.251e-17
Cw12 B VPWR 1.6049e-16
Cw13 EN EN_N 3.073e-16
Cw14 EN VGND 6.615e-17
Cw15 EN VNB 3.1681e-16
Cw16 EN VPWR 1.42e-18
Cw17 EN_N VGND 2.23e-18
Cw18 EN_N VNB 9.062e-17
Cw19 EN_N VPB 2.6945e-16
Cw20 EN_N VPWR 8.278e-17
Cw21 VGND VNB 4.3751e-16
Cw22 VGND VPB 2.137e-17
Cw23 VGND VPWR 3.324e-17
Cw24 VNB VPB 7.8196e-16
Cw25 VNB VPWR 3.5738e-16
Cw26 VPB VPWR 1.0901e-16
.ends sb_pass
