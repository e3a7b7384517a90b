* input pole of hueline
.subckt pole inp inn outp outn vss
* 1.8k with the 200 ohm source gives r0 = 2k
xr0p inp outp vss sky130_fd_pr__res_high_po w=0.35 l=0.84
xr0n inn outn vss sky130_fd_pr__res_high_po w=0.35 l=0.84

* 2.35 pf, with the gate, switch and wire loads on this node, from an ac fit of the whole filter at tt
xc0p outp vss sky130_fd_pr__cap_mim_m3_1 w=40 l=29.11
xc0n outn vss sky130_fd_pr__cap_mim_m3_1 w=40 l=29.11

* wire loads
cwp outp vss 30f
cwn outn vss 30f
.ends pole
