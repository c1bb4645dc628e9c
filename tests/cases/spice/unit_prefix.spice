* a width with a unit prefix, which sky130-hdl21 does not scale
.subckt bad A Y VGND VPWR
xn Y A VGND VGND sky130_fd_pr__nfet_01v8 w=420n l=0.15
.ends
