* nmos super source follower of biquad2, drives the output pins
.subckt ssf_n inp inn outp outn senp senn pb en en_b vdda vss
* m1 in its own p-well (deep n-well) on the output, matched to gain2's load replica
xm1p xp inp senp senp sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=58 as=58 pd=205.8 ps=205.8
xm1n xn inn senn senn sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=58 as=58 pd=205.8 ps=205.8

* 500 uA sources, 50 bias units; the output load takes 100 uA at the 400 mvpp peak
xm3p xp pb vdda vdda sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=40 ad=116 as=116 pd=411.6 ps=411.6
xm3n xn pb vdda vdda sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=40 ad=116 as=116 pd=411.6 ps=411.6

* feedback devices
xm2p outp gp vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=102.9 ps=102.9
xm2n outn gn vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=102.9 ps=102.9

* loop switch: off, it parks m2's gate at vss and m1's drain at vdda, so m1's drain junction never
* forward-biases into its p-well when the test switch drives the pins in mode 1. m1's drain sits near
* 0.7 v, so an nmos alone passes it, and a pmos there would leak 6 ua in power-down at ff 125 c
xs1p xp en gp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=20.58 ps=20.58
xs1n xn en gn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=20.58 ps=20.58
xs3p gp en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3n gn en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4p xp en vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4n xn en vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 10 pf on m1's drain makes it the dominant pole of the local loop; 2 pf left 13 degrees at ss -40 c
xcxp xp vss sky130_fd_pr__cap_mim_m3_1 w=40 l=124.4
xcxn xn vss sky130_fd_pr__cap_mim_m3_1 w=40 l=124.4
.ends ssf_n
