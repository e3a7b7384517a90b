* gain stage of biquad2
.subckt gain2 inp inn outp outn nb pb pc vdda vss
* pair in its own p-wells, so k2 carries no body effect
xm1 f1 inp s1 s1 sky130_fd_pr__nfet_01v8 w=320 l=0.5 nf=32 ad=92.8 as=92.8 pd=329.28 ps=329.28
xm2 f2 inn s2 s2 sky130_fd_pr__nfet_01v8 w=320 l=0.5 nf=32 ad=92.8 as=92.8 pd=329.28 ps=329.28

* degeneration split into two halves on one shared tail, so the tail's noise stays common mode.
* k2 is the ratio of rl to rs, both from one 2.85 x 29.5 um unit (3.5k), six in parallel for
* each half of rs and five for each rl, because short res_high_po heads mismatch far more than the body
xrs1a s1 t vss sky130_fd_pr__res_high_po w=2.85 l=29.5
xrs1b s1 t vss sky130_fd_pr__res_high_po w=2.85 l=29.5
xrs1c s1 t vss sky130_fd_pr__res_high_po w=2.85 l=29.5
xrs1d s1 t vss sky130_fd_pr__res_high_po w=2.85 l=29.5
xrs1e s1 t vss sky130_fd_pr__res_high_po w=2.85 l=29.5
xrs1f s1 t vss sky130_fd_pr__res_high_po w=2.85 l=29.5
xrs2a s2 t vss sky130_fd_pr__res_high_po w=2.85 l=29.5
xrs2b s2 t vss sky130_fd_pr__res_high_po w=2.85 l=29.5
xrs2c s2 t vss sky130_fd_pr__res_high_po w=2.85 l=29.5
xrs2d s2 t vss sky130_fd_pr__res_high_po w=2.85 l=29.5
xrs2e s2 t vss sky130_fd_pr__res_high_po w=2.85 l=29.5
xrs2f s2 t vss sky130_fd_pr__res_high_po w=2.85 l=29.5

* dummy units at both ends of the ratio array, shorted to vss, so the end units see the same etch
xrda vss vss vss sky130_fd_pr__res_high_po w=2.85 l=29.5
xrdb vss vss vss sky130_fd_pr__res_high_po w=2.85 l=29.5

* 0.96 ma tail, mirrored 11.25 to 1 from nb; the pair carries as much as the cascodes, which keeps
* its current swing under a third and hd3 low
xm3 t nb vss vss sky130_fd_pr__nfet_01v8 w=720 l=0.5 nf=72 ad=208.8 as=208.8 pd=740.88 ps=740.88

* folding sources, about 0.97 ma each, at a density that spends their 0.25 v of headroom on a high
* saturation voltage, so their noise current stays low
xm5 f1 pb vdda vdda sky130_fd_pr__pfet_01v8 w=520 l=0.5 nf=52 ad=150.8 as=150.8 pd=535.08 ps=535.08
xm6 f2 pb vdda vdda sky130_fd_pr__pfet_01v8 w=520 l=0.5 nf=52 ad=150.8 as=150.8 pd=535.08 ps=535.08

* cascodes wide for a low saturation voltage, since they share 1.62 v with the sources and out2
xm7 outn pc f1 vdda sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=60 ad=174 as=174 pd=617.4 ps=617.4
xm8 outp pc f2 vdda sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=60 ad=174 as=174 pd=617.4 ps=617.4

* loads: replicas of ssf_n's m1 at its current density, each in its own p-well on its source,
* so out2 sits at the drop on rl
xm9 outn outn ln ln sky130_fd_pr__nfet_01v8 w=900 l=0.5 nf=90 ad=261 as=261 pd=926.1 ps=926.1
xm10 outp outp lp lp sky130_fd_pr__nfet_01v8 w=900 l=0.5 nf=90 ad=261 as=261 pd=926.1 ps=926.1
xrl1a ln vss vss sky130_fd_pr__res_high_po w=2.85 l=29.5
xrl1b ln vss vss sky130_fd_pr__res_high_po w=2.85 l=29.5
xrl1c ln vss vss sky130_fd_pr__res_high_po w=2.85 l=29.5
xrl1d ln vss vss sky130_fd_pr__res_high_po w=2.85 l=29.5
xrl1e ln vss vss sky130_fd_pr__res_high_po w=2.85 l=29.5
xrl2a lp vss vss sky130_fd_pr__res_high_po w=2.85 l=29.5
xrl2b lp vss vss sky130_fd_pr__res_high_po w=2.85 l=29.5
xrl2c lp vss vss sky130_fd_pr__res_high_po w=2.85 l=29.5
xrl2d lp vss vss sky130_fd_pr__res_high_po w=2.85 l=29.5
xrl2e lp vss vss sky130_fd_pr__res_high_po w=2.85 l=29.5
.ends gain2
