hueline model: gain2 and ssf_n as drawn, the gain stage's K, input admittance and noise, the follower's gain, output impedance and noise
.include ../../benches/supply.inc
.include ../../benches/core.inc
.param in_dc=1.6

xmux pd_b en2 flat tst clamp fc pd_a pd_ab en2_a en2_ab flat_a flat_ab fc_a fc_ab out1p out1n outp outn
+ vdda vddd 0 testmux
xbias iref pd_a pd_ab en2_a en2_ab fc_a fc_ab nb1 nb2 pb2 pc2 vdda 0 bias

* biquad2's extraction less its resistors and capacitors
xa bp bn op on op on nb2 pb2 pc2 en2_a en2_ab vdda 0 biquad2_active

vbp bp 0 dc {in_dc} ac 0.5
vbn bn 0 dc {in_dc} ac -0.5
iop 0 op dc 0 ac 0
ion on 0 dc 0 ac 0
vo1p out1p 0 {in_dc}
vo1n out1n 0 {in_dc}

* in mode 1 the test switch holds the pins at out1's level, which 10 mohm stands in for here
rhp op out1p {tm == 1 ? 10meg : 1e15}
rhn on out1n {tm == 1 ? 10meg : 1e15}

.control
set wr_singlescale
set wr_vecnames
op
let gate_dc = (v(xa.gp) + v(xa.gn)) / 2
let out_dc = (v(op) + v(on)) / 2
print gate_dc out_dc

ac dec 40 100k 10g
let kre = real(v(xa.gp) - v(xa.gn))
let kim = imag(v(xa.gp) - v(xa.gn))
let are = real((v(op) - v(on)) / (v(xa.gp) - v(xa.gn)))
let aim = imag((v(op) - v(on)) / (v(xa.gp) - v(xa.gn)))
let yre = real(-i(vbp) / 0.5)
let yim = imag(-i(vbp) / 0.5)
wrdata active2_ac.txt kre kim are aim yre yim

noise v(xa.gp,xa.gn) vbp dec 20 10k 100meg
setplot noise1
wrdata active2_gate_noise.txt onoise_spectrum
noise v(op,on) vbp dec 20 10k 100meg
setplot noise3
wrdata active2_out_noise.txt onoise_spectrum

setplot ac1
alter vbp acmag=0
alter vbn acmag=0
alter iop acmag=0.5
alter ion acmag=0.5
ac dec 40 100k 10g
let zre = real(v(op) - v(on))
let zim = imag(v(op) - v(on))
wrdata active2_impedance.txt zre zim

* mode 1 turns gain2 off, and its input then loads biquad2's passives alone
alterparam tm=1
reset
alter vbp acmag=0.5
alter vbn acmag=-0.5
ac dec 40 100k 10g
let yre = real(-i(vbp) / 0.5)
let yim = imag(-i(vbp) / 0.5)
wrdata active2_off.txt yre yim

* and the switched-off follower's output loads the pins
alter vbp acmag=0
alter vbn acmag=0
alter iop acmag=0.5
alter ion acmag=0.5
ac dec 40 100k 10g
let ore = real(1 / (v(op) - v(on))) - 1e-7
let oim = imag(1 / (v(op) - v(on)))
wrdata active2_out_off.txt ore oim
.endc
.end
