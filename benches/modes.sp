hueline test modes at rest: each test path carries its node's dc level to the next
.include ../cells/biquad1.spice
.include ../cells/biquad2.spice
.include ../cells/hueline.spice
.include supply.inc
.include core.inc
.include drive.inc

xdut inp inn outp outn iref pd_b en1 en2 byp tst clamp fc vdda vddd 0 hueline_core

.control
alterparam tm=1
reset
op
let tm1_shift_mv = abs(v(outp) - v(xdut.out1p)) * 1e3
alterparam tm=2
reset
op
let tm2_shift_mv = abs(v(xdut.out1p) - v(xdut.polep)) * 1e3
let tm1_shift_mv = op1.tm1_shift_mv
print tm1_shift_mv tm2_shift_mv
.endc
.end
