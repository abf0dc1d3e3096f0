* gasp_pred_drv schematic

.subckt gasp_pred_drv fire mc pred_n VGND VNB VPB VPWR pred
* pull-down X and master clear
Xpull_down pred fire VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.17
Xmaster_clear pred mc VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.17
* half keeper holding pred HI, cut by fire and mc
Xkeep_pred_n keep_a pred_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35
Xkeep_mc keep_b mc keep_a VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xkeep_fire pred fire keep_b VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
