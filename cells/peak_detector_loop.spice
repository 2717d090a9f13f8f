.subckt peak_detector_amplifier plus minus out vdd vss nbias pbias n_width=4 n_length=1 p_width=8 p_length=1 tail_n=1 tail_p=1 fold_width=4 fold_length=2 sum_width=16 sum_length=1
* nmos half
xmn_minus out minus tail_n vss sky130_fd_pr__nfet_01v8_lvt w={n_width} l={n_length} ad={n_width*0.29} as={n_width*0.29} pd={2*(n_width+0.29)} ps={2*(n_width+0.29)}
xmn_plus sum plus tail_n vss sky130_fd_pr__nfet_01v8_lvt w={n_width} l={n_length} ad={n_width*0.29} as={n_width*0.29} pd={2*(n_width+0.29)} ps={2*(n_width+0.29)}
xmn_tail tail_n nbias vss vss sky130_fd_pr__nfet_01v8 w={4*tail_n} l={1} ad={4*tail_n*0.29} as={4*tail_n*0.29} pd={2*(4*tail_n+0.29)} ps={2*(4*tail_n+0.29)}

* pmos half
xmp_minus fold_minus minus tail_p vdd sky130_fd_pr__pfet_01v8_lvt w={p_width} l={p_length} ad={p_width*0.29} as={p_width*0.29} pd={2*(p_width+0.29)} ps={2*(p_width+0.29)}
xmp_plus fold_plus plus tail_p vdd sky130_fd_pr__pfet_01v8_lvt w={p_width} l={p_length} ad={p_width*0.29} as={p_width*0.29} pd={2*(p_width+0.29)} ps={2*(p_width+0.29)}
xmp_tail tail_p pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={16*tail_p} l={1} ad={16*tail_p*0.29} as={16*tail_p*0.29} pd={2*(16*tail_p+0.29)} ps={2*(16*tail_p+0.29)}

* pmos half folded by lvt mirrors
* plain nfet diodes left the pmos pair without drain voltage near 0.2 V at ff and 80 C
xmn_fold_minus fold_minus fold_minus vss vss sky130_fd_pr__nfet_01v8_lvt w={fold_width*tail_p} l={fold_length} ad={fold_width*tail_p*0.29} as={fold_width*tail_p*0.29} pd={2*(fold_width*tail_p+0.29)} ps={2*(fold_width*tail_p+0.29)}
xmn_sum_minus sum fold_minus vss vss sky130_fd_pr__nfet_01v8_lvt w={fold_width*tail_p} l={fold_length} ad={fold_width*tail_p*0.29} as={fold_width*tail_p*0.29} pd={2*(fold_width*tail_p+0.29)} ps={2*(fold_width*tail_p+0.29)}
xmn_fold_plus fold_plus fold_plus vss vss sky130_fd_pr__nfet_01v8_lvt w={fold_width*tail_p} l={fold_length} ad={fold_width*tail_p*0.29} as={fold_width*tail_p*0.29} pd={2*(fold_width*tail_p+0.29)} ps={2*(fold_width*tail_p+0.29)}
xmn_out_plus out fold_plus vss vss sky130_fd_pr__nfet_01v8_lvt w={fold_width*tail_p} l={fold_length} ad={fold_width*tail_p*0.29} as={fold_width*tail_p*0.29} pd={2*(fold_width*tail_p+0.29)} ps={2*(fold_width*tail_p+0.29)}

* summing mirror
xmp_sum sum sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w={sum_width*(tail_n+tail_p)/2} l={sum_length} ad={sum_width*(tail_n+tail_p)/2*0.29} as={sum_width*(tail_n+tail_p)/2*0.29} pd={2*(sum_width*(tail_n+tail_p)/2+0.29)} ps={2*(sum_width*(tail_n+tail_p)/2+0.29)}
xmp_out out sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w={sum_width*(tail_n+tail_p)/2} l={sum_length} ad={sum_width*(tail_n+tail_p)/2*0.29} as={sum_width*(tail_n+tail_p)/2*0.29} pd={2*(sum_width*(tail_n+tail_p)/2+0.29)} ps={2*(sum_width*(tail_n+tail_p)/2+0.29)}
.ends peak_detector_amplifier


.subckt peak_detector_loop sh out ret follow held event hold reset vdd vss ib
* bias
xmn_bias ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_pbias pbias ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_pbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* release when neither hold nor reset
xmp_nor_hold nor_mid hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_nor_reset release reset nor_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_nor_hold release hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_nor_reset release reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_block block release vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_block block release vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparing amplifier
* long fold and summing mirrors keep the systematic offset flat across the handover
* the nmos tail sets the charger current near the top of the range, so it is raised to
* 40 uA, where the hold capacitor keeps up with the fastest sh edge at ss and -20 C
* the pmos half alone charges the hold below the handover, and a 2x tail gave it only
* 8 uA at ss and -20 C, so the held value lagged the sh peak by up to 15 mV there
* a 4x tail overshot the baseline after reset by 6 mV more and moved fast_hot trim codes
xcompare ret sh gate vdd vss ib pbias peak_detector_amplifier n_width=8 n_length=1 p_width=16 p_length=1 tail_n=4 tail_p=3 fold_width=4 fold_length=2 sum_width=8 sum_length=1

* charger
* the series switch sits in the charger source so its channel charge does not land on the hold capacitor
xmp_diode gate gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ l=1 for off current at 80 C
xmp_charge held gate supply vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_series supply block vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_off gate release vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold capacitor
xc_hold1 held vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc_hold2 held vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc_hold3 held vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc_hold4 held vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* reset to ground
* the buffer sits 60 to 90 mV above its input near ground, so the hold capacitor must
* reset well below the sh baseline or out stays above it and the loop cannot track it
xmn_reset_top held reset reset_mid vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_reset_bottom reset_mid reset vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output buffer inside the loop
* its lag during the rise adds straight to the held overshoot, hence the raised nmos tail
* the pmos tail runs ahead of the comparing amplifier's, because a slower buffer below
* the handover let the charger run up to 10 mV past the sh peak
xbuffer held follow out vdd vss ib pbias peak_detector_amplifier n_width=10 n_length=0.5 p_width=20 p_length=0.5 tail_n=4.5 tail_p=4 fold_width=4 fold_length=1 sum_width=8 sum_length=0.5
.ends peak_detector_loop
