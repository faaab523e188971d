* small latch stand-ins, one named as a prefix of another and one with continued lines
.subckt latch_small D GATE VGND VNB VPB VPWR Q
X0 a_27_47# D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 a_27_47# D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 Q a_27_47# net9 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 net9 GATE VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt latch_small_2 D GATE VGND VNB VPB VPWR Q
X0 other_node D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt latch_wrapped D GATE VGND VNB
+ VPB VPWR Q
X0 a_27_47# D VGND VNB sky130_fd_pr__nfet_01v8
+ w=420000u l=150000u
X1 Q a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
.ends
