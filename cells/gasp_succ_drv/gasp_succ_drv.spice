* gasp_succ_drv schematic

.subckt gasp_succ_drv fire succ_n VGND VNB VPB VPWR succ
* fire inverter with a weak pull-up
Xinv_fire_n fire_n fire VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.17
Xinv_fire_p fire_n fire VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* pull-up E drives succ FULL for the duration of fire
Xpull_up succ fire_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=4.00 l=0.15
* half keeper holding succ LO, cut by the next stage's pred_n and by fire
Xkeep_succ_n succ succ_n keep VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.17
Xkeep_fire_n keep fire_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
