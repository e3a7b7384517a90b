* clock, enable and test mode of the whole hueline, with 100 ps edges through 50 ohm
.param ten=20n tm0=0 tm1=0
vclk clk_s 0 pulse(0 {vddd} 2.5n 100p 100p 4.9n 10n)
rclk clk_s clk 50
ven en_s 0 pwl(0 0 {ten} 0 {ten+100p} {vddd})
ren en_s en 50
vtm0 tm0_s 0 {tm0 * vddd}
vtm1 tm1_s 0 {tm1 * vddd}
rtm0 tm0_s tm0 50
rtm1 tm1_s tm1 50
cready ready 0 50f
