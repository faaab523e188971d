* instances that parse but cannot be expanded
.subckt leaf A Y VGND VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends leaf

.subckt loop A Y VGND VPWR
X0 A Y VGND VPWR loop
.ends loop

.subckt short A Y VGND VPWR
X0 A Y VGND leaf
.ends short

.subckt scaled A Y VGND VPWR wn=420000u
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w={2*wn} l=150000u
.ends scaled

.subckt uses_scaled A Y VGND VPWR
X0 A Y VGND VPWR scaled
.ends uses_scaled

.subckt wrong_parameter A Y VGND VPWR
X0 A Y VGND VPWR scaled wp=1e+06u
.ends wrong_parameter
