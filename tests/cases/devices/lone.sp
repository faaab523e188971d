* lone nfet_01v8 and pfet_01v8_hvt at 125 C, biased forward, reversed, on and in between
.lib "$model_lib" tt
.option gmin=1e-15 abstol=1e-15 reltol=1e-4 vntol=1e-9
.temp 125

.param vdn=0 vgn=0 vsn=0 vbn=0 vdp=0 vgp=0 vsp=0 vbp=0
vdn dn 0 {vdn}
vgn gn 0 {vgn}
vsn sn 0 {vsn}
vbn bn 0 {vbn}
vdp dp 0 {vdp}
vgp gp 0 {vgp}
vsp sp 0 {vsp}
vbp bp 0 {vbp}
xn dn gn sn bn sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp dp gp sp bp sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

.control
set num_threads=1
set numdgt=12

alterparam vdn=1.8
alterparam vgn=0
alterparam vsn=0
alterparam vbn=0
alterparam vdp=0
alterparam vgp=1.8
alterparam vsp=1.8
alterparam vbp=1.8
reset
echo "JOLK-BEGIN off"
op
print i(vdn) i(vgn) i(vsn) i(vbn)
print @m.xn.msky130_fd_pr__nfet_01v8[vds] @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xn.msky130_fd_pr__nfet_01v8[isub] @m.xn.msky130_fd_pr__nfet_01v8[ibd] @m.xn.msky130_fd_pr__nfet_01v8[ibs] @m.xn.msky130_fd_pr__nfet_01v8[igidl]
print @m.xn.msky130_fd_pr__nfet_01v8[igisl] @m.xn.msky130_fd_pr__nfet_01v8[igs] @m.xn.msky130_fd_pr__nfet_01v8[igd] @m.xn.msky130_fd_pr__nfet_01v8[igcs] @m.xn.msky130_fd_pr__nfet_01v8[igcd] @m.xn.msky130_fd_pr__nfet_01v8[igb]
print i(vdp) i(vgp) i(vsp) i(vbp)
print @m.xp.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xp.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xp.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xp.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igidl]
print @m.xp.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igcd] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igb]
echo "JOLK-END off"

alterparam vdn=0
alterparam vgn=0
alterparam vsn=1.8
alterparam vbn=0
alterparam vdp=1.8
alterparam vgp=1.8
alterparam vsp=0
alterparam vbp=1.8
reset
echo "JOLK-BEGIN reversed"
op
print i(vdn) i(vgn) i(vsn) i(vbn)
print @m.xn.msky130_fd_pr__nfet_01v8[vds] @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xn.msky130_fd_pr__nfet_01v8[isub] @m.xn.msky130_fd_pr__nfet_01v8[ibd] @m.xn.msky130_fd_pr__nfet_01v8[ibs] @m.xn.msky130_fd_pr__nfet_01v8[igidl]
print @m.xn.msky130_fd_pr__nfet_01v8[igisl] @m.xn.msky130_fd_pr__nfet_01v8[igs] @m.xn.msky130_fd_pr__nfet_01v8[igd] @m.xn.msky130_fd_pr__nfet_01v8[igcs] @m.xn.msky130_fd_pr__nfet_01v8[igcd] @m.xn.msky130_fd_pr__nfet_01v8[igb]
print i(vdp) i(vgp) i(vsp) i(vbp)
print @m.xp.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xp.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xp.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xp.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igidl]
print @m.xp.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igcd] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igb]
echo "JOLK-END reversed"

alterparam vdn=1.8
alterparam vgn=1.8
alterparam vsn=0
alterparam vbn=0
alterparam vdp=0
alterparam vgp=0
alterparam vsp=1.8
alterparam vbp=1.8
reset
echo "JOLK-BEGIN on"
op
print i(vdn) i(vgn) i(vsn) i(vbn)
print @m.xn.msky130_fd_pr__nfet_01v8[vds] @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xn.msky130_fd_pr__nfet_01v8[isub] @m.xn.msky130_fd_pr__nfet_01v8[ibd] @m.xn.msky130_fd_pr__nfet_01v8[ibs] @m.xn.msky130_fd_pr__nfet_01v8[igidl]
print @m.xn.msky130_fd_pr__nfet_01v8[igisl] @m.xn.msky130_fd_pr__nfet_01v8[igs] @m.xn.msky130_fd_pr__nfet_01v8[igd] @m.xn.msky130_fd_pr__nfet_01v8[igcs] @m.xn.msky130_fd_pr__nfet_01v8[igcd] @m.xn.msky130_fd_pr__nfet_01v8[igb]
print i(vdp) i(vgp) i(vsp) i(vbp)
print @m.xp.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xp.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xp.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xp.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igidl]
print @m.xp.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igcd] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igb]
echo "JOLK-END on"

alterparam vdn=1.2
alterparam vgn=0.4
alterparam vsn=0.3
alterparam vbn=-0.2
alterparam vdp=0.5
alterparam vgp=1.9
alterparam vsp=1.6
alterparam vbp=1.8
reset
echo "JOLK-BEGIN mixed"
op
print i(vdn) i(vgn) i(vsn) i(vbn)
print @m.xn.msky130_fd_pr__nfet_01v8[vds] @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xn.msky130_fd_pr__nfet_01v8[isub] @m.xn.msky130_fd_pr__nfet_01v8[ibd] @m.xn.msky130_fd_pr__nfet_01v8[ibs] @m.xn.msky130_fd_pr__nfet_01v8[igidl]
print @m.xn.msky130_fd_pr__nfet_01v8[igisl] @m.xn.msky130_fd_pr__nfet_01v8[igs] @m.xn.msky130_fd_pr__nfet_01v8[igd] @m.xn.msky130_fd_pr__nfet_01v8[igcs] @m.xn.msky130_fd_pr__nfet_01v8[igcd] @m.xn.msky130_fd_pr__nfet_01v8[igb]
print i(vdp) i(vgp) i(vsp) i(vbp)
print @m.xp.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xp.msky130_fd_pr__pfet_01v8_hvt[isub] @m.xp.msky130_fd_pr__pfet_01v8_hvt[ibd] @m.xp.msky130_fd_pr__pfet_01v8_hvt[ibs] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igidl]
print @m.xp.msky130_fd_pr__pfet_01v8_hvt[igisl] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igs] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igd] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igcs] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igcd] @m.xp.msky130_fd_pr__pfet_01v8_hvt[igb]
echo "JOLK-END mixed"
.endc
.end
