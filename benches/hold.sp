tsukra peak hold droop
.include benches/fixture.spice
.include cells/csa.spice
.include cells/shaper.spice
.include cells/peak_detector.spice
.include cells/tsukra.spice
.param code=8 cdet=40p charge=32

vdd vdd 0 {vdd}
xpins trim3 trim2 trim1 trim0 0 trim_pins code={code} level={vdd}
vreset reset_source 0 pulse({vdd} 0 300n 1n 1n 10u)
rreset reset_source reset 1k
vhold hold_source 0 pulse(0 {vdd} 1.6u 1n 1n 10u)
rhold hold_source hold 1k
vtrack track 0 pwl(0 1 0.95u 1 0.951u 0)
iq in 0 pulse(0 {charge*1e-15/50e-9} 1u 1n 1n 49n 10u)

xdetector in 0 detector cdet={cdet}
xdut in out event trim3 trim2 trim1 trim0 hold reset vth vdd 0 0 tsukra
xsar out vdd 0 sar_load
xgate event vdd 0 gate_load
xthreshold vth xdut.sh track 0 threshold_source above=75m

.control
save v(out)
tran 1n 2.8u 0 2n
meas tran start find v(out) at=1.65u
meas tran finish find v(out) at=2.65u
let droop_mv = abs(start - finish) * 1000
echo "droop_mv = $&droop_mv"
.endc
.end
