.subckt peak_detector sh out hold reset vdd vss ib
xloop sh out out out held hold reset vdd vss ib peak_detector_loop
.ends peak_detector
