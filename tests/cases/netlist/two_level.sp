* Two-level library for the flattener tests

* inverter with a stacked pull-down whose width is a parameter
.SUBCKT inv A Y VGND VPWR wn=420000u
X0 Y A stack VGND sky130_fd_pr__nfet_01v8 w={wn} l=150000u
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 stack A VGND VGND sky130_fd_pr__nfet_01v8 w='wn' l=150000u
.ENDS inv

* buffer with an internal net and a keeper gated from ground
.subckt buf A Y VGND VPWR
Xin A mid VGND VPWR inv wn=650000u
Xout mid Y VGND VPWR
+ inv
Xkeep mid 0 VGND VGND sky130_fd_pr__nfet_01v8 w=420000u
+ l=150000u
.ends

.subckt top IN OUT VGND VPWR
Xa IN n1 VGND VPWR buf
Xb n1 OUT VGND VPWR buf
X9 n1 VGND VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends top
