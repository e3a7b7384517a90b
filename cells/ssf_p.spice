* pmos super source follower of biquad1
.subckt ssf_p inp inn outp outn senp senn nb en en_b vdda vss
* m1 in its own n-well on the output, so no body effect; wide for a low vsg that leaves m2 in saturation
xm1p xp inp senp senp sky130_fd_pr__pfet_01v8 w=1350 l=0.15 nf=50 ad=391.5 as=391.5 pd=1364 ps=1364
xm1n xn inn senn senn sky130_fd_pr__pfet_01v8 w=1350 l=0.15 nf=50 ad=391.5 as=391.5 pd=1364 ps=1364

* 150 uA sinks, 15 bias units
xm3p xp nb vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=15 ad=34.8 as=34.8 pd=132.6 ps=132.6
xm3n xn nb vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=15 ad=34.8 as=34.8 pd=132.6 ps=132.6

* feedback devices, wide so that vsd near 0.15 v keeps them saturated; 0.18 um, because at 0.15 um
* they leak 2.2 ua each into out1 in power-down at ff 125 c
xm2p outp gp vdda vdda sky130_fd_pr__pfet_01v8 w=960 l=0.18 nf=40 ad=278.4 as=278.4 pd=971.6 ps=971.6
xm2n outn gn vdda vdda sky130_fd_pr__pfet_01v8 w=960 l=0.18 nf=40 ad=278.4 as=278.4 pd=971.6 ps=971.6

* loop switch: off, it parks m2's gate at vdda. m1's drain floats in power-down, because a tie there
* lets m2 and m1 leak 3.6 ua each at ff 125 c. m1's drain sits between 0.6 and 1.1 v, and near 0.83 v
* (ss, 1.62 v, 27 c) both halves run below threshold. at 20 and 40 um the switch read 2.2 kohm there,
* so both halves are five times wider
xs1p xp en gp vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=102.9 ps=102.9
xs2p xp en_b gp vdda sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=58 as=58 pd=205.8 ps=205.8
xs1n xn en gn vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=102.9 ps=102.9
xs2n xn en_b gn vdda sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=58 as=58 pd=205.8 ps=205.8
xs3p gp en vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3n gn en vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 2 pf dominant pole on m2's gate, past the switch, so that the switch resistance meets only the
* small capacitance of m1's drain; returned to vdda so that supply ripple does not land across m2
xcxp gp vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=49.6
xcxn gn vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=49.6

* wire loads; m1's n-well to substrate junction sits on the sense node
cwp outp vss 30f
cwn outn vss 30f
cwsp senp vss 150f
cwsn senn vss 150f
cwxp xp vss 10f
cwxn xn vss 10f

* mim fringe and wiring, 0.48 ff per um of perimeter
cfxp gp vss 67f
cfxn gn vss 67f
.ends ssf_p
