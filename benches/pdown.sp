hueline supply current in power-down, clock running
.include ../cells/biquad1.spice
.include ../cells/biquad2.spice
.include ../cells/hueline.spice
.include supply.inc
.include top.inc
.include drive.inc

* en never rises
.param ten=1

xdut inp inn outp outn iref clk en tm0 tm1 ready vdda vddd 0 hueline

.tran 0.05n 300n 0 0.2n
.meas tran ia avg i(vdda) from=200n to=300n
.meas tran i_vdda_ua param='abs(ia)*1e6'
.end
