.subckt testmux pd_b en2 flat tst clamp fc pd_a pd_ab en2_a en2_ab flat_a flat_ab fc_a fc_ab
+ out1p out1n outp outn vdda vddd vss

* control level shifters
xpd pd_b pd_a pd_ab vdda vddd vss levelshift
xen2 en2 en2_a en2_ab vdda vddd vss levelshift
xfc fc fc_a fc_ab vdda vddd vss levelshift
xflat flat flat_a flat_ab vdda vddd vss levelshift
xtst tst tst_a tst_ab vdda vddd vss levelshift

* the clamp's shifter takes the inverted control and its outputs are swapped, so the clamp comes up
* on while vddd is absent
xclamp_inv_n clamp_b clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_inv_p clamp_b clamp vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclamp clamp_b clamp_ab clamp_a vdda vddd vss levelshift

* the switches use 20 um fingers, with the drain (nf/2 inner strips, ad=0.145*w) on out1 or outp
* and the source on the nf/2+1 others

* test switch, the pmos alone under 50 ohm from 1.2 v up at ss -40 c
xtst_pn out1p tst_a outp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xtst_pp out1p tst_ab outp vdda sky130_fd_pr__pfet_01v8 w=360 l=0.15 nf=18 ad=52.2 as=58 pd=365.22 ps=405.8
xtst_nn out1n tst_a outn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xtst_np out1n tst_ab outn vdda sky130_fd_pr__pfet_01v8 w=360 l=0.15 nf=18 ad=52.2 as=58 pd=365.22 ps=405.8

* output clamp, under 300 ohm at tt from 0.2 to 1.8 v and near 20 kohm at 0.9 v at ss -40 c
xclamp_n outp clamp_a outn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xclamp_p outp clamp_ab outn vdda sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74

* wire loads, estimates
cw_out1p out1p vss 20f $ run to the test switch
cw_out1n out1n vss 20f
cw_outp outp vss 20f $ switches to the pin
cw_outn outn vss 20f
cw_flat_a flat_a vss 40f $ gate lines to the capacitor switches
cw_flat_ab flat_ab vss 40f
cw_tst_a tst_a vss 5f
cw_tst_ab tst_ab vss 5f
cw_clamp_a clamp_a vss 5f
cw_clamp_ab clamp_ab vss 5f

.ends testmux
