* dfrtp_4 state RESET_B&CLK&!D&Q at 100 C, written apart from the jolk decks
.lib "$model_lib" tt
.include "$cell_spice"
.option gmin=1e-15 abstol=1e-15 reltol=1e-4 vntol=1e-9
.temp 100

* rails
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0

* inputs
vreset_b reset_b 0 1.8
vclk clk 0 1.8
vd d 0 0

x1 clk d reset_b vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfrtp_4

* stored one, clock high
.nodeset v(q)=1.8 v(x1.a_1283_21#)=0 v(x1.a_1108_47#)=1.8 v(x1.a_761_289#)=1.8

.control
set numdgt=12
op
print i(vvpwr) i(vvgnd) i(vvpb) i(vvnb)
print i(vreset_b) i(vclk) i(vd)
print v(q) v(x1.a_1108_47#) v(x1.a_761_289#)
.endc
.end
