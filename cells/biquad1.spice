* first sallen-key section, q 0.618, loaded by the input pole
.subckt biquad1 inp inn outp outn senp senn nb en en_b park vdda vss
* r1 = r2 = 2k
xr1p inp ap vss sky130_fd_pr__res_high_po w=0.35 l=1.04
xr1n inn an vss sky130_fd_pr__res_high_po w=0.35 l=1.04
xr2p ap bp vss sky130_fd_pr__res_high_po w=0.35 l=1.04
xr2n an bn vss sky130_fd_pr__res_high_po w=0.35 l=1.04

* c1 2.55 pf from the follower output and c2 1.67 pf to ground, from an ac fit of the whole filter at tt
xc1p ap outp sky130_fd_pr__cap_mim_m3_1 w=40 l=31.55
xc1n an outn sky130_fd_pr__cap_mim_m3_1 w=40 l=31.55
xc2p bp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=41.19
xc2n bn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=41.19

xgain bp bn gp gn nb vdda vss gain1
xssf gp gn outp outn senp senn nb en en_b park vdda vss ssf_p

* wire loads
cwap ap vss 20f
cwan an vss 20f
cwbp bp vss 20f
cwbn bn vss 20f
.ends biquad1
