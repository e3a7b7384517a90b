* differential input about vcm through 200 ohm per side; vpk and freq set the tone
.param vpk=0 freq=4meg
vsp sp 0 dc {vcm} sin({vcm} {vpk} {freq} 0 0 0)
vsn sn 0 dc {vcm} sin({vcm} {-vpk} {freq} 0 0 0)
rsp sp inp 200
rsn sn inn 200
