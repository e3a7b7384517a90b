* first sallen-key section, q 0.618, loaded by the input pole
.subckt biquad1 inp inn outp outn senp senn nb en en_b flat flat_b vdda vss
* r1 = 1.9k and r2 = 5.7k, each four parallel strips. r2 at three times r1 lowers the section's sensitivity
* to the follower's gain from 1.9% to 1.0% per percent
xr1p_1 inp ap vss sky130_fd_pr__res_high_po w=0.35 l=6.691
xr1p_2 inp ap vss sky130_fd_pr__res_high_po w=0.35 l=6.691
xr1p_3 inp ap vss sky130_fd_pr__res_high_po w=0.35 l=6.691
xr1p_4 inp ap vss sky130_fd_pr__res_high_po w=0.35 l=6.691
xr1n_1 inn an vss sky130_fd_pr__res_high_po w=0.35 l=6.691
xr1n_2 inn an vss sky130_fd_pr__res_high_po w=0.35 l=6.691
xr1n_3 inn an vss sky130_fd_pr__res_high_po w=0.35 l=6.691
xr1n_4 inn an vss sky130_fd_pr__res_high_po w=0.35 l=6.691
xr2p_1 ap bp vss sky130_fd_pr__res_high_po w=0.35 l=21.97
xr2p_2 ap bp vss sky130_fd_pr__res_high_po w=0.35 l=21.97
xr2p_3 ap bp vss sky130_fd_pr__res_high_po w=0.35 l=21.97
xr2p_4 ap bp vss sky130_fd_pr__res_high_po w=0.35 l=21.97
xr2n_1 an bn vss sky130_fd_pr__res_high_po w=0.35 l=21.97
xr2n_2 an bn vss sky130_fd_pr__res_high_po w=0.35 l=21.97
xr2n_3 an bn vss sky130_fd_pr__res_high_po w=0.35 l=21.97
xr2n_4 an bn vss sky130_fd_pr__res_high_po w=0.35 l=21.97

* c1 1.64 pf from the follower output and c2 1.12 pf to ground, solved with the input pole for a real
* pole and a pair of q 0.618 at 24.8 mhz, with the measured gain, output impedance and load of the follower
xc1p ap c1p sky130_fd_pr__cap_mim_m3_1 w=40 l=20.32
xc1n an c1n sky130_fd_pr__cap_mim_m3_1 w=40 l=20.32
xc2p bp c2p sky130_fd_pr__cap_mim_m3_1 w=20 l=27.65
xc2n bn c2n sky130_fd_pr__cap_mim_m3_1 w=20 l=27.65

* c1 and c2 open in mode 2; c1's switch is a pmos, which has out1's 1.4 v or more of drive
xs1p c1p flat outp vdda sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=10 ad=34.8 as=29 pd=243.48 ps=202.9
xs1n c1n flat outn vdda sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=10 ad=34.8 as=29 pd=243.48 ps=202.9
xs2p c2p flat_b vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=40.58 ps=61.74
xs2n c2n flat_b vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=40.58 ps=61.74

xgain bp bn gp gn nb vdda vss gain1
xssf gp gn outp outn senp senn nb en en_b vdda vss ssf_p

* wire loads
cwap ap vss 20f
cwan an vss 20f
cwbp bp vss 20f
cwbn bn vss 20f

* mim fringe and wiring, 0.48 ff per um of perimeter
cfap ap vss 58f
cfan an vss 58f
cfbp bp vss 46f
cfbn bn vss 46f
.ends biquad1
