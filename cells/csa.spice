.subckt csa in out vin0 vdd vss ib
xcore in vin0 out vdd vss ib csa_core
xfeedback in out vdd vss csa_feedback
.ends csa
