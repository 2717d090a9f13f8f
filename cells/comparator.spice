.subckt comparator sh vth event vdd vss ib
* bias
xmn_bias ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_pbias pbias ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_pbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* preamplifier
xmp_tail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 20 uA, so 1 fC of overdrive flips it within the sh peak at ss and -20 C
xmp_sh mirror sh tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ area for offset
xmp_vth first vth tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn_mirror mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn_first first mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* hysteresis
xmn_hysteresis hysteresis ib vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ about 0.4 uA
xmn_hysteresis_switch mirror event hysteresis vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gain stage
xmp_second second pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn_second second first vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ equal to the mirror at half the tail, for no systematic offset

* output inverter
xmp_event event second vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_event event second vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends comparator
