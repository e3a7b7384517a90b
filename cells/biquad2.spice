* second sallen-key section, q 1.618
.subckt biquad2 inp inn outp outn senp senn nb pb pc en en_b vdda vss
* r1 = r2 = 2k
xr1p inp ap vss sky130_fd_pr__res_high_po w=0.35 l=1.04
xr1n inn an vss sky130_fd_pr__res_high_po w=0.35 l=1.04
xr2p ap bp vss sky130_fd_pr__res_high_po w=0.35 l=1.04
xr2n an bn vss sky130_fd_pr__res_high_po w=0.35 l=1.04

* c1 6.5 pf and c2 0.99 pf, set with k2 and the follower's output pole by an ac fit at tt
xc1p ap outp sky130_fd_pr__cap_mim_m3_1 w=40 l=80.97
xc1n an outn sky130_fd_pr__cap_mim_m3_1 w=40 l=80.97
xc2p bp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=24.41
xc2n bn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=24.41

xgain bp bn gp gn nb pb pc vdda vss gain2
xssf gp gn outp outn senp senn pb en en_b vdda vss ssf_n

* wire loads
cwap ap vss 20f
cwan an vss 20f
cwbp bp vss 20f
cwbn bn vss 20f
.ends biquad2
