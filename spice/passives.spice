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
