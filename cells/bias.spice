* bias lines of hueline from iref
.subckt bias iref pd_a pd_ab en2_a en2_ab fc_a fc_ab nb1 nb2 pb2 pc2 vdda vss
* bias units: nfet 8/0.5 and pfet 8/0.5 at 10 uA; every current source in the filter is a multiple
xm0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs0 iref pd_ab vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos reference
xm1 pref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 pref pref vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs1 pref pd_a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nb1: biquad1 sinks, 10 uA, plus 80 uA during fast-charge
xm3 n1 pref vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2 nb1 pd_ab n1 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 nb1 nb1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs3 nb1 pd_ab vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 b1 pref vdda vdda sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=8 ad=18.56 as=18.56 pd=66.32 ps=66.32
xs4 c1 fc_ab b1 vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs5 nb1 pd_ab c1 vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* nb2: biquad2 tail, 80 ua mirrored from pb2, so the tail and the folding sources share one chain
* and k2 does not follow the mismatch of two separate mirrors
xm6 n2 pb2 vdda vdda sky130_fd_pr__pfet_01v8 w=38.4 l=0.5 nf=8 ad=11.14 as=11.14 pd=40.72 ps=40.72
xs6 nb2 en2_ab n2 vdda sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xm7 nb2 nb2 vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=18.56 as=18.56 pd=66.32 ps=66.32
xs7 nb2 en2_ab vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 b2 pref vdda vdda sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=8 ad=18.56 as=18.56 pd=66.32 ps=66.32
xs8 c2 fc_ab b2 vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs9 nb2 en2_ab c2 vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pb2: biquad2 sources, 160 ua at tt: 97 ua mirrored from iref and 63 ua through three of gain2's unit
* resistors from the branch. the resistor share follows 1/r and vdda - vsg, so out2 (gain2's load current
* times rl) stays within 0.30 to 0.40 v over the passives' corners instead of following rl, higher at
* 1.98 v where ssf_n's m2 needs it and lower at 1.62 v where gain2's stack needs it. fast-charge adds
* 160 ua, because the line carries about 7 pf of gates
xm9 p3 iref vss vss sky130_fd_pr__nfet_01v8 w=77.6 l=0.5 nf=8 ad=22.5 as=22.5 pd=79.92 ps=79.92
xr9a p3 r9a vss sky130_fd_pr__res_high_po w=2.85 l=29.5
xr9b r9a r9b vss sky130_fd_pr__res_high_po w=2.85 l=29.5
xr9c r9b vss vss sky130_fd_pr__res_high_po w=2.85 l=29.5
xs10 pb2 en2_a p3 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xm10 pb2 pb2 vdda vdda sky130_fd_pr__pfet_01v8 w=76.8 l=0.5 nf=8 ad=22.27 as=22.27 pd=79.12 ps=79.12
xs11 pb2 en2_a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm11 b3 iref vss vss sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=16 ad=37.12 as=37.12 pd=132.6 ps=132.6
xs12 c3 fc_a b3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs13 pb2 en2_a c3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pc2: cascode gate one cascode vsg below vdda - 10 uA * 26k, which puts the folding
* sources' drains about 0.26 v under vdda
xm12 p4 iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs14 pc2 en2_a p4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm13 pc2 pc2 r4 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr4 vdda r4 vss sky130_fd_pr__res_high_po w=0.35 l=25.3
xs15 pc2 en2_a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cw1 nb1 vss 50f
cw2 nb2 vss 50f
cw3 pb2 vss 50f
cw4 pc2 vss 20f
.ends bias
