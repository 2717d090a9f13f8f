.subckt csa_core inn inp out vdd vss ib
X0 out m1_n2476_16737#
.ends
