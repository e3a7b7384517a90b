* gain stage of biquad1
.subckt gain1 inp inn outp outn nb vdda vss
* drains are crossed so that the stage does not invert
* wide pair near weak inversion keeps the tail above 0.15 v at 0.9 v input and ss -40 c
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=10 ad=43.5 as=43.5 pd=152.9 ps=152.9
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=10 ad=43.5 as=43.5 pd=152.9 ps=152.9

* 300 uA tail, 30 bias units
xm3 tail nb vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=30 ad=69.6 as=69.6 pd=248.7 ps=248.7

* minimum length loads: longer pfet_01v8 has a higher threshold and would pull the drains under 0.6 v at ss -40 c
xm4 outn outn vdda vdda sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=17.4 as=17.4 pd=61.74 ps=61.74
xm5 outp outp vdda vdda sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=17.4 as=17.4 pd=61.74 ps=61.74

* wire loads
cwp outp vss 20f
cwn outn vss 20f
cwt tail vss 10f
.ends gain1
