hueline model: the whole filter on transistors, its corner and noise in normal mode, and the production test's readings in both test modes
.include ../../cells/biquad1.spice
.include ../../cells/hueline.spice
.include ../../benches/supply.inc
.include ../../benches/core.inc

vsp sp 0 dc {vcm} ac 0.5
vsn sn 0 dc {vcm} ac -0.5
rsp sp inp 200
rsn sn inn 200
xdut inp inn outp outn iref pd_b en2 flat tst clamp fc vdda vddd 0 hueline_core

.control
set wr_singlescale
set wr_vecnames
ac dec 200 100k 300meg
let hre = real(v(outp) - v(outn))
let him = imag(v(outp) - v(outn))
wrdata filter_normal.txt hre him
noise v(outp,outn) vsp dec 20 10k 100meg
setplot noise1
wrdata filter_noise.txt onoise_spectrum
setplot noise2
let vn_uvrms = onoise_total * 1e6
print vn_uvrms

* the tester's frequencies: 1 MHz, then 10 to 20 MHz in mode 1 and 14 to 32 MHz in mode 2
alterparam tm=1
reset
ac lin 1 1meg 1meg
let mode1_reference_re = real(v(outp) - v(outn))
let mode1_reference_im = imag(v(outp) - v(outn))
print mode1_reference_re mode1_reference_im
ac lin 11 10meg 20meg
let hre = real(v(outp) - v(outn))
let him = imag(v(outp) - v(outn))
wrdata mode1_points.txt hre him

alterparam tm=2
reset
ac lin 1 1meg 1meg
let mode2_reference_re = real(v(outp) - v(outn))
let mode2_reference_im = imag(v(outp) - v(outn))
print mode2_reference_re mode2_reference_im
ac lin 19 14meg 32meg
let hre = real(v(outp) - v(outn))
let him = imag(v(outp) - v(outn))
wrdata mode2_points.txt hre him
.endc
.end
