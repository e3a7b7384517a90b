hueline test modes at rest: the test path carries out1's level, and mode 2 keeps biquad2's operating point
.include ../cells/biquad1.spice
.include ../cells/biquad2.spice
.include ../cells/hueline.spice
.include supply.inc
.include core.inc
.include drive.inc

xdut inp inn outp outn iref pd_b en2 flat tst clamp fc vdda vddd 0 hueline_core

.control
op
alterparam tm=1
reset
op
let tm1_shift_mv = abs(v(outp) - v(xdut.out1p)) * 1e3
alterparam tm=2
reset
op
let tm2_shift_mv = abs(v(xdut.out1p) - op1.v(xdut.out1p)) * 1e3
let tm1_shift_mv = op2.tm1_shift_mv
print tm1_shift_mv tm2_shift_mv
.endc
.end
