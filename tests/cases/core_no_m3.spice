* The cells of bench oppoint
* lna_core, extracted by Magic
.subckt lna_core rfin d1 top1 d2 top2 vg1 vg3 vg2 vcas bleed vdd vss
X0 d1 xcg_g1 rfin vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 rfin xcg_g1 d1 vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X5 bleed xcs_g2 vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X6 vss xcs_g2 bleed vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X7 bleed xcs_g2 vss
+ vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X8 d2 vcas bleed vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X9 bleed vcas d2 vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X10 top1 d1 vss rsil l=78u w=1.5u
X11 vss vss vss rsil l=78u w=1.5u
X12 vg1 xcg_g1 vss rppd l=19u w=0.5u b=0
X13 rfin xcs_g2 cap_cmim l=36u w=36u
Cw0 bleed d1 2.21595e-15
Cw1 d2 vcas 6.76267e-15
.ends lna_core

* lna_buf
.subckt lna_buf inp inn outp outn vgb vbt vdd vss
xmp vdd gp outp vss sg13_lv_nmos w=64u l=0.13u ng=32
xmn vdd gn outn vss sg13_lv_nmos w=64u l=0.13u ng=32
.ends lna_buf
