hueline two-tone intermodulation, 4 and 5 MHz, normal mode
.include ../cells/biquad1.spice
.include ../cells/biquad2.spice
.include ../cells/hueline.spice
.include supply.inc
.include core.inc

* 100 mV differential peak per tone
.param vtone=0.025
.options reltol=1e-4
vsp sp 0 dc {vcm} sin({vcm} {vtone} 4meg 0 0 0)
vsp2 sp2 sp dc 0 sin(0 {vtone} 5meg 0 0 0)
vsn sn 0 dc {vcm} sin({vcm} {-vtone} 4meg 0 0 0)
vsn2 sn2 sn dc 0 sin(0 {-vtone} 5meg 0 0 0)
rsp sp2 inp 200
rsn sn2 inn 200

xdut inp inn outp outn iref pd_b en2 flat tst clamp fc vdda vddd 0 hueline_core

.control
tran 0.1n 1.4u 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata iip3.txt v(outp) v(outn) v(inp) v(inn)
.endc
.end
