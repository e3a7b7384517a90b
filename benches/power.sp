hueline power from both supplies, awake and idle, normal mode
.include ../cells/biquad1.spice
.include ../cells/biquad2.spice
.include ../cells/hueline.spice
.include supply.inc
.include top.inc
.include drive.inc

xdut inp inn outp outn iref clk en tm0 tm1 ready vdda vddd 0 hueline

.tran 0.05n 600n 0 0.2n
.meas tran ia avg i(vdda) from=500n to=600n
.meas tran id avg i(vddd) from=500n to=600n
.meas tran p_mw param='-(ia*vdd + id*vddd)*1e3'
.end
