hueline output noise from .noise, 10 kHz to 100 MHz, normal mode
.include ../cells/biquad1.spice
.include ../cells/biquad2.spice
.include ../cells/hueline.spice
.include supply.inc
.include core.inc

vsp sp 0 dc {vcm} ac 1
vsn sn 0 dc {vcm}
rsp sp inp 200
rsn sn inn 200

xdut inp inn outp outn iref pd_b en2 flat tst clamp fc vdda vddd 0 hueline_core

.control
noise v(outp,outn) vsp dec 20 10k 100meg
setplot noise2
let vn_uvrms = onoise_total * 1e6
print vn_uvrms

* spectrum for the datasheet's plot
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
.endc
.end
