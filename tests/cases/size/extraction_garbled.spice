* gasp_succ_drv, extracted by Magic, test case with one wire capacitor garbled
.subckt gasp_succ_drv fire succ_n VGND VNB VPB VPWR succ
X0 VPWR fire fire_n VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14075 pd=1.325 as=0.1428 ps=1.52 w=0.42 l=0.25
X1 VGND fire fire_n VNB sky130_fd_pr__nfet_01v8 ad=0.11325 pd=1.025 as=0.2535 ps=2.08 w=0.65 l=0.15
X2 keep fire_n VGND VNB sky130_fd_pr__nfet_01v8 ad=0.063 pd=0.72 as=0.11325 ps=1.025 w=0.42 l=0.18
X3 succ succ_n keep VNB sky130_fd_pr__nfet_01v8 ad=0.1575 pd=1.59 as=0.063 ps=0.72 w=0.42 l=0.18
X4 VPWR fire_n succ VPB sky130_fd_pr__pfet_01v8_hvt ad=0.275 pd=2.55 as=0.375 ps=2.75 w=1 l=0.18
X5 succ fire_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.275 pd=2.55 as=0.14075 ps=1.325 w=1 l=0.18
Cw0 VGND VNB 4.2957e-16
Cw1 VGND VPB 1.912e-17
Cw2 VGND VPWR 4.065e-17
Cw3 VGND fire 2.107e-17
Cw4 VGND fire_n 1.71.74e-16
Cw5 VGND keep 8.85e-18
Cw6 VGND succ 4.242e-17
Cw7 VGND succ_n 3.9e-17
Cw8 VNB VPB 6.9336e-16
Cw9 VNB VPWR 3.577e-16
Cw10 VNB fire 1.5372e-16
Cw11 VNB fire_n 2.7638e-16
Cw12 VNB succ 4.608e-17
Cw13 VNB succ_n 1.0844e-16
Cw14 VPB VPWR 1.3149e-16
Cw15 VPB fire 1.0693e-16
Cw16 VPB fire_n 1.0469e-16
Cw17 VPB succ 3.741e-17
Cw18 VPB succ_n 1.5e-17
Cw19 VPWR fire 1.0249e-16
Cw20 VPWR fire_n 1.422e-16
Cw21 VPWR succ 1.4361e-16
Cw22 fire fire_n 2.2646e-16
Cw23 fire succ 3.741e-17
Cw24 fire_n keep 1.43e-18
Cw25 fire_n succ 1.8394e-16
Cw26 fire_n succ_n 1.8698e-16
Cw27 keep succ 3.52e-18
Cw28 succ succ_n 6.289e-17
.ends gasp_succ_drv
