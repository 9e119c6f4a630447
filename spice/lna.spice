* lna: the joist-lna macro

.subckt lna rfin outp outn iref trim3 trim2 trim1 trim0 vdd vss

* amplifier core (drawn)
xcore rfin d1 top1 d2 top2 vg1 vg3 vg2 vcas bleed vdd vss lna_core

* shunt and series peaking spirals
xsh1 vdd top1 vss spiral l=3.3n q=10
xsh2 vdd top2 vss spiral l=2.0n q=10 $ more than a third of xsh1, from a sweep on the extracted core, as d2 carries the cascode's drain
xse1 d1 b1 vss spiral l=4.5n q=10 $ parts the follower input from the CG drain
xse2 d2 b2 vss spiral l=1.5n q=10 $ a third of the CG spiral, as RL2 = RL1/3

* The CS series network needs three times the CG one's capacitance at its far
* end to keep ZL1 = 3 ZL2, and both ends see the same follower, so b2 gets the
* difference. Without it the M1 noise no longer cancels at 3.1 GHz (NF 5.69 dB
* against 5.45 dB at tt).
xcb2 b2 vss cap_cmim w=8.11u l=8.11u $ 100 fF

* output buffer and bias
xbuf b1 b2 outp outn vgb vbt vdd vss lna_buf
xbias iref trim3 trim2 trim1 trim0 vg1 vg3 vg2 vcas d2 bleed vgb vbt vdd vss lna_bias

* Wiring outside the drawn core, never drawn, from a floorplan that puts the pad
* left of the core, the four spirals in a row to its right and the buffer and
* bias block beyond them. Capacitance to substrate from the kit's Magic rules:
* TopMetal1 5 um wide at 0.085 fF/um, Metal5 2 um to 3 um wide at 0.07 fF/um,
* Metal3 1 um wide at 0.075 fF/um.
xwrfin rfin vss cparasitic c=4f $ 40 um of TopMetal1, pad to core
xwd1 d1 vss cparasitic c=5f $ 70 um of Metal5 to the series spiral
xwd2 d2 vss cparasitic c=12f $ 70 um of Metal5 to the series spiral, 100 um of sense line to the bias block
xwb1 b1 vss cparasitic c=6f $ 80 um of Metal5, spiral to follower
xwb2 b2 vss cparasitic c=6f
xwtop1 top1 vss cparasitic c=5f $ 60 um to the shunt spiral
xwtop2 top2 vss cparasitic c=5f
xwbleed bleed vss cparasitic c=8f $ 100 um of Metal3 from the bias block

* pad: C3 tuning MIM and the bond pad
xmim rfin vss lna_pad_mim
xpad rfin vss cparasitic c=50f $ estimate, the kit's bondpad model is empty
.ends lna
