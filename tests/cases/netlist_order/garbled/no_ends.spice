.subckt csa_core inn inp out vdd vss ib
X0 out m1_n2476_16737# vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 nf=3
C0 out vss 20.84064f
