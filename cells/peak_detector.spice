.subckt peak_detector sh out event hold reset vdd vss ib tail_ib
xloop sh out out out held event hold reset vdd vss ib tail_ib peak_detector_loop
.ends peak_detector
