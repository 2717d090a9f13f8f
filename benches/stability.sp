tsukra loop stability
.include benches/fixture.spice
.param code=8 cdet=40p

vdd vdd 0 {vdd}
xpins trim3 trim2 trim1 trim0 0 trim_pins code={code} level={vdd}
vreset reset_source 0 0
rreset reset_source reset 1k
vhold hold_source 0 0
rhold hold_source hold 1k
vvth vth_source 0 {0.45*vdd}
rvth vth_source vth 1k
xdetector in 0 detector cdet={cdet}
xbias vdd 0 ib_csa ib_shaper ib_pd ib_pd_tail ib_comp vin0 vref1 vref2 0 bias

* every loop is opened at its amplifier's output by a probe source and a current
* injector, both idle (a short and an open) until their own run
xcore in vin0 csa_amp vdd 0 ib_csa csa_core
vprobe_csa csa_return csa_amp dc 0 ac 0
iprobe_csa 0 csa_amp dc 0 ac 0
xfeedback in csa_return vdd 0 csa_feedback

* shaper stages wired as in the shaper, with the trim levels on the switch gates
xs1 csa_return s1_amp s1_return vref1 vdd 0 ib_shaper shaper_s1
vprobe_s1 s1_return s1_amp dc 0 ac 0
iprobe_s1 0 s1_amp dc 0 ac 0
xs2 s1_return s2_amp s2_return vref2 trim3 trim2 trim1 trim0 vdd 0 ib_shaper shaper_s2
vprobe_s2 s2_return s2_amp dc 0 ac 0
iprobe_s2 0 s2_amp dc 0 ac 0

* detector loop opened at its buffer output, with 2 uA drawn from the hold
* capacitor so that the charger conducts as it does on a rising edge. The
* buffer's own loop is opened at the same output, reached through a 0 V link.
xpeak s2_return pd_amp pd_minus buffer_return pd_held event hold reset vdd 0 ib_pd ib_pd_tail peak_detector_loop
* reset stays low here, so the phase latch could rest in either state at the operating point,
* and a nodeset does not hold it; a stiff source behind 100 ohm holds peak low, so the
* detector loop is measured in its follow phase
vfollow follow_force 0 0
rfollow xpeak.peak follow_force 100
idraw pd_held 0 dc 2u
vprobe_pd pd_return pd_amp dc 0 ac 0
iprobe_pd 0 pd_amp dc 0 ac 0
lret pd_return pd_minus 1e-15
cret pd_minus 0 1e-18
vlink buffer_amp pd_amp dc 0
vprobe_buffer buffer_return buffer_amp dc 0 ac 0
iprobe_buffer 0 buffer_amp dc 0 ac 0
xsar pd_amp vdd 0 sar_load

xcomparator s2_return vth event vdd 0 ib_comp comparator
xgate event vdd 0 gate_load

* Middlebrook's double injection: a voltage run, then a current run at the same
* break, combined as T = (Tv Ti - 1) / (Tv + Ti + 2). The preamplifier comes
* first and stays out of loops_pm_deg. After the detector loop, lret and cret
* turn from a short and an open into an AC open and an AC ground, so the detector
* loop stays closed at DC only while its buffer is measured. The detector loads
* SH with a gate alone, so the shaper loops do not see the change.

* The phase margin is read at the last falling 0 dB crossing, because S1's loop
* gain dips to 0 dB and rises again before it crosses for good. The phase there is
* taken between -360 and 0 deg, since a loop gain that bumps near 1 kHz can throw the
* normalisation by a full turn. The gain margin
* is read where the phase first falls through -180 deg above that crossing. Where
* the phase stays above -180 deg up to 1 GHz, the loop gain at 1 GHz is printed
* as a lower bound.
.control
let index = 0
let loops_pm_deg = 360
foreach loop csa pd buffer s1 s2
  let index = index + 1
  alter vprobe_$loop acmag = 1
  ac dec 20 1k 1G
  set voltage_plot = $curplot
  let voltage_ratio = -v({$loop}_amp) / v({$loop}_return)
  alter vprobe_$loop acmag = 0
  alter iprobe_$loop acmag = 1
  ac dec 20 1k 1G
  alter iprobe_$loop acmag = 0
  let current_ratio = (1 + i(vprobe_$loop)) / (-i(vprobe_$loop))
  let tv = {$voltage_plot}.voltage_ratio
  let loop_gain = (tv * current_ratio - 1) / (tv + current_ratio + 2)
  let gain_db = db(loop_gain)
  let phase_deg = 180 / pi * cph(loop_gain)
  let phase_deg = phase_deg - 360 * floor((phase_deg[0] + 180) / 360)
  meas ac crossover when gain_db = 0 fall = last
  meas ac phase_at_crossover find phase_deg at = crossover
  let phase_at_crossover = phase_at_crossover - 360 * ceil(phase_at_crossover / 360)
  let margin = 180 + phase_at_crossover
  echo "{$loop}_pm_deg = $&margin"
  let beyond = frequency ge crossover
  let phase_beyond = phase_deg + 1000 * (1 - beyond)
  if vecmin(phase_beyond) lt -180
    meas ac phase_crossover when phase_deg = -180 fall = 1 from = crossover
    meas ac gain_at_phase_crossover find gain_db at = phase_crossover
    let gain_margin = -gain_at_phase_crossover
  else
    let gain_margin = -gain_db[length(gain_db) - 1]
  end
  echo "{$loop}_gm_db = $&gain_margin"
  if index gt 1
    if margin lt loops_pm_deg
      let loops_pm_deg = margin
    end
  end
  if index eq 2
    alter lret = 1e6
    alter cret = 1
  end
end
echo "loops_pm_deg = $&loops_pm_deg"
.endc
.end
