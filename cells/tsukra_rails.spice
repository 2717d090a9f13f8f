.subckt tsukra_rails vdd vss detector_return
+ vdd_1 vss_1 return_1 vdd_2 vss_2 return_2 vdd_3 vss_3 return_3 vdd_4 vss_4 return_4

* rails, 20 um of metal3 or metal4 at 47 mohm/sq
* a vss shift at a channel's tap reaches its sh through vref1 and vref2, which are filtered to
* vss. At tt a neighbour's 320 fC moved a quiet sh by 1.6 mV this way with 10 um rails, and by
* 0.9 mV with 20 um.
* the pads sit at the middle of the row, between channels 2 and 3, so no tap is more than 1.5
* pitches from its pad and all four share only the 50 um strap to the pad.
rvdd_pad vdd vdd_middle 0.12
rvdd_23a vdd_middle vdd_2 0.235
rvdd_23b vdd_middle vdd_3 0.235
rvdd_12 vdd_1 vdd_2 0.47
rvdd_34 vdd_3 vdd_4 0.47

rvss_pad vss vss_middle 0.12
rvss_23a vss_middle vss_2 0.235
rvss_23b vss_middle vss_3 0.235
rvss_12 vss_1 vss_2 0.47
rvss_34 vss_3 vss_4 0.47

* detector_return carries no dc current but keeps the same width, because any drop along it
* moves vin0 against the detector
rreturn_pad detector_return return_middle 0.12
rreturn_23a return_middle return_2 0.235
rreturn_23b return_middle return_3 0.235
rreturn_12 return_1 return_2 0.47
rreturn_34 return_3 return_4 0.47

* rail capacitance to the substrate, 200 um of each rail a channel
cw_vdd_1 vdd_1 vss_1 80f
cw_vdd_2 vdd_2 vss_2 80f
cw_vdd_3 vdd_3 vss_3 80f
cw_vdd_4 vdd_4 vss_4 80f
cw_return_1 return_1 vss_1 80f
cw_return_2 return_2 vss_2 80f
cw_return_3 return_3 vss_3 80f
cw_return_4 return_4 vss_4 80f

* decoupling, 20 units of 1.8 pF a channel
* the bond wires ring at each edge of a neighbour's event and peak phase. At tt 36 pF a channel
* holds that to about 1.4 mV at a quiet sh, against 2.3 mV with 18 pF and 3.5 mV with 9 pF.
xdecoupling_1 vdd_1 vss_1 tsukra_decoupling
xdecoupling_2 vdd_2 vss_2 tsukra_decoupling
xdecoupling_3 vdd_3 vss_3 tsukra_decoupling
xdecoupling_4 vdd_4 vss_4 tsukra_decoupling
.ends tsukra_rails


.subckt tsukra_decoupling vdd vss
xunit_1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_6 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_7 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_8 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_9 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_10 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_11 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_12 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_13 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_14 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_15 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_16 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_17 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_18 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_19 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit_20 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends tsukra_decoupling
