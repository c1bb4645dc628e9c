* a device line with a token after its model
.subckt bad A Y VGND VPWR
xn Y A VGND VGND sky130_fd_pr__nfet_01v8 extra w=0.42 l=0.15
.ends
