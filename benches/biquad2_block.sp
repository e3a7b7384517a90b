biquad2 alone: pole pair, q and loop gain k2 from a fit of out over in
.include ../cells/biquad2.spice
.include supply.inc

* out1's common mode sits about 0.19 v under vdda at every corner
.param vcm1={vdd - 0.19}

* bias lines with every switch in its normal-mode state
xbias iref vdda 0 vdda 0 0 vdda nb1 nb2 pb2 pc2 vdda 0 bias

* ssf_p's output impedance per side, measured alone at tt: 24.6 ohm at 1 mhz, 32.6 + j39 ohm at 25 mhz
vsp sp 0 dc {vcm1} ac 0.5
vsn sn 0 dc {vcm1} ac -0.5
rsp sp lp 25
rsn sn ln 25
lsp lp inp 250n
lsn ln inn 250n

xdut inp inn outp outn outp outn nb2 pb2 pc2 vdda 0 vdda 0 biquad2

.control
ac dec 50 1meg 30meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))

* least squares of 1/h by a fifth-order polynomial in s, with s in units of 2 pi 25 mhz; the
* terms above s^2 take the amplifier's own poles and zeros, so its complex root nearest the
* origin is the section's pole pair
let scale = 2 * pi * 25e6
let u = real(2 * pi * frequency / scale)
let re = real(1 / h)
let im = imag(1 / h)

* even part: re = a0 - a2 u^2 + a4 u^4
let b1 = -u * u
let b2 = u ^ 4
let g00 = 1
let g01 = mean(b1)
let g02 = mean(b2)
let g11 = mean(b1 * b1)
let g12 = mean(b1 * b2)
let g22 = mean(b2 * b2)
let r0 = mean(re)
let r1 = mean(b1 * re)
let r2 = mean(b2 * re)
let det = g00 * (g11 * g22 - g12 * g12) - g01 * (g01 * g22 - g12 * g02) + g02 * (g01 * g12 - g11 * g02)
let a0 = (r0 * (g11 * g22 - g12 * g12) - g01 * (r1 * g22 - g12 * r2) + g02 * (r1 * g12 - g11 * r2)) / det
let a2 = (g00 * (r1 * g22 - g12 * r2) - r0 * (g01 * g22 - g12 * g02) + g02 * (g01 * r2 - r1 * g02)) / det
let a4 = (g00 * (g11 * r2 - r1 * g12) - g01 * (g01 * r2 - r1 * g02) + r0 * (g01 * g12 - g11 * g02)) / det

* odd part: im = a1 u - a3 u^3 + a5 u^5
let b0 = u
let b1 = -u ^ 3
let b2 = u ^ 5
let g00 = mean(b0 * b0)
let g01 = mean(b0 * b1)
let g02 = mean(b0 * b2)
let g11 = mean(b1 * b1)
let g12 = mean(b1 * b2)
let g22 = mean(b2 * b2)
let r0 = mean(b0 * im)
let r1 = mean(b1 * im)
let r2 = mean(b2 * im)
let det = g00 * (g11 * g22 - g12 * g12) - g01 * (g01 * g22 - g12 * g02) + g02 * (g01 * g12 - g11 * g02)
let a1 = (r0 * (g11 * g22 - g12 * g12) - g01 * (r1 * g22 - g12 * r2) + g02 * (r1 * g12 - g11 * r2)) / det
let a3 = (g00 * (r1 * g22 - g12 * r2) - r0 * (g01 * g22 - g12 * g02) + g02 * (g01 * r2 - r1 * g02)) / det
let a5 = (g00 * (g11 * r2 - r1 * g12) - g01 * (g01 * r2 - r1 * g02) + r0 * (g01 * g12 - g11 * g02)) / det

* newton steps from the quadratic part's root
let p = (-a1 + j(sqrt(4 * a0 * a2 - a1 * a1))) / (2 * a2)
let step = 0
while step < 12
  let poly = a0 + p * (a1 + p * (a2 + p * (a3 + p * (a4 + p * a5))))
  let slope = a1 + p * (2 * a2 + p * (3 * a3 + p * (4 * a4 + p * 5 * a5)))
  let p = p - poly / slope
  let step = step + 1
end
let k = 1 / a0
let f0_mhz = mag(p) * scale / (2 * pi * 1e6)
let q = -mag(p) / (2 * real(p))
print f0_mhz q k
.endc
.end
