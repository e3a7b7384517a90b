biquad2 loop gain of ssf_n, broken at m1's source, with the block alone
.include ../cells/biquad2.spice
.include ../cells/gain2.spice
.include ../cells/ssf_n.spice
.include ../cells/bias.spice
.include supply.inc

* bias controls at vdda levels: powered up, section 2 enabled, no fast-charge
vpd_a pd_a 0 {vdd}
vpd_ab pd_ab 0 0
ven2_a en2_a 0 {vdd}
ven2_ab en2_ab 0 0
vfc_a fc_a 0 0
vfc_ab fc_ab 0 {vdd}
xbias iref pd_a pd_ab en2_a en2_ab fc_a fc_ab nb1 nb2 pb2 pc2 vdda 0 bias

* ssf_p's output as a source: out1 sits 0.19 v under vdda (1.447 to 1.770 v over the lock corners)
* and ssf_p shows 49 ohm at 1 mhz at tt in the filter
.param vout1=(vdd - 0.19) rout1=50
vout1p srcp 0 {vout1}
vout1n srcn 0 {vout1}
rout1p srcp inp {rout1}
rout1n srcn inn {rout1}

xbq2 inp inn outp outn senp outn nb2 pb2 pc2 en2_a en2_ab vdda 0 biquad2

* the sallen-key loop is opened at ac by holding gain2's input; the operating point is untouched
choldp xbq2.bp 0 1u
choldn xbq2.bn 0 1u

* middlebrook double injection: series voltage, then shunt current
vprobe outp senp dc 0 ac 0
iprobe 0 senp dc 0 ac 0

.control
alter vprobe acmag=1
ac dec 40 1meg 20g
let tv = -v(outp) / v(senp)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1meg 20g
let ti = -i(vprobe) / (i(vprobe) + 1)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac ph find tph when tdb=0 fall=1
meas ac fc when tdb=0 fall=1
let fc_mhz = fc / 1e6
let loop_gain_1m_db = tdb[0]
print fc_mhz loop_gain_1m_db

* a return ratio that is not negative feedback at the first point prints no margin, so its row fails
if abs(tph[0]) < 90
  let pm_deg = 180 + ph
  print pm_deg
else
  echo the loop is not negative feedback at low frequency
end
.endc
.end
