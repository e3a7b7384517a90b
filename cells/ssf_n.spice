* nmos super source follower of biquad2, drives the output pins
.subckt ssf_n inp inn outp outn senp senn pb en en_b vdda vss
* m1 in its own p-well (deep n-well) on the output, matched to gain2's load replica. wide, so its low
* gate-source voltage leaves gain2's cascodes room at 1.62 v and 125 c
xm1p xp inp senp senp sky130_fd_pr__nfet_01v8 w=600 l=0.5 nf=60 ad=174 as=174 pd=617.4 ps=617.4
xm1n xn inn senn senn sky130_fd_pr__nfet_01v8 w=600 l=0.5 nf=60 ad=174 as=174 pd=617.4 ps=617.4

* 400 ua sources; the output load takes 100 ua at the 400 mvpp peak
xm3p xp pb vdda vdda sky130_fd_pr__pfet_01v8 w=192 l=0.5 nf=24 ad=55.68 as=55.68 pd=198.96 ps=198.96
xm3n xn pb vdda vdda sky130_fd_pr__pfet_01v8 w=192 l=0.5 nf=24 ad=55.68 as=55.68 pd=198.96 ps=198.96

* feedback devices narrow and short: m1's drain sits at their gate-source voltage, and m2's own drain at
* out2, so their gate-source voltage less their saturation voltage must span both margins and the swing
xm2p outp gp vss vss sky130_fd_pr__nfet_01v8 w=23 l=0.15 nf=4 ad=6.67 as=6.67 pd=24.16 ps=24.16
xm2n outn gn vss vss sky130_fd_pr__nfet_01v8 w=23 l=0.15 nf=4 ad=6.67 as=6.67 pd=24.16 ps=24.16

* loop switch: off, it parks m2's gate at vss and m1's drain at vdda, so m1's drain junction never
* forward-biases into its p-well when the test switch drives the pins in mode 1. m1's drain sits near
* 0.7 v, so an nmos alone passes it, and a pmos there would leak 6 ua in power-down at ff 125 c.
* its p-well is tied to m2's gate, since with the body on vss it read 28 to 37 kohm at 1.62 v, -40 c
* and slow pmos, which took the loop's margin and raised q by 20%. off, the well sits at vss under a
* drain at vdda. eight fingers give the drawn stubs of its three nets their spacing
xs1p xp en gp gp sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8 ad=5.8 as=5.8 pd=22.32 ps=22.32
xs1n xn en gn gn sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8 ad=5.8 as=5.8 pd=22.32 ps=22.32
xs3p gp en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3n gn en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4p xp en vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4n xn en vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 10 pf on m1's drain makes it the dominant pole of the local loop; 2 pf left 13 degrees at ss -40 c.
* it returns to vss, the rail of m2's source
xcxp xp vss sky130_fd_pr__cap_mim_m3_1 w=40 l=124.4
xcxn xn vss sky130_fd_pr__cap_mim_m3_1 w=40 l=124.4
.ends ssf_n
