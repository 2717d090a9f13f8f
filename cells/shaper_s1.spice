.subckt shaper_amp_n inn inp out vdd vss nbias

* standard-vt pair, 8 uA a side
* the standard nfet is used because it matches better than lvt for its area
xm_tail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_inp first inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm_inn load inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* long loads, low gm against the pair
xm_loadd load load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_load first load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage, 36 uA
* the drive has the loads' length and 4.5 times their width, so the systematic offset stays near zero at every corner
* 52 uA in all holds the loop's share of the peaking time near 3 ns at ss and -20 C
xm_drive out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xm_sink out nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=18 ad=1.16 as=1.16 pd=8.58 ps=8.58

* miller compensation
xr_zero first comp vss sky130_fd_pr__res_high_po w=1.41 l=60
xc_comp comp out sky130_fd_pr__cap_mim_m3_1 w=8 l=8

.ends shaper_amp_n

.subckt shaper_s1 in out ret vref vdd vss nbias

* bias diode for both stages
* wide mirror, so the s1 sink stays linear down to 0.15 V
xm_bias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* c1, 15 units of 66 fF
xc1_1 in sum sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc1_2 in sum sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc1_3 in sum sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc1_4 in sum sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc1_5 in sum sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc1_6 in sum sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc1_7 in sum sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc1_8 in sum sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc1_9 in sum sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc1_10 in sum sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc1_11 in sum sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc1_12 in sum sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc1_13 in sum sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc1_14 in sum sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc1_15 in sum sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6

* pole-zero resistor, r_pz c1 = rf cf
xr_pz1 in pz vss sky130_fd_pr__res_high_po w=0.69 l=212.2
xr_pz2 pz sum vss sky130_fd_pr__res_high_po w=0.69 l=212.2

* c2, 4 units
xc2_1 ret sum sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc2_2 ret sum sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc2_3 ret sum sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc2_4 ret sum sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6

* r2, 4 x 71.5 kohm
* r2 c2 and r4 c4 near 75 ns at tt centre the peaking time between its limits at slow_cold and fast_hot
xr2_1 ret r2a vss sky130_fd_pr__res_high_po w=0.69 l=150.6
xr2_2 r2a r2b vss sky130_fd_pr__res_high_po w=0.69 l=150.6
xr2_3 r2b r2c vss sky130_fd_pr__res_high_po w=0.69 l=150.6
xr2_4 r2c sum vss sky130_fd_pr__res_high_po w=0.69 l=150.6

xamp sum vref out vdd vss nbias shaper_amp_n

.ends shaper_s1
