tsukra input switching points and the dc level of in
.include benches/fixture.spice
.include cells/csa.spice
.include cells/shaper.spice
.include cells/peak_detector.spice
.include cells/tsukra.spice
.param cdet=40p

vdd vdd 0 {vdd}
vtrim3 trim3_source 0 {vdd}
vtrim2 trim2_source 0 0
vtrim1 trim1_source 0 0
vtrim0 trim0_source 0 0
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
vreset reset_source 0 0
rreset reset_source reset 1k
vhold hold_source 0 0
rhold hold_source hold 1k
vvth vth_source 0 {0.45*vdd}
rvth vth_source vth 1k

xdetector in 0 detector cdet={cdet}
xdut in out event trim3 trim2 trim1 trim0 hold reset vth vdd 0 0 tsukra
xsar out vdd 0 sar_load
xgate event vdd 0 gate_load
rhalf_top vdd half 100k
rhalf_bottom half 0 100k

* each input is swept alone with the others at their idle level, and a gate switches where
* its output crosses half the supply; the four trim buffers are the same devices, so trim3
* stands for them all
.control
op
let in_dc = v(in)
let vin0_dc = v(xdut.vin0)
echo "in_dc_v = $&in_dc"
echo "vin0_dc_v = $&vin0_dc"
destroy all

dc vhold 0.2 1.6 10m
meas dc hold_switch_v when v(xdut.xpeak.xloop.release)=v(half) fall=1
destroy all

dc vreset 0.2 1.6 10m
meas dc reset_switch_v when v(xdut.xpeak.xloop.release)=v(half) fall=1
destroy all

alter vtrim3 dc = 0
dc vtrim3 0.2 1.6 10m
meas dc trim3_switch_v when v(xdut.xshaper.trim3_b)=v(half) fall=1
.endc
.end
