tsukra idle power
.include benches/fixture.spice
.include cells/csa.spice
.include cells/shaper.spice
.include cells/peak_detector.spice
.include cells/tsukra.spice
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
xdut in out event trim3 trim2 trim1 trim0 hold reset vth vdd 0 tsukra

* the loads have their own supply, so only the channel is counted
vload vload 0 {vdd}
xsar out vload 0 sar_load
xgate event vload 0 gate_load

.control
save i(vdd) v(vdd)
tran 2n 4u 0 10n
meas tran supply avg i(vdd) from=3u to=4u
meas tran level avg v(vdd) from=3u to=4u
let p_mw = -supply * level * 1000
echo "p_mw = $&p_mw"
.endc
.end
