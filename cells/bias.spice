.subckt bias vdd vss ib_csa ib_shaper ib_pd ib_pd_tail ib_comp vin0 vref1 vref2 detector_return

* beta multiplier, 5 uA a branch
* the regular pfet_01v8 needs about 1.2 V of gate drive here, so every pmos in the mirrors is lvt
xmn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2a pbias nbias rsrc vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2b pbias nbias rsrc vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2c pbias nbias rsrc vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2d pbias nbias rsrc vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs rsrc vss vss sky130_fd_pr__res_high_po w=1.41 l=61
xmp3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp4 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
xmsu_pull kick vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmsu_sense kick nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsu_inject pbias kick nbias vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs, 10 uA each
xmo_csa ib_csa pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo_shaper ib_shaper pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo_pd ib_pd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo_pd_tail ib_pd_tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo_comp ib_comp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ib_csa ib_csa vss 5f
cw_ib_shaper ib_shaper vss 5f
cw_ib_pd ib_pd vss 5f
cw_ib_pd_tail ib_pd_tail vss 5f
cw_ib_comp ib_comp vss 5f

* bypass timer
xmt_charge timer pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmt_clear timer kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xct timer vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xmt_inv1p bypass timer vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmt_inv1n bypass timer vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmt_inv2p bypass_b bypass vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmt_inv2n bypass_b bypass vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* reference string, 12 units of 20 kohm
* the string runs at 7.5 uA, above the 50 uA total, because its 60 kohm mid tap must charge 20 pF within the bypass time
xrs1 vdd tap1 vss sky130_fd_pr__res_high_po w=0.69 l=41.5
xrs2 tap1 tap2 vss sky130_fd_pr__res_high_po w=0.69 l=41.5
xrs3 tap2 tap3 vss sky130_fd_pr__res_high_po w=0.69 l=41.5
xrs4 tap3 tap4 vss sky130_fd_pr__res_high_po w=0.69 l=41.5
xrs5 tap4 tap5 vss sky130_fd_pr__res_high_po w=0.69 l=41.5
xrs6 tap5 tap_half vss sky130_fd_pr__res_high_po w=0.69 l=41.5
xrs7 tap_half tap_ref2 vss sky130_fd_pr__res_high_po w=0.69 l=41.5
xrs8 tap_ref2 tap8 vss sky130_fd_pr__res_high_po w=0.69 l=41.5
xrs9 tap8 tap9 vss sky130_fd_pr__res_high_po w=0.69 l=41.5
xrs10 tap9 tap10 vss sky130_fd_pr__res_high_po w=0.69 l=41.5
xrs11 tap10 tap11 vss sky130_fd_pr__res_high_po w=0.69 l=41.5
xrs12 tap11 vss vss sky130_fd_pr__res_high_po w=0.69 l=41.5

* vin0 filter, 1 Mohm and 40 pF
xrf_vin0a tap_half fvin0 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrf_vin0b fvin0 vin0 vss sky130_fd_pr__res_high_po w=0.35 l=500

* filter capacitor to the detectors' return, 22 units of 1.8 pF
* vin0 must follow the detector's ground, not vss, or every vss shift reaches the pair as it
* would a single-ended input. Near the detector's 40 pF the pair's two gates see equal
* capacitance from the tail. The bottom plates face the return pin, which is driven hard.
xcf_vin0_1 vin0 detector_return sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf_vin0_2 vin0 detector_return sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf_vin0_3 vin0 detector_return sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf_vin0_4 vin0 detector_return sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf_vin0_5 vin0 detector_return sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf_vin0_6 vin0 detector_return sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf_vin0_7 vin0 detector_return sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf_vin0_8 vin0 detector_return sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf_vin0_9 vin0 detector_return sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf_vin0_10 vin0 detector_return sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf_vin0_11 vin0 detector_return sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf_vin0_12 vin0 detector_return sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf_vin0_13 vin0 detector_return sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf_vin0_14 vin0 detector_return sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf_vin0_15 vin0 detector_return sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf_vin0_16 vin0 detector_return sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf_vin0_17 vin0 detector_return sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf_vin0_18 vin0 detector_return sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf_vin0_19 vin0 detector_return sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf_vin0_20 vin0 detector_return sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf_vin0_21 vin0 detector_return sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf_vin0_22 vin0 detector_return sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cw_detector_return detector_return vss 250f
xmb_vin0n tap_half bypass vin0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb_vin0p tap_half bypass_b vin0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vref1 filter
* vref1 and vref2 reach the output at less than 1.3 times the preamp output noise gain of 220, so their filters use 2.8 pF instead of 17 pF
xrf_vref1a tap_half fvref1 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrf_vref1b fvref1 vref1 vss sky130_fd_pr__res_high_po w=0.35 l=500
xcf_vref1 vss vref1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=10 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmb_vref1n tap_half bypass vref1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb_vref1p tap_half bypass_b vref1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vref2 filter
xrf_vref2a tap_ref2 fvref2 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrf_vref2b fvref2 vref2 vss sky130_fd_pr__res_high_po w=0.35 l=500
xcf_vref2 vss vref2 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=10 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmb_vref2n tap_ref2 bypass vref2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb_vref2p tap_ref2 bypass_b vref2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bias
