* lna: the joist-lna macro

.subckt lna rfin outp outn iref trim3 trim2 trim1 trim0 vdd vss

* amplifier core (drawn)
xcore rfin d1 top1 d2 top2 vg1 vg3 vg2 vcas vdd vss lna_core

* shunt and series peaking spirals, ZL1 = 3 ZL2
xsh1 vdd top1 ind_q l=3.3n q=10 $ three times the CS spiral, as RL1 = 3 RL2
xsh2 vdd top2 ind_q l=1.1n q=10 $ flattest gain to 10.6 GHz with the series spiral
xse1 d1 b1 ind_q l=4.5n q=10 $ three times the CS spiral
xse2 d2 b2 ind_q l=1.5n q=10 $ parts the drain capacitance from the buffer input

* output buffer and bias
xbuf b1 b2 outp outn vgb vbt vdd vss lna_buf
xbias iref trim3 trim2 trim1 trim0 vg1 vg3 vg2 vcas d2 vgb vbt vdd vss lna_bias

* pad: C3 tuning MIM and the bond pad
xmim rfin vss lna_pad_mim
xpad rfin vss cparasitic c=50f $ estimate, the kit's bondpad model is empty
.ends lna
