testmux switch resistance and power-down current

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/testmux.spice

.param vdd=1.8
.param vddd=1.8
.param vpole=0.9
.param vout1=1.45
.param vout=0.4

* supplies, one analog supply per instance
vdda_bypass b_vdda 0 {vdd}
vdda_test t_vdda 0 {vdd}
vdda_down d_vdda 0 {vdd}
vddd vddd 0 {vddd}
vhigh high 0 {vddd}

* signal levels
vpole pole 0 {vpole}
vout1 out1 0 {vout1}
vout out 0 {vout}

* test mode 2, bypass switch on
rb_pd b_pd_b high 1k
rb_en1 b_en1 0 1k
rb_en2 b_en2 high 1k
rb_byp b_byp high 1k
rb_tst b_tst 0 1k
rb_clamp b_clamp 0 1k
rb_fc b_fc 0 1k
xbypass b_pd_b b_en1 b_en2 b_byp b_tst b_clamp b_fc
+ b_pd_a b_pd_ab b_en1_a b_en1_ab b_en2_a b_en2_ab b_fc_a b_fc_ab
+ b_polep b_polen b_out1p b_out1n b_outp b_outn b_vdda vddd 0 testmux
rb_polep b_polep pole 1k
rb_polen b_polen pole 1k
ib_out1p 0 b_out1p dc 0 ac 1 $ returns only through the bypass switch
rb_outp b_outp out 1k
rb_outn b_outn out 1k

* test mode 1, test switch on
rt_pd t_pd_b high 1k
rt_en1 t_en1 high 1k
rt_en2 t_en2 0 1k
rt_byp t_byp 0 1k
rt_tst t_tst high 1k
rt_clamp t_clamp 0 1k
rt_fc t_fc 0 1k
xtest t_pd_b t_en1 t_en2 t_byp t_tst t_clamp t_fc
+ t_pd_a t_pd_ab t_en1_a t_en1_ab t_en2_a t_en2_ab t_fc_a t_fc_ab
+ t_polep t_polen t_out1p t_out1n t_outp t_outn t_vdda vddd 0 testmux
rt_polep t_polep pole 1k
rt_polen t_polen pole 1k
rt_out1p t_out1p out1 1k
rt_out1n t_out1n out1 1k
it_outp 0 t_outp dc 0 ac 1 $ returns only through the test switch

* power-down, clamp on
rd_pd d_pd_b 0 1k
rd_en1 d_en1 0 1k
rd_en2 d_en2 0 1k
rd_byp d_byp 0 1k
rd_tst d_tst 0 1k
rd_clamp d_clamp high 1k
rd_fc d_fc 0 1k
xdown d_pd_b d_en1 d_en2 d_byp d_tst d_clamp d_fc
+ d_pd_a d_pd_ab d_en1_a d_en1_ab d_en2_a d_en2_ab d_fc_a d_fc_ab
+ d_polep d_polen d_out1p d_out1n d_outp d_outn d_vdda vddd 0 testmux
rd_polep d_polep pole 1k
rd_polen d_polen pole 1k
rd_out1p d_out1p out1 1k
rd_out1n d_out1n out1 1k
rd_outp d_outp out 1k
id_outn 0 d_outn dc 0 ac 1 $ returns only through the clamp

* control line loads
cb_pd_a b_pd_a 0 0.2p
cb_pd_ab b_pd_ab 0 0.2p
cb_en1_a b_en1_a 0 0.2p
cb_en1_ab b_en1_ab 0 0.2p
cb_en2_a b_en2_a 0 0.2p
cb_en2_ab b_en2_ab 0 0.2p
cb_fc_a b_fc_a 0 0.2p
cb_fc_ab b_fc_ab 0 0.2p
ct_pd_a t_pd_a 0 0.2p
ct_pd_ab t_pd_ab 0 0.2p
ct_en1_a t_en1_a 0 0.2p
ct_en1_ab t_en1_ab 0 0.2p
ct_en2_a t_en2_a 0 0.2p
ct_en2_ab t_en2_ab 0 0.2p
ct_fc_a t_fc_a 0 0.2p
ct_fc_ab t_fc_ab 0 0.2p
cd_pd_a d_pd_a 0 0.2p
cd_pd_ab d_pd_ab 0 0.2p
cd_en1_a d_en1_a 0 0.2p
cd_en1_ab d_en1_ab 0 0.2p
cd_en2_a d_en2_a 0 0.2p
cd_en2_ab d_en2_ab 0 0.2p
cd_fc_a d_fc_a 0 0.2p
cd_fc_ab d_fc_ab 0 0.2p

* output pin load
cb_outp b_outp 0 1p
cb_outn b_outn 0 1p
ct_outp t_outp 0 1p
ct_outn t_outn 0 1p
cd_outp d_outp 0 1p
cd_outn d_outn 0 1p

.control
set num_threads=1
op
let i_pd_ua = -i(vdda_down) * 1e6
print i_pd_ua
* 1 A of ac test current, so the drop across each closed switch reads in ohms
ac lin 1 1k 1k
let r_byp_ohm = mag(v(b_out1p) - v(b_polep))
let r_tst_ohm = mag(v(t_outp) - v(t_out1p))
let r_clamp_ohm = mag(v(d_outn) - v(d_outp))
print r_byp_ohm
print r_tst_ohm
print r_clamp_ohm
.endc

.end
