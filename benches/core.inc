* static controls of hueline_core at vddd levels, through 1 kohm; tm selects the mode
.param tm=0 clamp=0 fc=0
vpd pd_s 0 {vddd}
ven2 en2_s 0 {tm == 1 ? 0 : vddd}
vflat flat_s 0 {tm == 2 ? vddd : 0}
vtst tst_s 0 {tm == 1 ? vddd : 0}
vclamp clamp_s 0 {clamp * vddd}
vfc fc_s 0 {fc * vddd}
rpd pd_s pd_b 1k
ren2 en2_s en2 1k
rflat flat_s flat 1k
rtst tst_s tst 1k
rclamp clamp_s clamp 1k
rfc fc_s fc 1k
