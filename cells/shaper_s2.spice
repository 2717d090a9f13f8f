.subckt shaper_amp_p inn inp out vdd vss nbias

* pmos bias from the nmos mirror
xm_pref pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_pdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos lvt pair, 6 uA a side
* the pair is this large because lvt pmos matches worst in the kit, and the standard pmos has no headroom at vref2
xm_tail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_inp first inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=140 l=1 ad=40.6 as=40.6 pd=280.58 ps=280.58
xm_inn load inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=140 l=1 ad=40.6 as=40.6 pd=280.58 ps=280.58
* long loads, low gm against the pair
xm_loadd load load vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm_load first load vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* output stage, 36 uA
* 58 uA in all, with the bias branch, keeps the loop's delay near 3 ns at ss and -20 C
* the drive stays short for speed, unlike the loads, and that costs under 1 mV of systematic offset
xm_drive out first vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_source out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=18 ad=0.58 as=0.58 pd=4.58 ps=4.58

* miller compensation
xr_zero first comp vss sky130_fd_pr__res_high_po w=1.41 l=15
xc_comp comp out sky130_fd_pr__cap_mim_m3_1 w=9 l=9

.ends shaper_amp_p

.subckt shaper_s2 in out ret vref select3 select2 select1 select0 vdd vss nbias

* r3, fixed part then binary trim segments toward the summing node
* 69.98 kohm fixed and steps of 2.06 kohm, contact heads included, put slow_cold, tt and fast_hot
* within 0.04 mV/fC of 25 mV/fC at codes 14, 8 and 1, about half a step from either flip point
xr3 in r3_8 vss sky130_fd_pr__res_high_po w=0.69 l=147.3
xr3_8 r3_8 r3_4 vss sky130_fd_pr__res_high_po w=0.69 l=33.83
xr3_4 r3_4 r3_2 vss sky130_fd_pr__res_high_po w=0.69 l=16.36
xr3_2 r3_2 r3_1 vss sky130_fd_pr__res_high_po w=0.69 l=7.62
xr3_1 r3_1 sum vss sky130_fd_pr__res_high_po w=0.69 l=3.25

* trim switches, closed for a high trim bit
xs3 r3_8 select3 r3_4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs2 r3_4 select2 r3_2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1 r3_2 select1 r3_1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs0 r3_1 select0 sum vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* c4, 4 units
xc4_1 ret sum sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc4_2 ret sum sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc4_3 ret sum sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc4_4 ret sum sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6

* r4, 4 x 71.5 kohm, scaled with r2
xr4_1 ret r4a vss sky130_fd_pr__res_high_po w=0.69 l=150.6
xr4_2 r4a r4b vss sky130_fd_pr__res_high_po w=0.69 l=150.6
xr4_3 r4b r4c vss sky130_fd_pr__res_high_po w=0.69 l=150.6
xr4_4 r4c sum vss sky130_fd_pr__res_high_po w=0.69 l=150.6

xamp sum vref out vdd vss nbias shaper_amp_p

.ends shaper_s2
