.subckt peak_detector sh out event hold reset vdd vss ib
xloop sh out out out held event hold reset vdd vss ib peak_detector_loop
.ends peak_detector
