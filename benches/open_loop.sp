tsukra preamplifier core open-loop gain
.include benches/fixture.spice
.include cells/bias.spice
.include cells/csa_feedback.spice
.include cells/shaper_s1.spice

vdd vdd 0 {vdd}
xdetector in 0 detector cdet=40p
xbias vdd 0 ib_csa ib_shaper ib_pd ib_pd_tail ib_comp vin0 vref1 vref2 0 bias

* loop opened at the core output by a probe source and a current injector,
* with the real feedback network and the first shaper stage as the load
xcore in vin0 csa_amp vdd 0 ib_csa csa_core
vprobe csa_return csa_amp dc 0 ac 0
iprobe 0 csa_amp dc 0 ac 0
xfeedback in csa_return vdd 0 csa_feedback
xs1 csa_return s1_out s1_out vref1 vdd 0 ib_shaper shaper_s1

* at 10 Hz the detector is open against rf, so the loop gain is the core's
* open-loop gain with its load
.control
set num_threads=1
alter vprobe acmag = 1
ac dec 10 1 100
set voltage_plot = $curplot
let voltage_ratio = -v(csa_amp) / v(csa_return)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 10 1 100
let current_ratio = (1 + i(vprobe)) / (-i(vprobe))
let tv = {$voltage_plot}.voltage_ratio
let loop_gain = (tv * current_ratio - 1) / (tv + current_ratio + 2)
let gain_db = db(loop_gain)
meas ac gain_10hz find gain_db at = 10
echo "gain_db = $&gain_10hz"
.endc
.end
