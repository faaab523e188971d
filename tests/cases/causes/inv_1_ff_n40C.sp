* kit inv_1 with A high at ff, -40 C and 1.95 V, written by hand as a second simulation of the loop
.lib "$model_lib" ff
.include "$cells"
.option gmin=1e-15 abstol=1e-15 reltol=1e-4 vntol=1e-9
.temp -40

vpwr vpwr 0 1.95
vpb vpb 0 1.95
vgnd vgnd 0 0
vnb vnb 0 0
va a 0 1.95
xinv a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set numdgt=12
echo "JOLK-BEGIN inv_1"
op
print i(vpwr) i(vpb) i(vgnd) i(vnb) i(va) v(y)
print @m.xinv.x1.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xinv.x1.msky130_fd_pr__pfet_01v8_hvt[igidl]
echo "JOLK-END inv_1"
.endc
.end
