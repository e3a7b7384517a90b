hueline model: the test switch in mode 1, on at out1's level, as a two-port between out1 and the pins, and off in normal mode
.include ../../benches/supply.inc
.include ../../benches/core.inc
.param tm=1 out_dc=1.6

xmux pd_b en2 flat tst clamp fc pd_a pd_ab en2_a en2_ab flat_a flat_ab fc_a fc_ab o1p o1n o2p o2n
+ vdda vddd 0 testmux

vo1p o1p 0 dc {out_dc} ac 0.5
vo1n o1n 0 dc {out_dc} ac -0.5
vo2p o2p 0 dc {out_dc} ac 0
vo2n o2n 0 dc {out_dc} ac 0

.control
ac lin 1 20meg 20meg
let y11 = -i(vo1p) / 0.5
let y21 = -i(vo2p) / 0.5
alter vo1p acmag=0
alter vo1n acmag=0
alter vo2p acmag=0.5
alter vo2n acmag=-0.5
ac lin 1 20meg 20meg
let y22 = -i(vo2p) / 0.5
let ron_test = -1 / real(ac1.y21)
let c_out1 = imag(ac1.y11 + ac1.y21) / (2 * pi * 20e6)
let c_pins = imag(y22 + ac1.y21) / (2 * pi * 20e6)
print ron_test c_out1 c_pins

* off, it loads out1 in the follower's own bench already
alterparam tm=0
reset
alter vo2p acmag=0
alter vo2n acmag=0
ac lin 1 20meg 20meg
let c_out1_off = imag(-i(vo1p) / 0.5) / (2 * pi * 20e6)
print c_out1_off
.endc
.end
