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
xbias vdd 0 ib_csa ib_shaper ib_pd ib_comp vin0 vref1 vref2 vrst bias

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
* capacitor so that the charger conducts as it does on a rising edge. For the
* buffer's own loop the return path is kept at DC only: lret and cret are
* altered from a short and an open to an AC open and an AC ground.
xpeak s2_return pd_out pd_return pd_follow pd_held hold reset vrst vdd 0 ib_pd peak_detector_loop
idraw pd_held 0 dc 2u
vprobe_pd pd_probe pd_out dc 0 ac 0
iprobe_pd 0 pd_out dc 0 ac 0
lret pd_probe pd_return 1e-15
cret pd_return 0 1e-18
vprobe_buffer pd_follow pd_out dc 0 ac 0
iprobe_buffer 0 pd_out dc 0 ac 0
xsar pd_out vdd 0 sar_load

xcomparator s2_return vth event vdd 0 ib_comp comparator
xgate event vdd 0 gate_load

* Middlebrook's double injection: a voltage run, then a current run at the same
* break, combined as T = (Tv Ti - 1) / (Tv + Ti + 2). The runs are named ac1,
* ac2 and onward in the order below.
.control
alter vprobe_csa acmag = 1
ac dec 20 1k 1G
let voltage_ratio = -v(csa_amp) / v(csa_return)
alter vprobe_csa acmag = 0
alter iprobe_csa acmag = 1
ac dec 20 1k 1G
alter iprobe_csa acmag = 0
let current_ratio = (1 + i(vprobe_csa)) / (-i(vprobe_csa))
let loop_gain = (ac1.voltage_ratio * current_ratio - 1) / (ac1.voltage_ratio + current_ratio + 2)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
let phase_deg = phase_deg - 360 * floor((phase_deg[0] + 180) / 360)
meas ac csa_crossover when gain_db = 0 fall = 1
meas ac csa_phase find phase_deg at = csa_crossover
let csa_pm_deg = 180 + csa_phase
echo "csa_pm_deg = $&csa_pm_deg"

alter vprobe_s1 acmag = 1
ac dec 20 1k 1G
let voltage_ratio = -v(s1_amp) / v(s1_return)
alter vprobe_s1 acmag = 0
alter iprobe_s1 acmag = 1
ac dec 20 1k 1G
alter iprobe_s1 acmag = 0
let current_ratio = (1 + i(vprobe_s1)) / (-i(vprobe_s1))
let loop_gain = (ac3.voltage_ratio * current_ratio - 1) / (ac3.voltage_ratio + current_ratio + 2)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
let phase_deg = phase_deg - 360 * floor((phase_deg[0] + 180) / 360)
meas ac s1_crossover when gain_db = 0 fall = 1
meas ac s1_phase find phase_deg at = s1_crossover
let s1_pm_deg = 180 + s1_phase
echo "s1_pm_deg = $&s1_pm_deg"

alter vprobe_s2 acmag = 1
ac dec 20 1k 1G
let voltage_ratio = -v(s2_amp) / v(s2_return)
alter vprobe_s2 acmag = 0
alter iprobe_s2 acmag = 1
ac dec 20 1k 1G
alter iprobe_s2 acmag = 0
let current_ratio = (1 + i(vprobe_s2)) / (-i(vprobe_s2))
let loop_gain = (ac5.voltage_ratio * current_ratio - 1) / (ac5.voltage_ratio + current_ratio + 2)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
let phase_deg = phase_deg - 360 * floor((phase_deg[0] + 180) / 360)
meas ac s2_crossover when gain_db = 0 fall = 1
meas ac s2_phase find phase_deg at = s2_crossover
let s2_pm_deg = 180 + s2_phase
echo "s2_pm_deg = $&s2_pm_deg"

alter vprobe_pd acmag = 1
ac dec 20 1k 1G
let voltage_ratio = -v(pd_out) / v(pd_probe)
alter vprobe_pd acmag = 0
alter iprobe_pd acmag = 1
ac dec 20 1k 1G
alter iprobe_pd acmag = 0
let current_ratio = (1 + i(vprobe_pd)) / (-i(vprobe_pd))
let loop_gain = (ac7.voltage_ratio * current_ratio - 1) / (ac7.voltage_ratio + current_ratio + 2)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
let phase_deg = phase_deg - 360 * floor((phase_deg[0] + 180) / 360)
meas ac pd_crossover when gain_db = 0 fall = 1
meas ac pd_phase find phase_deg at = pd_crossover
let pd_pm_deg = 180 + pd_phase
echo "pd_pm_deg = $&pd_pm_deg"

alter lret = 1e6
alter cret = 1
alter vprobe_buffer acmag = 1
ac dec 20 1k 1G
let voltage_ratio = -v(pd_out) / v(pd_follow)
alter vprobe_buffer acmag = 0
alter iprobe_buffer acmag = 1
ac dec 20 1k 1G
alter iprobe_buffer acmag = 0
let current_ratio = (1 + i(vprobe_buffer)) / (-i(vprobe_buffer))
let loop_gain = (ac9.voltage_ratio * current_ratio - 1) / (ac9.voltage_ratio + current_ratio + 2)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
let phase_deg = phase_deg - 360 * floor((phase_deg[0] + 180) / 360)
meas ac buffer_crossover when gain_db = 0 fall = 1
meas ac buffer_phase find phase_deg at = buffer_crossover
let buffer_pm_deg = 180 + buffer_phase
echo "buffer_pm_deg = $&buffer_pm_deg"

let loops_pm_deg = ac4.s1_pm_deg
if ac6.s2_pm_deg lt loops_pm_deg
  let loops_pm_deg = ac6.s2_pm_deg
end
if ac8.pd_pm_deg lt loops_pm_deg
  let loops_pm_deg = ac8.pd_pm_deg
end
if buffer_pm_deg lt loops_pm_deg
  let loops_pm_deg = buffer_pm_deg
end
echo "loops_pm_deg = $&loops_pm_deg"
.endc
.end
