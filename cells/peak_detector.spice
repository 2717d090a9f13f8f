.subckt peak_detector sh out hold reset vrst vdd vss ib
xloop sh out out out held hold reset vrst vdd vss ib peak_detector_loop
.ends peak_detector
