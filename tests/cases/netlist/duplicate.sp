* the same subcircuit defined twice
.subckt cell A Y VGND VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends cell

.subckt CELL A Y VGND VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends CELL
