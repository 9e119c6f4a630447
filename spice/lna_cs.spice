* lna_cs: common-source noise canceller with cascode

.subckt lna_cs rfin d2 top2 vg2 vcas bleed vss

* canceller, gm2 = N/Rs = 60 mS
xm2 bleed g2 vss vss sg13_lv_nmos w=200u l=0.13u ng=100 $ gm 59 mS at 7.2 mA, gm/ID 8 for fT near 37 GHz, keeps the pad near 0.45 pF
xm2c d2 vcas bleed vss sg13_lv_nmos w=200u l=0.13u ng=100 $ cascode, keeps M2's Miller Cgd off the pad
xcc vcas vss cap_cmim w=30u l=30u $ 1.35 pF local AC ground for the cascode gate

* input coupling
xc2 rfin g2 cap_cmim w=36u l=36u $ 2 pF, 8x the M2 gate load, bottom plate on the gate
xrb2 vg2 g2 vss rppd w=0.5u l=19u b=0 $ 10 kohm bias feed

* load, three units of the RL1:RL2 = 3:1 pair in parallel
xrl2a top2 d2 vss rsil w=1.5u l=78u b=0 $ 366 ohm unit as RL1, about 1.4 mA each after the bleed
xrl2b top2 d2 vss rsil w=1.5u l=78u b=0
xrl2c top2 d2 vss rsil w=1.5u l=78u b=0

.ends lna_cs
