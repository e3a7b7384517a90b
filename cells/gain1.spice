* gain stage of biquad1
.subckt gain1 inp inn outp outn nb vdda vss
* drains are crossed so that the stage does not invert
xm1 outn inp s1 vss sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=10 ad=43.5 as=43.5 pd=152.9 ps=152.9
xm2 outp inn s2 vss sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=10 ad=43.5 as=43.5 pd=152.9 ps=152.9

* 300 ua shared tail, 30 bias units, so its noise stays common mode
xm3 tail nb vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=30 ad=69.6 as=69.6 pd=265.2 ps=265.2

* k1 = (rl + 1/gm_load) / (rs + 1/gm_pair) with rl four and rs seven units in parallel. the unit
* (3 x 39.34 um, 4.4k) has the body area to hold rl/rs within 0.4% at 3 sigma
xrs1_1 s1 tail vss sky130_fd_pr__res_high_po w=3 l=39.34
xrs1_2 s1 tail vss sky130_fd_pr__res_high_po w=3 l=39.34
xrs1_3 s1 tail vss sky130_fd_pr__res_high_po w=3 l=39.34
xrs1_4 s1 tail vss sky130_fd_pr__res_high_po w=3 l=39.34
xrs1_5 s1 tail vss sky130_fd_pr__res_high_po w=3 l=39.34
xrs1_6 s1 tail vss sky130_fd_pr__res_high_po w=3 l=39.34
xrs1_7 s1 tail vss sky130_fd_pr__res_high_po w=3 l=39.34
xrs2_1 s2 tail vss sky130_fd_pr__res_high_po w=3 l=39.34
xrs2_2 s2 tail vss sky130_fd_pr__res_high_po w=3 l=39.34
xrs2_3 s2 tail vss sky130_fd_pr__res_high_po w=3 l=39.34
xrs2_4 s2 tail vss sky130_fd_pr__res_high_po w=3 l=39.34
xrs2_5 s2 tail vss sky130_fd_pr__res_high_po w=3 l=39.34
xrs2_6 s2 tail vss sky130_fd_pr__res_high_po w=3 l=39.34
xrs2_7 s2 tail vss sky130_fd_pr__res_high_po w=3 l=39.34

* wide minimum-length loads near weak inversion: longer pfet_01v8 has a far higher threshold.
* rl drops 0.16 v so that out1 leaves the follower's feedback device in saturation
xm5 dn dn vdda vdda sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=30 ad=174 as=174 pd=608.7 ps=608.7
xm6 dp dp vdda vdda sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=30 ad=174 as=174 pd=608.7 ps=608.7
xrln_1 dn outn vss sky130_fd_pr__res_high_po w=3 l=39.34
xrln_2 dn outn vss sky130_fd_pr__res_high_po w=3 l=39.34
xrln_3 dn outn vss sky130_fd_pr__res_high_po w=3 l=39.34
xrln_4 dn outn vss sky130_fd_pr__res_high_po w=3 l=39.34
xrlp_1 dp outp vss sky130_fd_pr__res_high_po w=3 l=39.34
xrlp_2 dp outp vss sky130_fd_pr__res_high_po w=3 l=39.34
xrlp_3 dp outp vss sky130_fd_pr__res_high_po w=3 l=39.34
xrlp_4 dp outp vss sky130_fd_pr__res_high_po w=3 l=39.34

* wire loads
cwp outp vss 20f
cwn outn vss 20f
cws1 s1 vss 10f
cws2 s2 vss 10f
cwt tail vss 10f
.ends gain1
