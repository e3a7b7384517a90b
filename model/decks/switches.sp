hueline model: the capacitor switches at their operating points, on in normal mode and open in mode 2
.include ../../cells/biquad1.spice
.include ../../cells/hueline.spice
.include ../../benches/supply.inc
.include ../../benches/core.inc

vsp sp 0 {vcm}
vsn sn 0 {vcm}
rsp sp inp 200
rsn sn inn 200
xdut inp inn outp outn iref pd_b en2 flat tst clamp fc vdda vddd 0 hueline_core

.control
op
let ron_c0 = 1 / @m.xdut.xpole.xs0p.msky130_fd_pr__nfet_01v8[gds]
let ron_c1 = 1 / @m.xdut.xbq1.xs1p.msky130_fd_pr__pfet_01v8[gds]
let ron_c2 = 1 / @m.xdut.xbq1.xs2p.msky130_fd_pr__nfet_01v8[gds]
print ron_c0 ron_c1 ron_c2

* an open switch leaves its capacitor in series with the drain's own capacitance to ac ground
alterparam tm=2
reset
op
let coff_c0 = @m.xdut.xpole.xs0p.msky130_fd_pr__nfet_01v8[cdd] + @m.xdut.xpole.xs0p.msky130_fd_pr__nfet_01v8[capbd]
let coff_c1 = @m.xdut.xbq1.xs1p.msky130_fd_pr__pfet_01v8[cdd] + @m.xdut.xbq1.xs1p.msky130_fd_pr__pfet_01v8[capbd]
let coff_c2 = @m.xdut.xbq1.xs2p.msky130_fd_pr__nfet_01v8[cdd] + @m.xdut.xbq1.xs2p.msky130_fd_pr__nfet_01v8[capbd]
print coff_c0 coff_c1 coff_c2
.endc
.end
