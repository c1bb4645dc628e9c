* a device with its bulk left out
.subckt bad A Y VGND VPWR
xn Y A VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
