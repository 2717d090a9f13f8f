* extracted-style core: unnamed inner nets, one line a finger, some fingers flipped
C0 inn vss 1.2e-15
.subckt csa_core inn inp out vdd vss ib
X0 a_1# a_1# a_14# vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
X1 a_2# a_3# a_4# vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1
X2 a_4# a_3# a_2# vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1
X3 a_6# a_3# a_7# vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1
X4 a_3# a_1# a_2# vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1
X5 a_2# a_1# a_3# vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1
X6 a_5# a_1# a_6# vdd sky130_fd_pr__pfet_01v8_lvt
+ w=20 l=1
X7 a_3# a_8# a_9# vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X8 a_9# a_8# a_3# vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X9 a_5# a_8# a_10# vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X10 a_9# inn a_11# vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X11 a_11# inn a_9# vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X12 a_10# inp a_11# vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X13 out a_5# vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1.5
X14 vdd a_5# out vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1.5
X15 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1
X16 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X17 a_11# a_12# vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
X18 out a_12# vss vss sky130_fd_pr__nfet_01v8 w=9 l=1
X19 vdd a_4# vss sky130_fd_pr__res_high_po_1p41 l=3
X20 vdd a_7# vss sky130_fd_pr__res_high_po_1p41 l=3
X21 vdd a_14# vss sky130_fd_pr__res_high_po_0p35 l=67
X22 a_13# out sky130_fd_pr__cap_mim_m3_1 l=10.9 w=10.9
C1 a_5# out 2.5e-15
.ends
