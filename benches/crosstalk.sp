tsukra crosstalk between four channels on shared rails
.include benches/fixture.spice
.include benches/package.spice
.include cells/csa.spice
.include cells/shaper.spice
.include cells/peak_detector.spice
.include cells/tsukra.spice
.include cells/tsukra_rails.spice
.include cells/tsukra_quad.spice
.param code=8 cdet=40p cint=1e-21 first=0 second=0 third=0 alone=16
.param above_1=75m above_2=75m above_3=75m above_4=75m

xboard supply vdd vss detector_return 0 board
xsensor in_1 in_2 in_3 in_4 0 sensor cdet={cdet} cint={cint}
xquad
+ in_1 out_1 event_1 trim3_1 trim2_1 trim1_1 trim0_1 hold_1 reset_1 vth_1
+ in_2 out_2 event_2 trim3_2 trim2_2 trim1_2 trim0_2 hold_2 reset_2 vth_2
+ in_3 out_3 event_3 trim3_3 trim2_3 trim1_3 trim0_3 hold_3 reset_3 vth_3
+ in_4 out_4 event_4 trim3_4 trim2_4 trim1_4 trim0_4 hold_4 reset_4 vth_4
+ vdd vss detector_return tsukra_quad

* a charge every 2 us, held 600 ns after it starts and reset 1 us after it for 300 ns as in use
* every channel is held and reset with the others, so the SAR reads the quiet ones as well
vreset reset_source 0 pwl(0 {vdd} 300n {vdd} 301n 0
+ 2u 0 2.001u {vdd} 2.3u {vdd} 2.301u 0 4u 0 4.001u {vdd} 4.3u {vdd} 4.301u 0
+ 6u 0 6.001u {vdd} 6.3u {vdd} 6.301u 0)
vhold hold_source 0 pwl(0 0 1.6u 0 1.601u {vdd} 2u {vdd} 2.001u 0
+ 3.6u 0 3.601u {vdd} 4u {vdd} 4.001u 0 5.6u 0 5.601u {vdd} 6u {vdd} 6.001u 0
+ 7.6u 0 7.601u {vdd})
vtrack track 0 pwl(0 1 0.95u 1 0.951u 0 2.302u 0 2.303u 1 2.95u 1 2.951u 0
+ 4.302u 0 4.303u 1 4.95u 1 4.951u 0 6.302u 0 6.303u 1 6.95u 1 6.951u 0)

* aggressors 1 to 3 at 1 us, channel 2's overload at 3 us, all four at 5 us, and in the first
* run each channel alone in turn
iq_first_1 in_1 0 pulse(0 {first*1e-15/50e-9} 1u 1n 1n 49n 100u)
iq_first_2 in_2 0 pulse(0 {first*1e-15/50e-9} 1u 1n 1n 49n 100u)
iq_first_3 in_3 0 pulse(0 {first*1e-15/50e-9} 1u 1n 1n 49n 100u)
iq_second_2 in_2 0 pulse(0 {second*1e-15/50e-9} 3u 1n 1n 49n 100u)
iq_third_1 in_1 0 pulse(0 {third*1e-15/50e-9} 5u 1n 1n 49n 100u)
iq_third_2 in_2 0 pulse(0 {third*1e-15/50e-9} 5u 1n 1n 49n 100u)
iq_third_3 in_3 0 pulse(0 {third*1e-15/50e-9} 5u 1n 1n 49n 100u)
iq_third_4 in_4 0 pulse(0 {third*1e-15/50e-9} 5u 1n 1n 49n 100u)
iq_alone_1 in_1 0 pulse(0 {alone*1e-15/50e-9} 1u 1n 1n 49n 100u)
iq_alone_2 in_2 0 pulse(0 {alone*1e-15/50e-9} 3u 1n 1n 49n 100u)
iq_alone_3 in_3 0 pulse(0 {alone*1e-15/50e-9} 5u 1n 1n 49n 100u)
iq_alone_4 in_4 0 pulse(0 {alone*1e-15/50e-9} 7u 1n 1n 49n 100u)

* each channel's own pins, with its loads and threshold on its own taps of the rails
xpins_1 trim3_1 trim2_1 trim1_1 trim0_1 0 trim_pins code={code} level={vdd}
xpins_2 trim3_2 trim2_2 trim1_2 trim0_2 0 trim_pins code={code} level={vdd}
xpins_3 trim3_3 trim2_3 trim1_3 trim0_3 0 trim_pins code={code} level={vdd}
xpins_4 trim3_4 trim2_4 trim1_4 trim0_4 0 trim_pins code={code} level={vdd}
rhold_1 hold_source hold_1 1k
rhold_2 hold_source hold_2 1k
rhold_3 hold_source hold_3 1k
rhold_4 hold_source hold_4 1k
rreset_1 reset_source reset_1 1k
rreset_2 reset_source reset_2 1k
rreset_3 reset_source reset_3 1k
rreset_4 reset_source reset_4 1k
xsar_1 out_1 xquad.vdd_1 xquad.vss_1 sar_load
xsar_2 out_2 xquad.vdd_2 xquad.vss_2 sar_load
xsar_3 out_3 xquad.vdd_3 xquad.vss_3 sar_load
xsar_4 out_4 xquad.vdd_4 xquad.vss_4 sar_load
xgate_1 event_1 xquad.vdd_1 xquad.vss_1 gate_load
xgate_2 event_2 xquad.vdd_2 xquad.vss_2 gate_load
xgate_3 event_3 xquad.vdd_3 xquad.vss_3 gate_load
xgate_4 event_4 xquad.vdd_4 xquad.vss_4 gate_load
xthreshold_1 vth_1 xquad.xchannel_1.sh track xquad.vss_1 threshold_source above={above_1}
xthreshold_2 vth_2 xquad.xchannel_2.sh track xquad.vss_2 threshold_source above={above_2}
xthreshold_3 vth_3 xquad.xchannel_3.sh track xquad.vss_3 threshold_source above={above_3}
xthreshold_4 vth_4 xquad.xchannel_4.sh track xquad.vss_4 threshold_source above={above_4}
rhalf_top supply half 100k
rhalf_bottom half 0 100k

.control
save v(out_1) v(out_2) v(out_3) v(out_4) v(event_1) v(event_3) v(event_4) v(half) v(in_3)
+ v(xquad.vss_1) v(xquad.vss_2) v(xquad.vss_3) v(xquad.vss_4)
+ v(xquad.xchannel_1.sh) v(xquad.xchannel_3.sh) v(xquad.xchannel_4.sh)

* each channel's own 16 fC alone, for its threshold and for the coincident gain
tran 1n 8u 0 2n
set calibration = $curplot
let alone_values = vector(4)
foreach k 1 2 3 4
  let read = v(out_$k) - v(xquad.vss_$k)
  let moment = (2 * $k - 1.02) * 1e-6
  set base_time = "$&moment"
  let moment = (2 * $k - 0.1) * 1e-6
  set held_time = "$&moment"
  meas tran base find read at=$base_time
  meas tran held find read at=$held_time
  let alone = held - base
  let alone_values[$k - 1] = alone
  let level = alone * 3 / 16
  alterparam above_$k = $&level
end

* without the aggressors
alterparam alone = 0
reset
tran 1n 4u 0 2n
set reference = $curplot

alterparam first = 32
alterparam second = 320
alterparam third = 16
reset
tran 1n 6u 0 2n
set aggressed = $curplot
let half_level = v(half)[0]
let quiet_held_change_mv = 0
let quiet_sh_excursion_mv = 0
let quiet_sh_excursion_32fc_mv = 0
let quiet_events_32fc = 0
let quiet_events_320fc = 0
let coincident_gain_error_pct = 0

* quiet channels: 4 beside the 32 fC at 1 us, then 1, 3 and 4 beside the 320 fC at 3 us
* sh is read up to HOLD, whose own edge kicks sh by about 10 mV in every channel
foreach start 1 3
  foreach k 1 3 4
    if ($start eq 3) | ($k eq 4)
      let moment = ($start - 0.02) * 1e-6
      set base_time = "$&moment"
      let moment = ($start + 0.9) * 1e-6
      set held_time = "$&moment"

      setplot $reference
      let read = v(out_$k) - v(xquad.vss_$k)
      meas tran base find read at=$base_time
      meas tran held find read at=$held_time
      let before = held - base
      set before = "$&before"
      setplot $aggressed
      let read = v(out_$k) - v(xquad.vss_$k)
      meas tran base find read at=$base_time
      meas tran held find read at=$held_time
      let change = abs(held - base - $before) * 1000
      if change > quiet_held_change_mv
        let quiet_held_change_mv = change
      end

      let sh = v(xquad.xchannel_{$k}.sh) - v(xquad.vss_$k)
      let moment = $start * 1e-6
      set sh_from = "$&moment"
      let moment = ($start + 0.59) * 1e-6
      set sh_to = "$&moment"
      meas tran level find sh at=$base_time
      meas tran top max sh from=$sh_from to=$sh_to
      meas tran bottom min sh from=$sh_from to=$sh_to
      let excursion = 1000 * (top - level)
      if 1000 * (level - bottom) > excursion
        let excursion = 1000 * (level - bottom)
      end
      if excursion > quiet_sh_excursion_mv
        let quiet_sh_excursion_mv = excursion
      end
      if $start eq 1
        let quiet_sh_excursion_32fc_mv = excursion
      end

      let moment = ($start - 0.05) * 1e-6
      set events_from = "$&moment"
      let moment = ($start + 1.95) * 1e-6
      set events_to = "$&moment"
      let rise_a = 0
      let rise_b = 0
      meas tran start_level find v(event_$k) at=$events_from
      meas tran rise_a when v(event_$k)=v(half) rise=1 from=$events_from to=$events_to
      meas tran rise_b when v(event_$k)=v(half) rise=2 from=$events_from to=$events_to
      let events = (start_level gt half_level) + (rise_a gt 0) + (rise_b gt 0)
      if $start eq 1
        let quiet_events_32fc = quiet_events_32fc + events
      else
        let quiet_events_320fc = quiet_events_320fc + events
      end
    end
  end
end

* all four at 16 fC at 5 us against each alone in the first run
foreach k 1 2 3 4
  let read = v(out_$k) - v(xquad.vss_$k)
  meas tran base find read at=4.98u
  meas tran held find read at=5.9u
  let error = ((held - base) / {$calibration}.alone_values[$k - 1] - 1) * 100
  if abs(error) > abs(coincident_gain_error_pct)
    let coincident_gain_error_pct = error
  end
end

* pad coupling: channel 4 takes cint times channel 3's input swing as charge, so its sh should
* move by cint times that swing over channel 3's charge current, times sh's steepest slope
meas tran in_base find v(in_3) at=0.98u
meas tran in_top max v(in_3) from=1u to=1.3u
let sh_slope = deriv(v(xquad.xchannel_3.sh) - v(xquad.vss_3))
meas tran slope_top max sh_slope from=1u to=1.3u
let sensor_expected_mv = @c.xsensor.cpads_34[capacitance] * (in_top - in_base) / (32e-15 / 50e-9) * slope_top * 1000

* the quiet channel's sh beside the 32 fC, for the study's plot
let sh_quiet = v(xquad.xchannel_4.sh) - v(xquad.vss_4)
wrdata crosstalk_sh.txt sh_quiet

echo "quiet_held_change_mv = $&quiet_held_change_mv"
echo "quiet_sh_excursion_mv = $&quiet_sh_excursion_mv"
echo "quiet_sh_excursion_32fc_mv = $&quiet_sh_excursion_32fc_mv"
echo "quiet_events_32fc = $&quiet_events_32fc"
echo "quiet_events_320fc = $&quiet_events_320fc"
echo "coincident_gain_error_pct = $&coincident_gain_error_pct"
echo "sensor_expected_mv = $&sensor_expected_mv"
.endc
.end
