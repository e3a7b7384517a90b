* vddd to vdda level shifter of one control
.subckt levelshift in out out_b vdda vddd vss
* without vddd the safe pmos (gate on vddd) pulls latch_b up and the hold nmos then clears the latch,
* so out settles low and out_b high, where neither latch device carries current
xinv_n in_b in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one latch gate
xinv_p in_b in vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ l 0.25 in every logic pmos cuts the hot leakage

* latch
xdown_b latch_b in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vddd 1.62 v still overpowers the latch at vdda 1.98 v (flips down to vddd 1.2 v)
xdown latch in_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup_b latch_b latch vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.25 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ weak enough to lose to the pull-down, strong enough for a 1.4 ns edge at ss
xup latch latch_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.25 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xsafe latch_b vddd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l 1 keeps it near off with vddd 0.36 v below vdda
xhold latch latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, fights only leakage

* buffers
xdrive_n drive_b latch vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper into the last stage
xdrive_p drive_b latch vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_b_n drive latch_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_b_p drive latch_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_n out drive_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ up to 0.6 pf of switch gates and wire
xout_p out drive_b vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout_b_n out_b drive vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout_b_p out_b drive vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends levelshift
