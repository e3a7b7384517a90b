hueline third harmonic at 400 mVpp differential output and 4 MHz, normal mode
.include ../cells/biquad1.spice
.include ../cells/biquad2.spice
.include ../cells/hueline.spice
.include supply.inc
.include core.inc
.include drive.inc

.param vpk=0.079 freq=4meg
.options reltol=1e-4

xdut inp inn outp outn iref pd_b en2 flat tst clamp fc vdda vddd 0 hueline_core

.control
* input for 400 mVpp at the output from this corner's gain at 4 mhz
alter vsp acmag=0.5
alter vsn acmag=0.5
alter vsn acphase=180
ac lin 1 4meg 4meg
let gain_4m = mag(v(outp) - v(outn))
let vpk_in = 0.1 / gain_4m
let vin_pk_mv = vpk_in * 1e3
print gain_4m vin_pk_mv
alterparam vpk = $&vpk_in
reset

tran 0.1n 800n 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata hd3.txt v(outp) v(outn)
.endc
.end
