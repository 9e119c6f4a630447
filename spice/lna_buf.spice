* lna_buf: differential source-follower buffer into the mixer

.subckt lna_buf inp inn outp outn vgb vbt vdd vss

* positive half
xcp inp gp cap_cmim w=14u l=14u $ 0.3 pF, 6x the bootstrapped follower input, bottom plate on the gate
xrp vgb gp vss rppd w=0.5u l=19u b=0 $ 10 kohm bias feed
xmp vdd gp outp vss sg13_lv_nmos w=48u l=0.13u ng=24 $ gm 17 mS at 2.3 mA, kept small because its Cgd loads the CG output
xtp outp vbt vss vss sg13_lv_nmos w=40u l=0.26u ng=20 $ 2.5 mA tail, 1:20 replica in the bias block

* negative half
xcn inn gn cap_cmim w=14u l=14u
xrn vgb gn vss rppd w=0.5u l=19u b=0
xmn vdd gn outn vss sg13_lv_nmos w=48u l=0.13u ng=24
xtn outn vbt vss vss sg13_lv_nmos w=40u l=0.26u ng=20

* wire loads, plus 1% of each MIM on its bottom plate (estimates)
xw1 gp vss cparasitic c=8f
xw2 gn vss cparasitic c=8f
xw3 outp vss cparasitic c=10f
xw4 outn vss cparasitic c=10f
.ends lna_buf
