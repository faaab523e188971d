* jolk montecarlo off devices of the bank, one of each type
.lib "$model_lib" $section
.option gmin=1e-15 abstol=1e-15 reltol=1e-4 vntol=1e-9

* supply and off levels
vhigh high 0 $vdd
vlow low 0 0

* nfet_01v8 and pass gate with drain high, pfet_01v8_hvt with drain low
vdn drain_n 0 $vdd
vdpass drain_pass 0 $vdd
vdp drain_p 0 0
xn drain_n low low low sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpass drain_pass low low low sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xp drain_p high high high sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* AC on the gate, read at the still drain source
vgn gate_gn 0 dc 0 ac 1
vdgn drain_gn 0 $vdd
xgn drain_gn gate_gn low low sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vgp gate_gp 0 dc $vdd ac 1
vdgp drain_gp 0 0
xgp drain_gp gate_gp high high sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* AC on the drain, every other terminal still
vjn drain_jn 0 dc $vdd ac 1
xjn drain_jn low low low sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vjp drain_jp 0 dc 0 ac 1
xjp drain_jp high high high sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

.control
set num_threads=1
set numdgt=12
$steps
.endc
.end
