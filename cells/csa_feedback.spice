.subckt csa_feedback in out vdd vss

* cf, four 50 fF units
xcf_1 in out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf_2 in out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf_3 in out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf_4 in out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* rf, four 250 kohm segments
xrf_1 in rf_1 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrf_2 rf_1 rf_2 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrf_3 rf_2 rf_3 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrf_4 rf_3 out vss sky130_fd_pr__res_high_po w=0.35 l=250

.ends csa_feedback
