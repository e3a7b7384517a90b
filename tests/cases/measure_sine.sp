* differential 1 MHz tone of 200 mV amplitude with a third harmonic 40 dB below it
vp p3 0 sin(0.9 0.1 1meg)
vp3 outp p3 sin(0 0.001 3meg)
vn n3 0 sin(0.9 -0.1 1meg)
vn3 outn n3 sin(0 -0.001 3meg)
rp outp 0 1k
rn outn 0 1k
.tran 10n 3u
.control
run
set wr_singlescale
set wr_vecnames
wrdata measure_sine.txt v(outp) v(outn)
.endc
.end
