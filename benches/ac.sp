hueline ac response, normal mode
.include ../cells/biquad1.spice
.include ../cells/biquad2.spice
.include ../cells/hueline.spice
.include supply.inc
.include core.inc

* differential drive through 200 ohm per side
vsp sp 0 dc {vcm} ac 0.5
vsn sn 0 dc {vcm} ac -0.5
rsp sp inp 200
rsn sn inn 200

xdut inp inn outp outn iref pd_b en2 flat tst clamp fc vdda vddd 0 hueline_core

.control
ac dec 50 100k 1g
let hdb = db(v(outp) - v(outn))
let g0 = hdb[0]
let rel = hdb - g0
meas ac f3db when rel=-3 fall=1
meas ac a100 find rel at=100meg
let f3db_mhz = f3db / 1e6
let peaking_db = vecmax(rel)
let atten_100m_db = -a100
let gain_db = g0
print f3db_mhz peaking_db atten_100m_db gain_db

* response for the datasheet's plot
let hre = real(v(outp) - v(outn))
let him = imag(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata ac.txt hre him
.endc
.end
