* hueline top level
.subckt hueline_core inp inn outp outn iref pd_b en2 flat tst clamp fc vdda vddd vss
xmux pd_b en2 flat tst clamp fc pd_a pd_ab en2_a en2_ab flat_a flat_ab fc_a fc_ab out1p out1n outp outn
+ vdda vddd vss testmux
xbias iref pd_a pd_ab en2_a en2_ab fc_a fc_ab nb1 nb2 pb2 pc2 vdda vss bias
xpole inp inn polep polen flat_ab vss pole
xbq1 polep polen out1p out1n out1p out1n nb1 pd_a pd_ab flat_a flat_ab vdda vss biquad1
xbq2 out1p out1n outp outn outp outn nb2 pb2 pc2 en2_a en2_ab vdda vss biquad2
.ends hueline_core

.subckt hueline inp inn outp outn iref clk en tm0 tm1 ready vdda vddd vss
xseq clk en tm0 tm1 ready pd_b en2 flat tst clamp fc vddd vss sequencer
xcore inp inn outp outn iref pd_b en2 flat tst clamp fc vdda vddd vss hueline_core
.ends hueline
