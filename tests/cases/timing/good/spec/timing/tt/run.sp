* run at ss, 1.62 V, -20 C, res high, cap high
.param vdd=1.62
.param code=14 cdet=40p charge=16
