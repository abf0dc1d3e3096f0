* Stand-ins for the three GasP parts with their port order, one device each
.subckt gasp_pred_drv fire mc pred_n VGND VNB VPB VPWR pred
X0 VGND fire pred VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt gasp_and mc_n pred succ VGND VNB VPB VPWR fire pred_n
X0 fire succ pred VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
.subckt gasp_succ_drv fire succ_n VGND VNB VPB VPWR succ
X0 succ fire VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
