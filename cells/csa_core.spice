.subckt csa_core inn inp out vdd vss ib

* bias mirror, 10 uA in
* the tail runs at 400 uA, not 300 uA, because the pair's white noise sets the noise charge at fast_hot.
xbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bias filter, 1 Mohm and about 30 pF
* the tail mirrors the bias current 47 times, so the diode's and the bias block's noise is
* filtered off the mirror gates, where it would otherwise set a third of the noise charge
xquiet_1 ib quiet_mid vss sky130_fd_pr__res_high_po w=0.35 l=500
xquiet_2 quiet_mid quiet vss sky130_fd_pr__res_high_po w=0.35 l=500
xquiet_cap vss quiet vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=10 m=18 ad=5.8 as=5.8 pd=40.58 ps=40.58

xtail tail quiet vss vss sky130_fd_pr__nfet_01v8 w=400 l=1 nf=40 ad=116 as=116 pd=800.58 ps=800.58
xsink out quiet vss vss sky130_fd_pr__nfet_01v8 w=72 l=1 nf=2 ad=20.88 as=20.88 pd=144.58 ps=144.58
xbias_leg pcascode quiet vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* cascode gate biases
* the pmos cascode bias drops across its own resistor, so the load keeps its drain-source voltage as the degeneration moves with the resistor corner.
* 67 um shares the load's headroom with its cascode, which is thinnest at ff, 80 C and 1.98 V. A longer resistor starves the cascode there, a shorter one the load at ss and 1.62 V.
xdegen_bias vdd degen_bias vss sky130_fd_pr__res_high_po w=0.35 l=67
xpcascode pcascode pcascode degen_bias vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsource ncascode pcascode degen_bias vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the nmos cascode gate rides on the tail node, so the pair keeps its drain-source voltage as vin0 follows vdd.
xncascode ncascode ncascode tail vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input pair, two halves a side for abba
* weak inversion, about 5 mS a side at tt
* lvt devices, because a plain nfet_01v8 pair leaves the tail without headroom at 1.62 V, ss and -20 C.
xinn_a drain_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.5 nf=100 ad=290 as=290 pd=2000.58 ps=2000.58
xinp_a drain_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.5 nf=100 ad=290 as=290 pd=2000.58 ps=2000.58
xinp_b drain_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.5 nf=100 ad=290 as=290 pd=2000.58 ps=2000.58
xinn_b drain_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.5 nf=100 ad=290 as=290 pd=2000.58 ps=2000.58

* nmos cascodes
* both stage-1 branches are cascoded, because the 200 kohm shaper load caps stage 2 near 27 dB.
xcascode_n mirror ncascode drain_n vss sky130_fd_pr__nfet_01v8_lvt w=220 l=0.5 nf=22 ad=63.8 as=63.8 pd=440.58 ps=440.58
xcascode_p stage1 ncascode drain_p vss sky130_fd_pr__nfet_01v8_lvt w=220 l=0.5 nf=22 ad=63.8 as=63.8 pd=440.58 ps=440.58

* degenerated cascoded mirror load
* about 1 kohm under each load device cuts the load's noise to a tenth of the total for 0.22 V of headroom.
xdegen_n vdd degen_n vss sky130_fd_pr__res_high_po w=1.41 l=3
xdegen_p vdd degen_p vss sky130_fd_pr__res_high_po w=1.41 l=3
xload_diode top_n mirror degen_n vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=16 ad=69.6 as=69.6 pd=480.58 ps=480.58
xload_out top_p mirror degen_p vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=16 ad=69.6 as=69.6 pd=480.58 ps=480.58
xload_cascode_n mirror pcascode top_n vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=20 ad=116 as=116 pd=800.58 ps=800.58
xload_cascode_p stage1 pcascode top_p vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=20 ad=116 as=116 pd=800.58 ps=800.58

* output stage
* overdrive near 0.5 V at ff hot keeps stage1 below the load cascode's saturation edge
* the length keeps 86 dB open loop at ff, 80 C and 1.62 V, and the width follows the 72 uA sink
xdriver out stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 nf=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* miller compensation, cc 0.24 pF, rz about 33 kohm
* rz puts the zero near twice the loop crossover, for phase margin with a 36 pF detector at ff and 80 C
xnulling stage1 zero vss sky130_fd_pr__res_high_po w=0.35 l=32
xmiller zero out sky130_fd_pr__cap_mim_m3_1 w=10.9 l=10.9

.ends csa_core
