hueline differential output offset, input at common mode, normal mode
.include ../cells/biquad1.spice
.include ../cells/biquad2.spice
.include ../cells/hueline.spice
.include supply.inc
.include core.inc
.include drive.inc

xdut inp inn outp outn iref pd_b en2 flat tst clamp fc vdda vddd 0 hueline_core

.control
op
let vos_mv = (v(outp) - v(outn)) * 1e3
print vos_mv
.endc
.end
