hueline passives at the corner: one res_high_po strip and one mim unit
.param rw=0.35 rl=10.52 cw=40 cl=44.22

* biquad2's r1 strip and a 40 um mim unit, held near the signal common mode
vmid mid 0 dc {vdd / 2}
vr top mid dc 0.1
xr top mid 0 sky130_fd_pr__res_high_po w={rw} l={rl}
vc plate 0 dc {vdd / 2} ac 1
xc plate 0 sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl}

.control
op
let r_strip = -0.1 / i(vr)
ac lin 1 1meg 1meg
let c_pf = imag(-i(vc)) / (2 * pi * 1e6) * 1e12
let r_ohm = op1.r_strip
let rc_ns = r_ohm * c_pf * 1e-3
print r_ohm c_pf rc_ns
.endc
.end
