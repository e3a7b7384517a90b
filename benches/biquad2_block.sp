biquad2 alone: out over in, for the fit of its pole pair, q and loop gain k2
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
let hre = real(h)
let him = imag(h)
set wr_singlescale
set wr_vecnames
wrdata biquad2_block.txt hre him
.endc
.end
