hueline third harmonic at 400 mVpp differential output and 4 MHz, normal mode
.include ../cells/biquad1.spice
.include ../cells/biquad2.spice
.include ../cells/hueline.spice
.include supply.inc
.include core.inc
.include drive.inc

* per-side input amplitude for 400 mVpp at the output with the typical dc gain
.param vpk=0.079 freq=4meg
.options reltol=1e-4

xdut inp inn outp outn iref pd_b en2 flat tst clamp fc vdda vddd 0 hueline_core

.control
tran 0.1n 800n 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata hd3.txt v(outp) v(outn)
.endc
.end
