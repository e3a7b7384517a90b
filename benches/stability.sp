hueline loop gain of each super source follower, broken in place at the follower's source
.include ../cells/biquad1.spice
.include ../cells/biquad2.spice
.include ../cells/hueline.spice
.include supply.inc
.include core.inc
.include drive.inc

* hueline_core with the p-side follower sources of both sections brought out to probes
xmux pd_b en2 flat tst clamp fc pd_a pd_ab en2_a en2_ab flat_a flat_ab fc_a fc_ab out1p out1n outp outn
+ vdda vddd 0 testmux
xbias iref pd_a pd_ab en2_a en2_ab fc_a fc_ab nb1 nb2 pb2 pc2 vdda 0 bias
xpole inp inn polep polen flat_ab 0 pole
xbq1 polep polen out1p out1n sen1p out1n nb1 pd_a pd_ab flat_a flat_ab vdda 0 biquad1
xbq2 out1p out1n outp outn sen2p outn nb2 pb2 pc2 en2_a en2_ab vdda 0 biquad2

* the sallen-key loops are opened at ac by holding each gain stage's input, so that the break
* measures the local loop alone; the operating point is untouched
choldb1p xbq1.bp 0 1u
choldb1n xbq1.bn 0 1u
choldb2p xbq2.bp 0 1u
choldb2n xbq2.bn 0 1u

* middlebrook double injection: series voltage, then shunt current
vprobe1 out1p sen1p dc 0 ac 0
iprobe1 0 sen1p dc 0 ac 0
vprobe2 outp sen2p dc 0 ac 0
iprobe2 0 sen2p dc 0 ac 0

.control
alter vprobe1 acmag=1
alter vprobe2 acmag=1
ac dec 40 1meg 20g
let tv1 = -v(out1p) / v(sen1p)
let tv2 = -v(outp) / v(sen2p)
alter vprobe1 acmag=0
alter vprobe2 acmag=0
alter iprobe1 acmag=1
alter iprobe2 acmag=1
ac dec 40 1meg 20g
let ti1 = -i(vprobe1) / (i(vprobe1) + 1)
let ti2 = -i(vprobe2) / (i(vprobe2) + 1)
let t1 = (ac1.tv1 * ti1 - 1) / (ac1.tv1 + ti1 + 2)
let t2 = (ac1.tv2 * ti2 - 1) / (ac1.tv2 + ti2 + 2)
let t1db = db(t1)
let t2db = db(t2)
let t1ph = 180 / pi * cph(t1)
let t2ph = 180 / pi * cph(t2)
meas ac ph1 find t1ph when t1db=0 fall=1
meas ac ph2 find t2ph when t2db=0 fall=1
meas ac fc1 when t1db=0 fall=1
meas ac fc2 when t2db=0 fall=1
let loop_gain_1m_bq1_db = t1db[0]
let loop_gain_1m_bq2_db = t2db[0]
print fc1 fc2 loop_gain_1m_bq1_db loop_gain_1m_bq2_db

* a return ratio that is not negative feedback at the first point prints no margin, so its row fails
if abs(t1ph[0]) < 90
  let pm_bq1_deg = 180 + ph1
  print pm_bq1_deg
else
  echo loop 1 is not negative feedback at low frequency
end
if abs(t2ph[0]) < 90
  let pm_bq2_deg = 180 + ph2
  print pm_bq2_deg
else
  echo loop 2 is not negative feedback at low frequency
end
.endc
.end
