hueline wake-up from power-down by the sequencer, input at common mode
.include ../cells/biquad1.spice
.include ../cells/biquad2.spice
.include ../cells/hueline.spice
.include supply.inc
.include top.inc
.include drive.inc

xdut inp inn outp outn iref clk en tm0 tm1 ready vdda vddd 0 hueline

.control
tran 0.05n 800n 0 0.2n
let enable = v(en) / v(vddd)
let ready = v(ready) / v(vddd)
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt enable ready v(outp) v(outn)
.endc
.end
