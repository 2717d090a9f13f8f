.subckt bond_wire board pad substrate
* 1 nH/mm over 2 mm, and 46 mohm/mm of 1 mil gold
lwire board pad_wire 2n
rwire pad_wire pad 0.1
cpad pad substrate 1p
.ends

.subckt board supply vdd_pad vss_pad return_pad ground
vsupply supply ground {vdd}
cdecouple supply ground 100n

* a pad's capacitance is to the die's substrate, which is vss
xvdd_wire supply vdd_pad vss_pad bond_wire
xvss_wire ground vss_pad vss_pad bond_wire
xreturn_wire ground return_pad vss_pad bond_wire
.ends

* cint couples neighbouring pads, and stays near zero in the channel's rows, so the sensor's own
* crosstalk stays out of them
.subckt sensor in_1 in_2 in_3 in_4 ground cdet=40p cint=1e-21
xdetector_1 in_1 ground detector cdet={cdet}
xdetector_2 in_2 ground detector cdet={cdet}
xdetector_3 in_3 ground detector cdet={cdet}
xdetector_4 in_4 ground detector cdet={cdet}
cpads_12 in_1 in_2 {cint}
cpads_23 in_2 in_3 {cint}
cpads_34 in_3 in_4 {cint}
.ends
