hueline test-mode readings against each section in place, from .ac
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
* normal mode: each section in place, and the capacitor switches' resistance
op
let ron_c0_ohm = 1 / @m.xdut.xpole.xs0p.msky130_fd_pr__nfet_01v8[gds]
let ron_c1_ohm = 1 / @m.xdut.xbq1.xs1p.msky130_fd_pr__pfet_01v8[gds]
let ron_c2_ohm = 1 / @m.xdut.xbq1.xs2p.msky130_fd_pr__nfet_01v8[gds]
print ron_c0_ohm ron_c1_ohm ron_c2_ohm
ac dec 1000 1meg 200meg
let bq1db = db(v(xdut.out1p) - v(xdut.out1n))
let bq1rel = bq1db - bq1db[0]
meas ac bq1_f3db when bq1rel=-3 fall=1
let bq2db = db((v(outp) - v(outn)) / (v(xdut.out1p) - v(xdut.out1n)))
let bq2rel = bq2db - bq2db[0]
meas ac bq2_fpk max_at bq2rel
let bq2_peak_db = vecmax(bq2rel)

* mode 1: pole and biquad1 at the pins
alterparam tm=1
reset
ac dec 1000 1meg 200meg
let tm1db = db(v(outp) - v(outn))
let tm1rel = tm1db - tm1db[0]
meas ac tm1_f3db when tm1rel=-3 fall=1

* mode 2: biquad2 behind the flat first section
alterparam tm=2
reset
ac dec 1000 1meg 200meg
let tm2db = db(v(outp) - v(outn))
let tm2rel = tm2db - tm2db[0]
meas ac tm2_fpk max_at tm2rel
let tm2_peak_db = vecmax(tm2rel)

let bq1_f3db_mhz = ac1.bq1_f3db / 1e6
let bq2_peak_mhz = ac1.bq2_fpk / 1e6
let bq2_peak_db = ac1.bq2_peak_db
let tm1_f3db_mhz = ac2.tm1_f3db / 1e6
let tm1_low_pct = 100 * (bq1_f3db_mhz - tm1_f3db_mhz) / bq1_f3db_mhz
let tm2_peak_mhz = tm2_fpk / 1e6
let tm2_peak_error_pct = 100 * abs(tm2_peak_mhz - bq2_peak_mhz) / bq2_peak_mhz
print bq1_f3db_mhz tm1_f3db_mhz tm1_low_pct
print bq2_peak_mhz bq2_peak_db tm2_peak_mhz tm2_peak_db tm2_peak_error_pct
.endc
.end
