* lna_buf: differential source-follower buffer into the mixer

.subckt lna_buf inp inn outp outn vgb vbt vdd vss

* positive half
xcp inp gp cap_cmim w=17u l=17u $ 0.45 pF, 8x the bootstrapped follower input, bottom plate on the gate
xrp vgb gp vss rppd w=0.5u l=19u b=0 $ 10 kohm bias feed
xmp vdd gp outp vss sg13_lv_nmos w=64u l=0.13u ng=32 $ gm 24 mS at 3.4 mA, pole near 20 GHz into 150 fF
xtp outp vbt vss vss sg13_lv_nmos w=80u l=0.26u ng=40 $ 3.4 mA tail, 1:40 replica in the bias block, saturated at 0.32 V at ss_hot

* negative half
xcn inn gn cap_cmim w=17u l=17u
xrn vgb gn vss rppd w=0.5u l=19u b=0
xmn vdd gn outn vss sg13_lv_nmos w=64u l=0.13u ng=32
xtn outn vbt vss vss sg13_lv_nmos w=80u l=0.26u ng=40

* wire loads, plus 1% of each MIM on its bottom plate (estimates)
xw1 gp vss cparasitic c=8f
xw2 gn vss cparasitic c=8f
xw3 outp vss cparasitic c=10f
xw4 outn vss cparasitic c=10f
.ends lna_buf
