* gasp_pred_drv, extracted by Magic through signoff extract on 2026-12-20, test case
.subckt gasp_pred_drv fire mc pred_n VGND VNB VPB VPWR pred
X0 keep_a mc keep_b VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1134 pd=0.96 as=0.0903 ps=0.85 w=0.42 l=0.25
X1 keep_b fire pred VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0903 pd=0.85 as=0.1428 ps=1.52 w=0.42 l=0.25
X2 pred fire VGND VNB sky130_fd_pr__nfet_01v8 ad=0.153 pd=1.165 as=0.2535 ps=2.08 w=0.65 l=0.15
X3 VGND mc pred VNB sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.153 ps=1.165 w=0.42 l=0.18
X4 VPWR pred_n keep_a VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1134 ps=0.96 w=0.42 l=0.25
Cw0 VGND VNB 4.1907e-16
Cw1 VGND VPB 2.681e-17
Cw2 VGND VPWR 4.329e-17
Cw3 VGND fire 4.137e-17
Cw4 VGND keep_a 2.7e-18
Cw5 VGND mc 4.187e-17
Cw6 VGND pred 8.94e-17
Cw7 VGND pred_n 1.747e-17
Cw8 VNB VPB 6.0476e-16
Cw9 VNB VPWR 3.076e-16
Cw10 VNB fire 1.5445e-16
Cw11 VNB mc 1.1809e-16
Cw12 VNB pred 8.761e-17
Cw13 VNB pred_n 1.221e-16
Cw14 VPB VPWR 1.0011e-16
Cw15 VPB fire 9.778e-17
Cw16 VPB mc 8.222e-17
Cw17 VPB pred 4.478e-17
Cw18 VPB pred_n 9.142e-17
Cw19 VPWR fire 7.228e-17
Cw20 VPWR keep_a 1.522e-17
Cw21 VPWR keep_b 5.95e-18
Cw22 VPWR mc 3.432e-17
Cw23 VPWR pred 8.345e-17
Cw24 VPWR pred_n 3.946e-17
Cw25 fire keep_a 1.74e-18
Cw26 fire keep_b 2.56e-18
Cw27 fire mc 9.422e-17
Cw28 fire pred 1.8473e-16
Cw29 fire pred_n 2.23e-18
Cw30 keep_a pred 3e-18
Cw31 keep_b pred 7.49e-18
Cw32 mc pred 6.594e-17
Cw33 mc pred_n 7.892e-17
Cw34 pred pred_n 3.52e-18
.ends gasp_pred_drv
