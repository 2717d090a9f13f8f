.subckt tsukra in out event trim3 trim2 trim1 trim0 hold reset vth vdd vss detector_return
xbias vdd vss ib_csa ib_shaper ib_pd ib_pd_tail ib_comp vin0 vref1 vref2 detector_return bias
xcsa in outa vin0 vdd vss ib_csa csa
xshaper outa sh trim3 trim2 trim1 trim0 vref1 vref2 vdd vss ib_shaper shaper
xpeak sh out event hold reset vdd vss ib_pd ib_pd_tail peak_detector
xcomparator sh vth event vdd vss ib_comp comparator

* estimated wire loads between blocks
cw_outa outa vss 20f
cw_sh sh vss 30f
cw_vin0 vin0 vss 15f
cw_vref1 vref1 vss 15f
cw_vref2 vref2 vss 15f
cw_ib_csa ib_csa vss 10f
cw_ib_shaper ib_shaper vss 10f
cw_ib_pd ib_pd vss 10f
cw_ib_pd_tail ib_pd_tail vss 10f
cw_ib_comp ib_comp vss 10f
.ends
