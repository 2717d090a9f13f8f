.subckt peak_detector_amplifier plus minus out vdd vss nbias pbias n_width=4 n_length=1 p_width=8 p_length=1 tail_n=1 tail_p=1 fold_width=4 fold_length=2 sum_width=16 sum_length=1
* nmos half
xmn_minus out minus tail_n vss sky130_fd_pr__nfet_01v8_lvt w={n_width} l={n_length} ad={n_width*0.29} as={n_width*0.29} pd={2*(n_width+0.29)} ps={2*(n_width+0.29)}
xmn_plus sum plus tail_n vss sky130_fd_pr__nfet_01v8_lvt w={n_width} l={n_length} ad={n_width*0.29} as={n_width*0.29} pd={2*(n_width+0.29)} ps={2*(n_width+0.29)}
xmn_tail tail_n nbias vss vss sky130_fd_pr__nfet_01v8 w={4*tail_n} l={1} ad={4*tail_n*0.29} as={4*tail_n*0.29} pd={2*(4*tail_n+0.29)} ps={2*(4*tail_n+0.29)}

* pmos half
xmp_minus fold_minus minus tail_p vdd sky130_fd_pr__pfet_01v8_lvt w={p_width} l={p_length} ad={p_width*0.29} as={p_width*0.29} pd={2*(p_width+0.29)} ps={2*(p_width+0.29)}
xmp_plus fold_plus plus tail_p vdd sky130_fd_pr__pfet_01v8_lvt w={p_width} l={p_length} ad={p_width*0.29} as={p_width*0.29} pd={2*(p_width+0.29)} ps={2*(p_width+0.29)}
xmp_tail tail_p pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={16*tail_p} l={1} ad={16*tail_p*0.29} as={16*tail_p*0.29} pd={2*(16*tail_p+0.29)} ps={2*(16*tail_p+0.29)}

* pmos half folded by lvt mirrors
* plain nfet diodes left the pmos pair without drain voltage near 0.2 V at ff and 80 C
xmn_fold_minus fold_minus fold_minus vss vss sky130_fd_pr__nfet_01v8_lvt w={fold_width*tail_p} l={fold_length} ad={fold_width*tail_p*0.29} as={fold_width*tail_p*0.29} pd={2*(fold_width*tail_p+0.29)} ps={2*(fold_width*tail_p+0.29)}
xmn_sum_minus sum fold_minus vss vss sky130_fd_pr__nfet_01v8_lvt w={fold_width*tail_p} l={fold_length} ad={fold_width*tail_p*0.29} as={fold_width*tail_p*0.29} pd={2*(fold_width*tail_p+0.29)} ps={2*(fold_width*tail_p+0.29)}
xmn_fold_plus fold_plus fold_plus vss vss sky130_fd_pr__nfet_01v8_lvt w={fold_width*tail_p} l={fold_length} ad={fold_width*tail_p*0.29} as={fold_width*tail_p*0.29} pd={2*(fold_width*tail_p+0.29)} ps={2*(fold_width*tail_p+0.29)}
xmn_out_plus out fold_plus vss vss sky130_fd_pr__nfet_01v8_lvt w={fold_width*tail_p} l={fold_length} ad={fold_width*tail_p*0.29} as={fold_width*tail_p*0.29} pd={2*(fold_width*tail_p+0.29)} ps={2*(fold_width*tail_p+0.29)}

* summing mirror
xmp_sum sum sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w={sum_width*(tail_n+tail_p)/2} l={sum_length} ad={sum_width*(tail_n+tail_p)/2*0.29} as={sum_width*(tail_n+tail_p)/2*0.29} pd={2*(sum_width*(tail_n+tail_p)/2+0.29)} ps={2*(sum_width*(tail_n+tail_p)/2+0.29)}
xmp_out out sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w={sum_width*(tail_n+tail_p)/2} l={sum_length} ad={sum_width*(tail_n+tail_p)/2*0.29} as={sum_width*(tail_n+tail_p)/2*0.29} pd={2*(sum_width*(tail_n+tail_p)/2+0.29)} ps={2*(sum_width*(tail_n+tail_p)/2+0.29)}
.ends peak_detector_amplifier


.subckt peak_detector_loop sh out ret follow held event hold reset vdd vss ib tail_ib
* bias
xmn_bias ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_pbias pbias ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_pbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase latch
* armed is set while event is low, and peak is set by event's rising edge once armed, so an
* event still high when reset falls enters the peak phase only after it falls and rises again
xmp_event_inv eventb event vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_event_inv eventb event vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xarm_set armedb eventb armed vdd vss peak_detector_nor
xarm_clear armed reset armedb vdd vss peak_detector_nor
xpeak_edge set eventb armedb vdd vss peak_detector_nor
xpeak_set peakb set peak vdd vss peak_detector_nor
xpeak_clear peak reset peakb vdd vss peak_detector_nor
* power-up in the follow phase: peak starts low and peakb rises with the supply
* about 35 fF on each side, so that event's falling edge cannot upset the latch; with 9 fF a
* 2 ns time step across that edge left the latch cleared in 2 of 30 samples at tt
xmn_peak_start vss peak vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_peakb_start vdd peakb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* follow phase while neither peak nor hold
xfollow_gate following peak hold vdd vss peak_detector_nor
xmp_following_inv followingb following vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_following_inv followingb following vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold and reset
xrelease release hold reset vdd vss peak_detector_nor
xmp_release_inv releaseb release vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_release_inv releaseb release vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* charger cut-off in the peak phase
* the sense copies the charger current against about 200 nA, well above the comparing
* amplifier's residual of about 70 nA at ff and 80 C. Once cut, the amplifier sleeps, so the
* cut stands until reset.
xmp_sense sense gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_sense sense ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_charging_inv chargingb sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_charging_inv chargingb sense vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_charging charging chargingb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_charging charging chargingb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcut cut peakb charging vdd vss peak_detector_nor
xconnect connect releaseb cut vdd vss peak_detector_nor
xmp_block block connect vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_block block connect vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparing amplifier
* long fold and summing mirrors keep the systematic offset flat across the handover
* the nmos tail sets the charger current near the top of the range, so it is raised to
* 40 uA, where the hold capacitor keeps up with the fastest sh edge at ss and -20 C
* the pmos half alone charges the hold below the handover, and a 2x tail gave it only
* 8 uA at ss and -20 C, so the held value lagged the sh peak by up to 15 mV there
* a 4x tail overshot the baseline after reset by 6 mV more and moved fast_hot trim codes
xcompare ret sh gate vdd vss compare_nbias compare_pbias peak_detector_amplifier n_width=8 n_length=1 p_width=16 p_length=1 tail_n=4 tail_p=3 fold_width=4 fold_length=2 sum_width=8 sum_length=1

* comparing amplifier off once the charger is cut and while hold is high
* with out near full scale its nmos half draws about 50 uA for nothing, which would take the
* channel over its power limit until the hold ends
* each tail takes its bias from a mirror of its own, whose feed current is steered between the
* mirror's diode and a dummy diode, so the feed's drain stays put and no switch charge reaches
* a shared bias line
xidle_gate awake hold cut vdd vss peak_detector_nor
xmp_idle_inv idle awake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_idle_inv idle awake vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* nmos tail bias from the bias block's second 10 uA line, into a diode the size of ib's
* a copy of ib through a local pmos mirror spread the tail current by 12% under mismatch at ss
* and -20 C, against 4% for this line
* the steering switches are wide, so the line sits on the diode as ib_pd does, and they overlap
* at both edges, since a gap between them lifts the line toward vdd
xmp_late_inv awake_late idle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_late_inv awake_late idle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkeep_gate keepb awake awake_late vdd vss peak_detector_nor
xmp_keep_inv keep keepb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_keep_inv keep keepb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xspare_gate spare awake awake_late vdd vss peak_detector_nand
xmn_tail_to_diode tail_ib keep compare_nbias vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_tail_to_dummy tail_ib spare tail_dummy vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_tail_diode compare_nbias compare_nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_tail_dummy tail_dummy tail_dummy vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the pull-down comes on after the diode's switch opens and goes off before it closes
xpull_gate pull keep awake vdd vss peak_detector_nor
xmn_tail_off compare_nbias pull vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pmos tail bias from a copy of ib, at the density of the pbias diode
xcompare_pmirror ib awake idle compare_pbias vdd vss peak_detector_switched_p

* charger
* the series switch sits in the charger source so its channel charge does not land on the hold
* capacitor. It opens for hold and reset only, because opening it while the charger conducts
* empties its node onto the hold capacitor.
* the peak phase cuts the charger at its gate instead, which leaves the diode free to show
* the amplifier's demand to the sense up to the cut
xmp_diode gate gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ l=1 for off current at 80 C
* the gate swings from about 0.6 V to vdd, so its switch is a transmission gate with an lvt pmos
xmn_gate_pass gate connect charger_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_gate_pass gate block charger_gate vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_gate_off charger_gate connect vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_charge held charger_gate supply vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_series supply releaseb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_series_dummy supply release supply vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ takes back the switch's channel charge
xmp_off gate release vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* discharge while following
* about 250 nA, so out follows the baseline's noise down at about 120 mV/us. The sink's gate
* stays on ib and its drain is switched, since a gate switch swapped about 14 fC with ib at
* every phase change. The switch is the smallest device, so its channel charge moves the hold
* capacitor by about 0.1 mV.
xmn_follow_switch held following sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_sink sink ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* follow level raised to the peak phase's
* the charger's gate swings back through its own diode after the sh peak, which carries about
* 5 mV more onto the hold capacitor than the follow phase sees. About 0.9 uA drawn from the gate
* while following makes the amplifier source it, which lifts out by the same amount.
xmn_lift_switch gate following lift vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_lift lift ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold capacitor
xc_hold1 held vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc_hold2 held vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc_hold3 held vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc_hold4 held vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* reset to ground
* the buffer sits 60 to 90 mV above its input near ground, so the hold capacitor must
* reset well below the sh baseline or out stays above it and the loop cannot track it
* the switches take reset through two inverters, since a pin held at 0.2 vdd would open them
* far enough to drain a held peak
xmp_reset_inv resetb reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_reset_inv resetb reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_reset_drive discharge resetb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_reset_drive discharge resetb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_reset_top held discharge reset_mid vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_reset_bottom reset_mid discharge vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output buffer inside the loop
* its lag during the rise adds straight to the held overshoot, hence the raised nmos tail
* the pmos tail runs ahead of the comparing amplifier's, because a slower buffer below
* the handover let the charger run up to 10 mV past the sh peak
xbuffer held follow out vdd vss ib pbias peak_detector_amplifier n_width=10 n_length=0.5 p_width=20 p_length=0.5 tail_n=4.5 tail_p=4 fold_width=4 fold_length=1 sum_width=8 sum_length=0.5
.ends peak_detector_loop


.subckt peak_detector_nor out a b vdd vss
xmp_a middle a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_b out b middle vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_a out a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn_b out b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends peak_detector_nor


.subckt peak_detector_nand out a b vdd vss
xmp_a out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_b out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_a out a middle vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_b middle b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends peak_detector_nand



.subckt peak_detector_switched_p ib enable disable bias vdd vss
* lvt pmos steering switches, since their sources sit near 1 V at a 1.62 V supply
xmn_copy steer ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_to_bias bias disable steer vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_to_dummy dummy enable steer vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_diode bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_dummy dummy dummy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_off bias enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends peak_detector_switched_p
