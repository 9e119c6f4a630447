* The cells of bench noise (made up)
* lna_core, extracted by Magic
.subckt lna_core a b
.ends
* lna_buf
.subckt lna_buf a b
.ends
* lna_bias
.subckt lna_bias a b
.ends
