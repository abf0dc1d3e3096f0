* cfg_column2: two buffers joined by w[1]

.subckt cfg_column2 in out VPWR VGND
Xr0_buf in w[1] VGND VPWR buf
Xr1_buf w[1] out VGND VPWR buf
.ends cfg_column2
