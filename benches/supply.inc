* supplies, reference current and output load shared by the benches
.param vdd=1.8 vddd=1.8 vcm=1.0
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* 10 uA into iref from a source with 100 Mohm output resistance
iref 0 iref 10u
riref iref 0 100meg

* 2 kohm differential and 1 pF per side
rload outp outn 2k
cloadp outp 0 1p
cloadn outn 0 1p
