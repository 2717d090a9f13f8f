.subckt csa_core inn inp out vdd vss ib

* bias mirror, 10 uA in
* stage 2 runs at 90 uA, not 60 uA, because the second pole needs the extra gm2 for 55 degrees at fast_hot.
xbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=300 l=1 nf=30 ad=87 as=87 pd=600.58 ps=600.58
xsink out ib vss vss sky130_fd_pr__nfet_01v8 w=90 l=1 nf=9 ad=26.1 as=26.1 pd=180.58 ps=180.58
xbias_leg pcascode ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode gate biases
* the nmos cascode gate rides on the tail node, so the pair keeps about 0.25 V of drain-source voltage as vin0 follows vdd.
xpcascode pcascode pcascode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsource ncascode pcascode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncascode ncascode ncascode tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, two halves a side for abba
* weak inversion, about 3.5 mS a side from 300 uA
* lvt devices, because a plain nfet_01v8 pair leaves the tail without headroom at 1.62 V, ss and -20 C.
xinn_a drain_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=500 l=0.5 nf=50 ad=145 as=145 pd=1000.58 ps=1000.58
xinp_a drain_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=500 l=0.5 nf=50 ad=145 as=145 pd=1000.58 ps=1000.58
xinp_b drain_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=500 l=0.5 nf=50 ad=145 as=145 pd=1000.58 ps=1000.58
xinn_b drain_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=500 l=0.5 nf=50 ad=145 as=145 pd=1000.58 ps=1000.58

* nmos cascodes
* both stage-1 branches are cascoded, because the 200 kohm shaper load caps stage 2 near 30 dB.
xcascode_n mirror ncascode drain_n vss sky130_fd_pr__nfet_01v8_lvt w=250 l=0.5 nf=25 ad=72.5 as=72.5 pd=500.58 ps=500.58
xcascode_p stage1 ncascode drain_p vss sky130_fd_pr__nfet_01v8_lvt w=250 l=0.5 nf=25 ad=72.5 as=72.5 pd=500.58 ps=500.58

* cascoded mirror load
xload_diode top_n mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1.5 nf=8 ad=34.8 as=34.8 pd=240.58 ps=240.58
xload_out top_p mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1.5 nf=8 ad=34.8 as=34.8 pd=240.58 ps=240.58
xload_cascode_n mirror pcascode top_n vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=1 nf=20 ad=87 as=87 pd=600.58 ps=600.58
xload_cascode_p stage1 pcascode top_p vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=1 nf=20 ad=87 as=87 pd=600.58 ps=600.58

* output stage
* overdrive near 0.3 V keeps stage1 inside the cascode window from ss cold to ff hot
xdriver out stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58

* miller compensation, cc 0.22 pF, rz 15 kohm
* rz puts the zero near the second pole
xnulling stage1 zero vss sky130_fd_pr__res_high_po w=0.35 l=14
xmiller zero out sky130_fd_pr__cap_mim_m3_1 w=10.34 l=10.34

.ends csa_core
