.subckt testmux pd_b en1 en2 byp tst clamp fc pd_a pd_ab en1_a en1_ab en2_a en2_ab fc_a fc_ab
+ polep polen out1p out1n outp outn vdda vddd vss

* bias master enable
* without VDDD the safe pMOS (gate on vddd) pulls latch_b up and the hold nMOS then clears the latch,
* so every output settles to its safe state, where neither device carries current
xpd_inv_n pd_inv pd_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one latch gate
xpd_inv_p pd_inv pd_b vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.25 in every logic pMOS cuts the hot leakage
xpd_down_b pd_latch_b pd_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VDDD 1.62 V still overpowers the latch at VDDA 1.98 V (flips down to VDDD 1.2 V)
xpd_down pd_latch pd_inv vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd_up_b pd_latch_b pd_latch vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.25 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ weak enough to lose to the pull-down, strong enough for a 1.4 ns edge at ss
xpd_up pd_latch pd_latch_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.25 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xpd_safe pd_latch_b vddd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1 keeps it near off with VDDD 0.36 V below VDDA
xpd_hold pd_latch pd_latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, fights only leakage
xpd_drive_n pd_drive_b pd_latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on the latch
xpd_drive_p pd_drive_b pd_latch vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd_drive_b_n pd_drive pd_latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_drive_b_p pd_drive pd_latch_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd_out_n pd_a pd_drive_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 pF of gates and wire
xpd_out_p pd_a pd_drive_b vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd_out_b_n pd_ab pd_drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd_out_b_p pd_ab pd_drive vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first biquad enable, sized as pd
xen1_inv_n en1_inv en1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen1_inv_p en1_inv en1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen1_down_b en1_latch_b en1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen1_down en1_latch en1_inv vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen1_up_b en1_latch_b en1_latch vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.25 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xen1_up en1_latch en1_latch_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.25 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xen1_safe en1_latch_b vddd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen1_hold en1_latch en1_latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen1_drive_n en1_drive_b en1_latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen1_drive_p en1_drive_b en1_latch vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen1_drive_b_n en1_drive en1_latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen1_drive_b_p en1_drive en1_latch_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen1_out_n en1_a en1_drive_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen1_out_p en1_a en1_drive_b vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xen1_out_b_n en1_ab en1_drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen1_out_b_p en1_ab en1_drive vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second biquad enable, sized as pd
xen2_inv_n en2_inv en2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen2_inv_p en2_inv en2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen2_down_b en2_latch_b en2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen2_down en2_latch en2_inv vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen2_up_b en2_latch_b en2_latch vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.25 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xen2_up en2_latch en2_latch_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.25 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xen2_safe en2_latch_b vddd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen2_hold en2_latch en2_latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen2_drive_n en2_drive_b en2_latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen2_drive_p en2_drive_b en2_latch vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen2_drive_b_n en2_drive en2_latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen2_drive_b_p en2_drive en2_latch_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen2_out_n en2_a en2_drive_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen2_out_p en2_a en2_drive_b vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xen2_out_b_n en2_ab en2_drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen2_out_b_p en2_ab en2_drive vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fast charge, sized as pd
xfc_inv_n fc_inv fc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfc_inv_p fc_inv fc vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfc_down_b fc_latch_b fc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfc_down fc_latch fc_inv vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfc_up_b fc_latch_b fc_latch vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.25 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xfc_up fc_latch fc_latch_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.25 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xfc_safe fc_latch_b vddd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfc_hold fc_latch fc_latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfc_drive_n fc_drive_b fc_latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfc_drive_p fc_drive_b fc_latch vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfc_drive_b_n fc_drive fc_latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfc_drive_b_p fc_drive fc_latch_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfc_out_n fc_a fc_drive_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfc_out_p fc_a fc_drive_b vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfc_out_b_n fc_ab fc_drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfc_out_b_p fc_ab fc_drive vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bypass switch drive
xbyp_inv_n byp_inv byp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbyp_inv_p byp_inv byp vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbyp_down_b byp_latch_b byp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbyp_down byp_latch byp_inv vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbyp_up_b byp_latch_b byp_latch vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.25 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xbyp_up byp_latch byp_latch_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.25 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xbyp_safe byp_latch_b vddd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbyp_hold byp_latch byp_latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbyp_drive_n byp_drive_b byp_latch vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper into the large last stage
xbyp_drive_p byp_drive_b byp_latch vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbyp_drive_b_n byp_drive byp_latch_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbyp_drive_b_p byp_drive byp_latch_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbyp_out_n byp_a byp_drive_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 x 200 um of nMOS gate
xbyp_out_p byp_a byp_drive_b vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbyp_out_b_n byp_ab byp_drive vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2 x 720 um of pMOS gate
xbyp_out_b_p byp_ab byp_drive vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58

* test switch drive
xtst_inv_n tst_inv tst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtst_inv_p tst_inv tst vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtst_down_b tst_latch_b tst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtst_down tst_latch tst_inv vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtst_up_b tst_latch_b tst_latch vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.25 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xtst_up tst_latch tst_latch_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.25 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xtst_safe tst_latch_b vddd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtst_hold tst_latch tst_latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtst_drive_n tst_drive_b tst_latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtst_drive_p tst_drive_b tst_latch vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtst_drive_b_n tst_drive tst_latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtst_drive_b_p tst_drive tst_latch_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtst_out_n tst_a tst_drive_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtst_out_p tst_a tst_drive_b vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtst_out_b_n tst_ab tst_drive vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 x 360 um of pMOS gate
xtst_out_b_p tst_ab tst_drive vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output clamp drive, safe and hold swapped to the other latch nodes so the clamp comes up on
xclamp_inv_n clamp_inv clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_inv_p clamp_inv clamp vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclamp_down_b clamp_latch_b clamp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_down clamp_latch clamp_inv vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_up_b clamp_latch_b clamp_latch vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.25 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xclamp_up clamp_latch clamp_latch_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.25 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xclamp_safe clamp_latch vddd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_hold clamp_latch_b clamp_latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_drive_n clamp_drive_b clamp_latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_drive_p clamp_drive_b clamp_latch vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclamp_drive_b_n clamp_drive clamp_latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_drive_b_p clamp_drive clamp_latch_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclamp_out_n clamp_a clamp_drive_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_out_p clamp_a clamp_drive_b vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclamp_out_b_n clamp_ab clamp_drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_out_b_p clamp_ab clamp_drive vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the switches use 20 um fingers, with the drain (nf/2 inner strips, ad=0.145*w) on out1 or outp
* and the source on the nf/2+1 others

* bypass switch, under 40 ohm at tt over 0.8 to 1.0 V
* at ss, -40 C and VDDA 1.62 V both devices are below threshold near 0.9 V and no practical width conducts
* (2.7 kohm here), while a wider switch loads out1 and takes phase margin from the first biquad's loop
xbyp_pn out1p byp_a polep vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48
xbyp_pp out1p byp_ab polep vdda sky130_fd_pr__pfet_01v8 w=720 l=0.15 nf=36 ad=104.4 as=110.2 pd=730.44 ps=771.02
xbyp_nn out1n byp_a polen vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48
xbyp_np out1n byp_ab polen vdda sky130_fd_pr__pfet_01v8 w=720 l=0.15 nf=36 ad=104.4 as=110.2 pd=730.44 ps=771.02

* test switch, the pMOS alone under 50 ohm from 1.2 V up at ss -40 C
xtst_pn out1p tst_a outp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xtst_pp out1p tst_ab outp vdda sky130_fd_pr__pfet_01v8 w=360 l=0.15 nf=18 ad=52.2 as=58 pd=365.22 ps=405.8
xtst_nn out1n tst_a outn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xtst_np out1n tst_ab outn vdda sky130_fd_pr__pfet_01v8 w=360 l=0.15 nf=18 ad=52.2 as=58 pd=365.22 ps=405.8

* output clamp, under 300 ohm at tt from 0.2 to 1.8 V and near 20 kohm at 0.9 V at ss -40 C
xclamp_n outp clamp_a outn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xclamp_p outp clamp_ab outn vdda sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74

* wire loads, estimates
cw_polep polep vss 20f $ run from the pole capacitors to the bypass switch
cw_polen polen vss 20f
cw_out1p out1p vss 20f $ between the bypass and test switches
cw_out1n out1n vss 20f
cw_outp outp vss 20f $ switches to the pin
cw_outn outn vss 20f
cw_byp_a byp_a vss 10f $ gate lines across the bypass switch
cw_byp_ab byp_ab vss 10f
cw_tst_a tst_a vss 5f
cw_tst_ab tst_ab vss 5f
cw_clamp_a clamp_a vss 5f
cw_clamp_ab clamp_ab vss 5f

.ends testmux
