* a small differential section for the model's netlist reader: one resistor on the p side, two on
* the n side, a wire on one side only, caps across the pair and across the sides, an active device
.subckt section inp inn outp outn vss
xr1 inp ap vss sky130_fd_pr__res_high_po w=0.35 l=7
xr2 inn an vss sky130_fd_pr__res_high_po w=0.35 l=7
xr3 inn an vss sky130_fd_pr__res_high_po w=0.35 l=7
xc1 ap outp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc2 an outn
+ sky130_fd_pr__cap_mim_m3_1 w=20 l=20
cw ap outp 10f
cx ap outn 6f
co outp outn 4f
ci inp vss 2f
xm1 g ap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cg g vss 5f
.ends section
