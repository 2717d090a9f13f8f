.subckt peak_detector_amplifier plus minus out vdd vss nbias pbias pair_width=20 pair_length=1 tail=1
* nmos half
xmn_minus out minus tail_n vss sky130_fd_pr__nfet_01v8_lvt w={pair_width} l={pair_length} ad={pair_width*0.29} as={pair_width*0.29} pd={2*(pair_width+0.29)} ps={2*(pair_width+0.29)}
xmn_plus sum plus tail_n vss sky130_fd_pr__nfet_01v8_lvt w={pair_width} l={pair_length} ad={pair_width*0.29} as={pair_width*0.29} pd={2*(pair_width+0.29)} ps={2*(pair_width+0.29)}
xmn_tail tail_n nbias vss vss sky130_fd_pr__nfet_01v8 w={4*tail} l=1 ad={4*tail*0.29} as={4*tail*0.29} pd={2*(4*tail+0.29)} ps={2*(4*tail+0.29)}

* pmos half
xmp_minus fold_minus minus tail_p vdd sky130_fd_pr__pfet_01v8_lvt w={pair_width} l={pair_length} ad={pair_width*0.29} as={pair_width*0.29} pd={2*(pair_width+0.29)} ps={2*(pair_width+0.29)}
xmp_plus fold_plus plus tail_p vdd sky130_fd_pr__pfet_01v8_lvt w={pair_width} l={pair_length} ad={pair_width*0.29} as={pair_width*0.29} pd={2*(pair_width+0.29)} ps={2*(pair_width+0.29)}
xmp_tail tail_p pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={16*tail} l=1 ad={16*tail*0.29} as={16*tail*0.29} pd={2*(16*tail+0.29)} ps={2*(16*tail+0.29)}

* pmos half folded by mirrors
xmn_fold_minus fold_minus fold_minus vss vss sky130_fd_pr__nfet_01v8 w={4*tail} l=2 ad={4*tail*0.29} as={4*tail*0.29} pd={2*(4*tail+0.29)} ps={2*(4*tail+0.29)}
xmn_sum_minus sum fold_minus vss vss sky130_fd_pr__nfet_01v8 w={4*tail} l=2 ad={4*tail*0.29} as={4*tail*0.29} pd={2*(4*tail+0.29)} ps={2*(4*tail+0.29)}
xmn_fold_plus fold_plus fold_plus vss vss sky130_fd_pr__nfet_01v8 w={4*tail} l=2 ad={4*tail*0.29} as={4*tail*0.29} pd={2*(4*tail+0.29)} ps={2*(4*tail+0.29)}
xmn_out_plus out fold_plus vss vss sky130_fd_pr__nfet_01v8 w={4*tail} l=2 ad={4*tail*0.29} as={4*tail*0.29} pd={2*(4*tail+0.29)} ps={2*(4*tail+0.29)}

* summing mirror
xmp_sum sum sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w={16*tail} l=1 ad={16*tail*0.29} as={16*tail*0.29} pd={2*(16*tail+0.29)} ps={2*(16*tail+0.29)}
xmp_out out sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w={16*tail} l=1 ad={16*tail*0.29} as={16*tail*0.29} pd={2*(16*tail+0.29)} ps={2*(16*tail+0.29)}
.ends peak_detector_amplifier


.subckt peak_detector_loop sh out ret follow release reset vrst vdd vss nbias pbias
* comparing amplifier
xcompare ret sh gate vdd vss nbias pbias peak_detector_amplifier pair_width=20 pair_length=1 tail=1

* charger mirror
* plain pfet_01v8 needs about 1.3 V of gate drive here, so the mirrors and tails are lvt
xmp_diode gate gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp_charge charge gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp_series held block charge vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ stacked for hold leakage

* charger off in hold and reset
xmp_off gate release vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_block block release vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_block block release vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold capacitor
xc_hold1 held vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc_hold2 held vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc_hold3 held vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc_hold4 held vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* reset switch
xmn_reset_top held reset reset_mid vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_reset_bottom reset_mid reset vrst vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output buffer
xbuffer held follow out vdd vss nbias pbias peak_detector_amplifier pair_width=10 pair_length=0.5 tail=2
.ends peak_detector_loop

.subckt peak_detector sh out hold reset vrst vdd vss ib
* bias
xmn_bias ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_pbias pbias ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_pbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* release when neither hold nor reset
xmp_nor_hold nor_mid hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_nor_reset release reset nor_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_nor_hold release hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_nor_reset release reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xloop sh out out out release reset vrst vdd vss ib pbias peak_detector_loop
.ends peak_detector
