hueline rejection of analog supply ripple at the differential output, normal mode
.include ../cells/biquad1.spice
.include ../cells/biquad2.spice
.include ../cells/hueline.spice
.include supply.inc
.include core.inc

* input at common mode through 200 ohm per side
vsp sp 0 {vcm}
vsn sn 0 {vcm}
rsp sp inp 200
rsn sn inn 200

xdut inp inn outp outn iref pd_b en2 flat tst clamp fc vdda vddd 0 hueline_core

.control
* 1 v of ripple on vdda
alter vdda acmag=1
ac dec 100 1meg 25meg
let rej = -db(v(outp) - v(outn))
meas ac psrr_1m_db find rej at=1meg
meas ac psrr_10m_db find rej at=10meg
meas ac psrr_25m_db find rej at=25meg

* one side of out1, where the follower's compensation return shows first
let rej_out1 = -db(v(xdut.out1p))
meas ac out1_psrr_25m_db find rej_out1 at=25meg
print psrr_1m_db psrr_10m_db psrr_25m_db out1_psrr_25m_db
.endc
.end
