* gasp_and, extracted by Magic through signoff extract on 2026-12-20, test case
.subckt gasp_and mc pred succ VGND VNB VPB VPWR fire pred_n
X0 fire fire_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.375 pd=2.75 as=0.14075 ps=1.325 w=1 l=0.18
X1 nand_mid nor fire_b VNB sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.98 as=0.1885 ps=1.88 w=0.65 l=0.15
X2 nor pred_n VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=0.95 as=0.1218 ps=1.42 w=0.42 l=0.15
X3 pred_n pred VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2856 pd=2.36 as=0.1239 ps=1.18 w=0.84 l=0.25
X4 VGND succ nor VNB sky130_fd_pr__nfet_01v8 ad=0.1638 pd=1.62 as=0.1113 ps=0.95 w=0.42 l=0.15
X5 nor_mid pred_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2575 pd=1.515 as=0.29 ps=2.58 w=1 l=0.15
X6 pred_n pred VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2145 pd=1.88 as=0.09825 ps=0.925 w=0.55 l=0.15
X7 VGND mc mc_n VNB sky130_fd_pr__nfet_01v8 ad=0.09825 pd=0.925 as=0.1575 ps=1.59 w=0.42 l=0.18
X8 fire_b nor VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0693 pd=0.75 as=0.1218 ps=1.42 w=0.42 l=0.15
X9 VPWR mc_n fire_b VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14075 pd=1.325 as=0.0693 ps=0.75 w=0.42 l=0.15
X10 nor succ nor_mid VPB sky130_fd_pr__pfet_01v8_hvt ad=0.375 pd=2.75 as=0.2575 ps=1.515 w=1 l=0.18
X11 fire fire_b VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1638 pd=1.62 as=0.10015 ps=0.99 w=0.42 l=0.15
X12 VPWR mc mc_n VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1239 pd=1.18 as=0.1638 ps=1.62 w=0.42 l=0.15
X13 VGND mc_n nand_mid VNB sky130_fd_pr__nfet_01v8 ad=0.10015 pd=0.99 as=0.10725 ps=0.98 w=0.65 l=0.15
Cw0 VGND VNB 7.212e-16
Cw1 VGND VPB 2.349e-17
Cw2 VGND VPWR 3.752e-17
Cw3 VGND fire 5.617e-17
Cw4 VGND fire_b 1.834e-16
Cw5 VGND mc 4.677e-17
Cw6 VGND mc_n 1.3928e-16
Cw7 VGND nand_mid 1.247e-17
Cw8 VGND nor 1.0728e-16
Cw9 VGND nor_mid 1.11e-18
Cw10 VGND pred 4.452e-17
Cw11 VGND pred_n 1.1691e-16
Cw12 VGND succ 4.326e-17
Cw13 VNB VPB 1.22494e-15
Cw14 VNB VPWR 5.448e-16
Cw15 VNB fire 8.417e-17
Cw16 VNB fire_b 1.7198e-16
Cw17 VNB mc 1.5146e-16
Cw18 VNB mc_n 1.7082e-16
Cw19 VNB nor 1.0059e-16
Cw20 VNB pred 8.5e-17
Cw21 VNB pred_n 1.2365e-16
Cw22 VNB succ 1.039e-16
Cw23 VPB VPWR 2.1219e-16
Cw24 VPB fire 3.345e-17
Cw25 VPB fire_b 6.125e-17
Cw26 VPB mc 8.698e-17
Cw27 VPB mc_n 1.2547e-16
Cw28 VPB nor 1.1792e-16
Cw29 VPB pred 4.833e-17
Cw30 VPB pred_n 6.01e-17
Cw31 VPB succ 3.499e-17
Cw32 VPWR fire 1.0384e-16
Cw33 VPWR fire_b 1.5277e-16
Cw34 VPWR mc 2.174e-17
Cw35 VPWR mc_n 2.4754e-16
Cw36 VPWR nor 1.046e-16
Cw37 VPWR nor_mid 2.968e-17
Cw38 VPWR pred 3.24e-17
Cw39 VPWR pred_n 1.2994e-16
Cw40 VPWR succ 1.791e-17
Cw41 fire fire_b 9.197e-17
Cw42 fire mc_n 6.42e-18
Cw43 fire nor 9.95e-18
Cw44 fire_b mc_n 2.4707e-16
Cw45 fire_b nand_mid 1.031e-17
Cw46 fire_b nor 5.011e-17
Cw47 fire_b nor_mid 1.27e-18
Cw48 fire_b succ 2.263e-17
Cw49 mc mc_n 9.821e-17
Cw50 mc nor 2.24e-18
Cw51 mc pred 1.3536e-16
Cw52 mc pred_n 6.59e-18
Cw53 mc_n nor 1.7952e-16
Cw54 mc_n nor_mid 7.92e-18
Cw55 mc_n pred 4.578e-17
Cw56 mc_n pred_n 9.719e-17
Cw57 mc_n succ 4.273e-17
Cw58 nor nor_mid 1.72e-17
Cw59 nor pred 1.27e-18
Cw60 nor pred_n 5.977e-17
Cw61 nor succ 1.322e-16
Cw62 pred pred_n 1.1664e-16
Cw63 pred_n succ 7.309e-17
.ends gasp_and
