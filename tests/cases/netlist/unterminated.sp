* subcircuit without .ends
.subckt cell A Y VGND VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
