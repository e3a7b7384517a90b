* second sallen-key section, q 1.618
.subckt biquad2 inp inn outp outn senp senn nb pb pc en en_b vdda vss
* r1 = r2 = 2k
xr1p inp ap vss sky130_fd_pr__res_high_po w=0.35 l=1.04
xr1n inn an vss sky130_fd_pr__res_high_po w=0.35 l=1.04
xr2p ap bp vss sky130_fd_pr__res_high_po w=0.35 l=1.04
xr2n an bn vss sky130_fd_pr__res_high_po w=0.35 l=1.04

* c1 5.54 pf and c2 1.11 pf, from an ac fit of the whole filter at tt
xc1p ap outp sky130_fd_pr__cap_mim_m3_1 w=40 l=68.84
xc1n an outn sky130_fd_pr__cap_mim_m3_1 w=40 l=68.84
xc2p bp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=27.34
xc2n bn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=27.34

xgain bp bn gp gn nb pb pc vdda vss gain2
xssf gp gn outp outn senp senn pb en en_b vdda vss ssf_n
.ends biquad2
