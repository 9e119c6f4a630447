* lna_core
.subckt lna_cg rfin d1 top1 vg1 vg3 vdd vss
xm1 d1 g1 rfin vss sg13_lv_nmos w=40u l=0.13u ng=20
xm3 d3 g3 vss vss sg13_lv_nmos w=80u l=0.13u ng=40
xr3 vdd d3 vss rppd w=4u l=1.5u b=0
xc3 rfin g3 cap_cmim w=26u l=26u
xrb3 vg3 g3 vss rppd w=0.5u l=19u b=0
xc1 g1 d3 cap_cmim w=20u l=20u
xrb1 vg1 g1 vss rppd w=0.5u l=19u b=0
xrl1 top1 d1 vss rsil w=1.5u l=78u b=0
.ends lna_cg

.subckt lna_cs rfin d2 top2 vg2 vcas bleed vss
xm2 bleed g2 vss vss sg13_lv_nmos w=200u l=0.13u ng=100
xm2c d2 vcas bleed vss sg13_lv_nmos w=200u l=0.13u ng=100
xcc vcas vss cap_cmim w=30u l=30u
xc2 rfin g2 cap_cmim w=36u l=36u
xrb2 vg2 g2 vss rppd w=0.5u l=19u b=0
xrl2a top2 d2 vss rsil w=1.5u l=78u b=0
xrl2b top2 d2 vss rsil w=1.5u l=78u b=0
xrl2c top2 d2 vss rsil w=1.5u l=78u b=0
.ends lna_cs

.subckt lna_core rfin d1 top1 d2 top2 vg1 vg3 vg2 vcas bleed vdd vss
xcg rfin d1 top1 vg1 vg3 vdd vss lna_cg
xcs rfin d2 top2 vg2 vcas bleed vss lna_cs
.ends lna_core
