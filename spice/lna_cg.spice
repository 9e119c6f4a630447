* lna_cg: gm-boosted common-gate input stage

.subckt lna_cg rfin d1 top1 vg1 vg3 vdd vss

* common-gate device
xm1 d1 g1 rfin vss sg13_lv_nmos w=40u l=0.13u ng=20 $ gm 8 mS at 0.8 mA, gm/ID 10, so gm1(1+A) near 25 mS before ro and body effect

* boost amplifier, A = gm3 R3 = 2
xm3 d3 g3 vss vss sg13_lv_nmos w=80u l=0.13u ng=40 $ gm 17 mS at 1.7 mA, high gm3 keeps boost noise off the CG gate
xr3 vdd d3 vss rppd w=4u l=1.5u b=0 $ 115 ohm, boost pole above 20 GHz with about 60 fF on g1
xc3 rfin g3 cap_cmim w=26u l=26u $ 1 pF, 8x the M3 gate load, bottom plate on the gate
xrb3 vg3 g3 vss rppd w=0.5u l=19u b=0 $ 10 kohm bias feed, corner at 30 MHz
xc1 g1 d3 cap_cmim w=20u l=20u $ 0.6 pF onto the M1 gate, 8x its load
xrb1 vg1 g1 vss rppd w=0.5u l=19u b=0 $ 10 kohm bias feed

* load, one unit of the RL1:RL2 = 3:1 pair
xrl1 top1 d1 vss rsil w=1.5u l=78u b=0 $ 366 ohm unit, gain 2 RL1/Rs before the buffer, narrow for its 17 fF of poly

.ends lna_cg
