hueline input pole and biquad1 in place, out1 over the source, normal mode
.include ../cells/biquad1.spice
.include ../cells/biquad2.spice
.include ../cells/hueline.spice
.include supply.inc
.include core.inc

* differential drive through 200 ohm per side; biquad2 and the pins load out1 as in place
vsp sp 0 dc {vcm} ac 0.5
vsn sn 0 dc {vcm} ac -0.5
rsp sp inp 200
rsn sn inn 200

xdut inp inn outp outn iref pd_b en2 flat tst clamp fc vdda vddd 0 hueline_core

.control
ac dec 100 100k 100meg
let h = (v(xdut.out1p) - v(xdut.out1n)) / (v(sp) - v(sn))
let hre = real(h)
let him = imag(h)
set wr_singlescale
set wr_vecnames
wrdata biquad1_block.txt hre him
.endc
.end
