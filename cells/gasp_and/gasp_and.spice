* gasp_and schematic

.subckt gasp_and mc_n pred succ VGND VNB VPB VPWR fire pred_n
* the one inverter on pred
Xinv_pred_n pred_n pred VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xinv_pred_p pred_n pred VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=3.00 l=0.20
* two-input NOR of pred_n and succ, its pull-up drawn as three stacks
Xnor_pred_n nor pred_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
Xnor_succ_n nor succ VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
Xnor_succ_p_1 nor_mid_1 succ VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xnor_pred_p_1 nor pred_n nor_mid_1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xnor_succ_p_2 nor_mid_2 succ VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xnor_pred_p_2 nor pred_n nor_mid_2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xnor_succ_p_3 nor_mid_3 succ VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
Xnor_pred_p_3 nor pred_n nor_mid_3 VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
* NAND of the NOR and the column's mc_n holds fire LO while mc is HI, its
* pull-down drawn as three stacks
Xnand_nor_n_1 fire_b nor nand_mid_1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xnand_mc_n_1 nand_mid_1 mc_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xnand_nor_n_2 fire_b nor nand_mid_2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xnand_mc_n_2 nand_mid_2 mc_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xnand_nor_n_3 fire_b nor nand_mid_3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xnand_mc_n_3 nand_mid_3 mc_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xnand_nor_p fire_b nor VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.10 l=0.15
Xnand_mc_p fire_b mc_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* amplifying inverter to fire
Xout_n fire fire_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xout_p fire fire_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=4.00 l=0.22
.ends
