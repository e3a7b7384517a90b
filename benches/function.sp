hueline whole circuit woken by its sequencer, 4 MHz and 100 MHz tones
.include ../cells/biquad1.spice
.include ../cells/biquad2.spice
.include ../cells/hueline.spice
.include supply.inc
.include top.inc

* 50 mV per side of each tone
vsp sp 0 dc {vcm} sin({vcm} 0.05 4meg 0 0 0)
vsp2 sp2 sp dc 0 sin(0 0.05 100meg 0 0 0)
vsn sn 0 dc {vcm} sin({vcm} -0.05 4meg 0 0 0)
vsn2 sn2 sn dc 0 sin(0 -0.05 100meg 0 0 0)
rsp sp2 inp 200
rsn sn2 inn 200

xdut inp inn outp outn iref clk en tm0 tm1 ready vdda vddd 0 hueline

.control
tran 0.05n 1u 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata function.txt v(outp) v(outn) v(ready)
.endc
.end
