.subckt tsukra_quad
+ in_1 out_1 event_1 trim3_1 trim2_1 trim1_1 trim0_1 hold_1 reset_1 vth_1
+ in_2 out_2 event_2 trim3_2 trim2_2 trim1_2 trim0_2 hold_2 reset_2 vth_2
+ in_3 out_3 event_3 trim3_3 trim2_3 trim1_3 trim0_3 hold_3 reset_3 vth_3
+ in_4 out_4 event_4 trim3_4 trim2_4 trim1_4 trim0_4 hold_4 reset_4 vth_4
+ vdd vss detector_return

* channels at a 200 um pitch
xchannel_1 in_1 out_1 event_1 trim3_1 trim2_1 trim1_1 trim0_1 hold_1 reset_1 vth_1 vdd_1 vss_1 return_1 tsukra
xchannel_2 in_2 out_2 event_2 trim3_2 trim2_2 trim1_2 trim0_2 hold_2 reset_2 vth_2 vdd_2 vss_2 return_2 tsukra
xchannel_3 in_3 out_3 event_3 trim3_3 trim2_3 trim1_3 trim0_3 hold_3 reset_3 vth_3 vdd_3 vss_3 return_3 tsukra
xchannel_4 in_4 out_4 event_4 trim3_4 trim2_4 trim1_4 trim0_4 hold_4 reset_4 vth_4 vdd_4 vss_4 return_4 tsukra

* rails, pads and decoupling
xrails vdd vss detector_return
+ vdd_1 vss_1 return_1 vdd_2 vss_2 return_2 vdd_3 vss_3 return_3 vdd_4 vss_4 return_4 tsukra_rails
.ends tsukra_quad
