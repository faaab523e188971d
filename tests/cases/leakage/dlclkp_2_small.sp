* stand-in for sky130_fd_sc_hd__dlclkp_2 with its ports and one stored node
.subckt sky130_fd_sc_hd__dlclkp_2 CLK GATE VGND VNB VPB VPWR GCLK
X0 a_643_307# GATE VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 a_643_307# GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 GCLK a_643_307# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 GCLK CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
.ends sky130_fd_sc_hd__dlclkp_2
