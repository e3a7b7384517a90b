* input pole of hueline
.subckt pole inp inn outp outn flat_b vss
* 1.7k with the 200 ohm source gives r0 = 1.9k; four parallel 6.8k strips, since a single short strip
* mismatches by 4.7% (sigma)
xr0p_1 inp outp vss sky130_fd_pr__res_high_po w=0.35 l=5.886
xr0p_2 inp outp vss sky130_fd_pr__res_high_po w=0.35 l=5.886
xr0p_3 inp outp vss sky130_fd_pr__res_high_po w=0.35 l=5.886
xr0p_4 inp outp vss sky130_fd_pr__res_high_po w=0.35 l=5.886
xr0n_1 inn outn vss sky130_fd_pr__res_high_po w=0.35 l=5.886
xr0n_2 inn outn vss sky130_fd_pr__res_high_po w=0.35 l=5.886
xr0n_3 inn outn vss sky130_fd_pr__res_high_po w=0.35 l=5.886
xr0n_4 inn outn vss sky130_fd_pr__res_high_po w=0.35 l=5.886

* 0.77 pf, solved with biquad1 for the ideal sections (scripts/solve_biquad1.py)
xc0p outp cp sky130_fd_pr__cap_mim_m3_1 w=20 l=18.99
xc0n outn cn sky130_fd_pr__cap_mim_m3_1 w=20 l=18.99

* c0 opens in mode 2 (flat_b low)
xs0p cp flat_b vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=40.58 ps=61.74
xs0n cn flat_b vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=40.58 ps=61.74

* wire loads
cwp outp vss 30f
cwn outn vss 30f

* mim fringe and wiring, 0.48 ff per um of perimeter
cfp outp vss 37f
cfn outn vss 37f
.ends pole
