* cfg_column2: the column of 2 stage rows
* Written by tcl/column.tcl from its plan and the cell schematics (tclsh orderchain.tcl column 2); do not edit.
* The kit's tap and fill cells of the layout have no devices and are left out.

.subckt cfg_column2 head head_n tail tail_n din dout mc mc_n VPWR VGND
Xr0_gasp_pred_drv fire[0] mc head_n VGND VGND VPWR VPWR head gasp_pred_drv
Xr0_gasp_and mc_n head w[1] VGND VGND VPWR VPWR fire[0] head_n gasp_and
Xr0_gasp_succ_drv fire[0] w_n[1] VGND VGND VPWR VPWR w[1] gasp_succ_drv
Xr0_cfg_latch_hvt din fire[0] VGND VGND VPWR VPWR q[0] q_n[0] cfg_latch_hvt
Xr1_gasp_pred_drv fire[1] mc w_n[1] VGND VGND VPWR VPWR w[1] gasp_pred_drv
Xr1_gasp_and mc_n w[1] tail VGND VGND VPWR VPWR fire[1] w_n[1] gasp_and
Xr1_gasp_succ_drv fire[1] tail_n VGND VGND VPWR VPWR tail gasp_succ_drv
Xr1_cfg_latch_hvt q[0] fire[1] VGND VGND VPWR VPWR dout q_n[1] cfg_latch_hvt
.ends cfg_column2
