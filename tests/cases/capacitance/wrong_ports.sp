* dlxtn_1 stand-in with an extra enable port
.subckt sky130_fd_sc_hd__dlxtn_1 D GATE_N EN VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends sky130_fd_sc_hd__dlxtn_1
