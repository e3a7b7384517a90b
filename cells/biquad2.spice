* second sallen-key section, q 1.618
.subckt biquad2 inp inn outp outn senp senn nb pb pc en en_b vdda vss
* r1 and r2: six 0.35 um strips of 11.4k in parallel, 1.9k each
xr1pa inp ap vss sky130_fd_pr__res_high_po w=0.35 l=10.52
xr1pb inp ap vss sky130_fd_pr__res_high_po w=0.35 l=10.52
xr1pc inp ap vss sky130_fd_pr__res_high_po w=0.35 l=10.52
xr1pd inp ap vss sky130_fd_pr__res_high_po w=0.35 l=10.52
xr1pe inp ap vss sky130_fd_pr__res_high_po w=0.35 l=10.52
xr1pf inp ap vss sky130_fd_pr__res_high_po w=0.35 l=10.52
xr1na inn an vss sky130_fd_pr__res_high_po w=0.35 l=10.52
xr1nb inn an vss sky130_fd_pr__res_high_po w=0.35 l=10.52
xr1nc inn an vss sky130_fd_pr__res_high_po w=0.35 l=10.52
xr1nd inn an vss sky130_fd_pr__res_high_po w=0.35 l=10.52
xr1ne inn an vss sky130_fd_pr__res_high_po w=0.35 l=10.52
xr1nf inn an vss sky130_fd_pr__res_high_po w=0.35 l=10.52
xr2pa ap bp vss sky130_fd_pr__res_high_po w=0.35 l=10.52
xr2pb ap bp vss sky130_fd_pr__res_high_po w=0.35 l=10.52
xr2pc ap bp vss sky130_fd_pr__res_high_po w=0.35 l=10.52
xr2pd ap bp vss sky130_fd_pr__res_high_po w=0.35 l=10.52
xr2pe ap bp vss sky130_fd_pr__res_high_po w=0.35 l=10.52
xr2pf ap bp vss sky130_fd_pr__res_high_po w=0.35 l=10.52
xr2na an bn vss sky130_fd_pr__res_high_po w=0.35 l=10.52
xr2nb an bn vss sky130_fd_pr__res_high_po w=0.35 l=10.52
xr2nc an bn vss sky130_fd_pr__res_high_po w=0.35 l=10.52
xr2nd an bn vss sky130_fd_pr__res_high_po w=0.35 l=10.52
xr2ne an bn vss sky130_fd_pr__res_high_po w=0.35 l=10.52
xr2nf an bn vss sky130_fd_pr__res_high_po w=0.35 l=10.52

* c1 5.3 pf and c2 0.82 pf, solved on the extracted layout, whose wiring and mim fringe add to both.
* c1 is drawn as four 26 x 25.5 um units and c2 as one 20 x 20 um unit, the smallest allowed, which
* leaves the extracted section 4.0% low in f0 and 2.7% low in q at tt
xc1p ap outp sky130_fd_pr__cap_mim_m3_1 w=40 l=66.25
xc1n an outn sky130_fd_pr__cap_mim_m3_1 w=40 l=66.25
xc2p bp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc2n bn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

xgain bp bn gp gn nb pb pc vdda vss gain2
xssf gp gn outp outn senp senn pb en en_b vdda vss ssf_n
.ends biquad2
