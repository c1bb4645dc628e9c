* port lists of the DP comparator's cells and the kit inverter under our name, no devices
.subckt agdomi__dpleaf4_1 A0 A1 CLK D0 D0_N D1 D1_N VP VGND VNB VPB VPWR E
.ends
.subckt agdomi__dpmerge_1 CLK VGND VNB VPB VPWR E VP
.ends
.subckt agdomi__hsinv_4 A VGND VNB VPB VPWR Y
.ends
.subckt agdomi__pchbuf_8 A VGND VNB VPB VPWR X
.ends
.subckt kitrc__sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
