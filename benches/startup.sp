tsukra start-up
.include benches/fixture.spice
.include cells/csa.spice
.include cells/shaper.spice
.include cells/peak_detector.spice
.param code=8 cdet=40p ramp=1u
* gear integration: the trapezoidal rule rang by 1.5 uA from step to step in the bias meter of
* the detector, through the nodes of its sleeping amplifier, when an event at power-up left it in
* the peak phase
.option method=gear

vdd vdd 0 pwl(0 0 {ramp} {vdd})
xpins trim3 trim2 trim1 trim0 0 trim_pins code={code} level={vdd}
vreset reset_source 0 0
rreset reset_source reset 1k
vhold hold_source 0 0
rhold hold_source hold 1k
vvth vth_source 0 {0.45*vdd}
rvth vth_source vth 1k
xdetector in 0 detector cdet={cdet}

* the channel is wired here block by block, so each bias current passes an ammeter
xbias vdd 0 ib_csa ib_shaper ib_pd ib_pd_tail ib_comp vin0 vref1 vref2 0 bias
vmeter_csa ib_csa csa_ib 0
vmeter_shaper ib_shaper shaper_ib 0
vmeter_pd ib_pd pd_ib 0
xcsa in outa vin0 vdd 0 csa_ib csa
xshaper outa sh trim3 trim2 trim1 trim0 vref1 vref2 vdd 0 shaper_ib shaper
* the detector steers its tail line between two diodes at each phase change, so that line's
* current steps for a moment and is no measure of the bias block
xpeak sh out event hold reset vdd 0 pd_ib ib_pd_tail peak_detector
* the comparator's hysteresis switches a current at its bias pin, so its input
* current is no measure of the bias block
xcomparator sh vth event vdd 0 ib_comp comparator
xsar out vdd 0 sar_load
xgate event vdd 0 gate_load

* settling is the last time a signal stood outside its band, less the end of the ramp
.control
save i(vmeter_csa) i(vmeter_shaper) i(vmeter_pd) v(vin0) v(vref1) v(vref2)
let worst_bias = 0
let worst_reference = 0
foreach ramp_s 1e-6 1e-3
  alterparam ramp = $ramp_s
  reset
  let stop = 1.15 * $ramp_s + 40e-6
  tran 10n $&stop 0 20n
  let ramp_end = $ramp_s
  foreach meter vmeter_csa vmeter_shaper vmeter_pd
    let current = i($meter)
    let final = current[length(current) - 1]
    let outside = abs(current - final) gt (0.02 * abs(final))
    let settle = vecmax(time * outside) - ramp_end
    if settle gt worst_bias
      let worst_bias = settle
    end
  end
  foreach reference vin0 vref1 vref2
    let level = v($reference)
    let final = level[length(level) - 1]
    let outside = abs(level - final) gt 1m
    let settle = vecmax(time * outside) - ramp_end
    if settle gt worst_reference
      let worst_reference = settle
    end
  end
  destroy all
end
let settle_us = worst_bias * 1e6
let ref_settle_us = worst_reference * 1e6
echo "settle_us = $&settle_us"
echo "ref_settle_us = $&ref_settle_us"
.endc
.end
