* a transistor kind the sensitivity path has no parameter for
.subckt sensitivity_unknown A Y VGND VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.15
.ends
