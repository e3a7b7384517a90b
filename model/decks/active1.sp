hueline model: gain1 and ssf_p, the gain stage's K, input admittance and noise, the follower's gain, output impedance and noise
.include ../../benches/supply.inc
.include ../../benches/core.inc

xmux pd_b en2 flat tst clamp fc pd_a pd_ab en2_a en2_ab flat_a flat_ab fc_a fc_ab out1p out1n outp outn
+ vdda vddd 0 testmux
xbias iref pd_a pd_ab en2_a en2_ab fc_a fc_ab nb1 nb2 pb2 pc2 vdda 0 bias
xg bp bn gp gn nb1 vdda 0 gain1
xs gp gn out1p out1n out1p out1n nb1 pd_a pd_ab vdda 0 ssf_p

* out1 is left open, since the model holds the follower as a thevenin source and its loads on their own
vbp bp 0 dc {vcm} ac 0.5
vbn bn 0 dc {vcm} ac -0.5
iop 0 out1p dc 0 ac 0
ion out1n 0 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
let gate_dc = (v(gp) + v(gn)) / 2
let out_dc = (v(out1p) + v(out1n)) / 2
print gate_dc out_dc

ac dec 40 100k 10g
let kre = real(v(gp) - v(gn))
let kim = imag(v(gp) - v(gn))
let are = real((v(out1p) - v(out1n)) / (v(gp) - v(gn)))
let aim = imag((v(out1p) - v(out1n)) / (v(gp) - v(gn)))
let yre = real(-i(vbp) / 0.5)
let yim = imag(-i(vbp) / 0.5)
wrdata active1_ac.txt kre kim are aim yre yim

noise v(gp,gn) vbp dec 20 10k 100meg
setplot noise1
wrdata active1_gate_noise.txt onoise_spectrum
noise v(out1p,out1n) vbp dec 20 10k 100meg
setplot noise3
wrdata active1_out_noise.txt onoise_spectrum

* output impedance with the input held, so that gain1 drives the follower's gate as in place
setplot ac1
alter vbp acmag=0
alter vbn acmag=0
alter iop acmag=0.5
alter ion acmag=0.5
ac dec 40 100k 10g
let zre = real(v(out1p) - v(out1n))
let zim = imag(v(out1p) - v(out1n))
wrdata active1_impedance.txt zre zim
.endc
.end
