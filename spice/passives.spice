* Lumped passives for board parts, bond wires and spirals

* The kit has no inductor model. Each part holds its Q exactly at 3.1 and
* 10.6 GHz through a series and a parallel resistance, and Q peaks about 20%
* higher near 5.7 GHz. Use q=30 off chip and for bond wires, q=10 for spirals.

.subckt ind_q a b params: l=1n q=30
.param wsum = {6.283185307179586*(3.1e9 + 10.6e9)}
.param wprod = {39.47841760435743*3.1e9*10.6e9}
.param rpar = {q*l*wsum}
.param kser = {l*wprod/(q*wsum)}
.param rser = {2*kser/(1 + sqrt(1 + 4*kser/rpar))}
l1 a mid {l}
r1 mid b {rser}
r2 a b {rpar}
.ends ind_q

.subckt cap_q a b params: c=1p q=30
.param wsum = {6.283185307179586*(3.1e9 + 10.6e9)}
.param wprod = {39.47841760435743*3.1e9*10.6e9}
.param rpar = {q*wsum/(c*wprod)}
.param kser = {1/(c*q*wsum)}
.param rser = {2*kser/(1 + sqrt(1 + 4*kser/rpar))}
c1 a mid {c}
r1 mid b {rser}
r2 a b {rpar}
.ends cap_q

* On-chip spiral with its substrate capacitance split between its ends
* The capacitance is a footprint estimate: a square spiral in TopMetal2 with a
* 6 um trace, a 2 um gap and an inner diameter of 0.3 times the outer, sized by
* the modified Wheeler formula, over substrate at 3.2 aF/um2 and 31 aF/um of
* outer edge (the kit's Magic extraction rules). From 0.6 to 4.5 nH that gives
* 25 to 70 fF, which 33 fF sqrt(L/1 nH) follows within 5%.
.subckt spiral a b sub params: l=1n q=10
.param cpar = {33e-15*sqrt(l/1e-9)}
xl a b ind_q l={l} q={q}
ca a sub {cpar/2}
cb b sub {cpar/2}
.ends spiral
