hueline gain1 and ssf_p alone: gain, output impedance and input admittance, out1 loaded by biquad2
.include ../cells/biquad1.spice
.include ../cells/biquad2.spice
.include ../cells/hueline.spice
.include supply.inc
.include core.inc
.param vb=0.9
xmux pd_b en2 flat tst clamp fc pd_a pd_ab en2_a en2_ab flat_a flat_ab fc_a fc_ab out1p out1n outp outn
+ vdda vddd 0 testmux
xbias iref pd_a pd_ab en2_a en2_ab fc_a fc_ab nb1 nb2 pb2 pc2 vdda 0 bias
xg bp bn gp gn nb1 vdda 0 gain1
xs gp gn out1p out1n out1p out1n nb1 pd_a pd_ab vdda 0 ssf_p
* c1's switch loads out1 as in place
xsw1p c1p flat_a out1p vdda sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=10 ad=34.8 as=29 pd=243.48 ps=202.9
xsw1n c1n flat_a out1n vdda sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=10 ad=34.8 as=29 pd=243.48 ps=202.9
xbq2 out1p out1n outp outn outp outn nb2 pb2 pc2 en2_a en2_ab vdda 0 biquad2
vbp bp 0 dc {vb} ac 0.5
vbn bn 0 dc {vb} ac -0.5
iout 0 out1p dc 0 ac 0
iout2 out1n 0 dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
ac dec 50 0.1meg 60meg
let kre = real(v(out1p)-v(out1n))
let kim = imag(v(out1p)-v(out1n))
let yre = real(-vbp#branch/0.5)
let yim = imag(-vbp#branch/0.5)
wrdata k.txt kre kim yre yim
alter vbp acmag=0
alter vbn acmag=0
alter iout acmag=0.5
alter iout2 acmag=0.5
ac dec 50 0.1meg 60meg
let zre = real(v(out1p)-v(out1n))
let zim = imag(v(out1p)-v(out1n))
wrdata z.txt zre zim
let k1 = ac1.kre[0]
let ro_ohm = zre[0]
print k1 ro_ohm
.endc
.end
