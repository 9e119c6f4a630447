* lna_core: the drawn amplifier core

.subckt lna_core rfin d1 top1 d2 top2 vg1 vg3 vg2 vcas bleed vdd vss
xcg rfin d1 top1 vg1 vg3 vdd vss lna_cg
xcs rfin d2 top2 vg2 vcas bleed vss lna_cs
.ends lna_core

.include lna_cg.spice
.include lna_cs.spice
