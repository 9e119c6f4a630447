* lna_buf: differential source-follower buffer into the mixer

.subckt lna_buf inp inn outp outn vgb vbt vdd vss

* positive half
xcp gp inp cap_cmim w=14u l=14u $ 0.3 pF, 6x the bootstrapped follower input
xrp vgb gp vss rppd w=0.5u l=19u b=0 $ 10 kohm bias feed
xmp vdd gp outp vss sg13_lv_nmos w=48u l=0.13u ng=24 $ gm 17 mS at 2.5 mA, small Cgd to keep the CG output fast
xtp outp vbt vss vss sg13_lv_nmos w=40u l=0.26u ng=20 $ 2.5 mA tail, 1:20 replica in the bias block

* negative half
xcn gn inn cap_cmim w=14u l=14u
xrn vgb gn vss rppd w=0.5u l=19u b=0
xmn vdd gn outn vss sg13_lv_nmos w=48u l=0.13u ng=24
xtn outn vbt vss vss sg13_lv_nmos w=40u l=0.26u ng=20

* wire loads and MIM bottom plates (estimates)
xw1 gp vss cparasitic c=6f
xw2 gn vss cparasitic c=6f
xw3 outp vss cparasitic c=10f
xw4 outn vss cparasitic c=10f
.ends lna_buf
