tsukra shaper output for the datasheet
.include benches/fixture.spice
.include cells/csa.spice
.include cells/shaper.spice
.include cells/peak_detector.spice
.include cells/tsukra.spice
.param code=8 cdet=40p charge=16

vdd vdd 0 {vdd}
xpins trim3 trim2 trim1 trim0 0 trim_pins code={code} level={vdd}
vreset reset_source 0 pulse({vdd} 0 300n 1n 1n 10u)
rreset reset_source reset 1k
vhold hold_source 0 0
rhold hold_source hold 1k
vvth vth_source 0 {0.45*vdd}
rvth vth_source vth 1k
iq in 0 pulse(0 {charge*1e-15/50e-9} 1u 1n 1n 49n 10u)

xdetector in 0 detector cdet={cdet}
xdut in out event trim3 trim2 trim1 trim0 hold reset vth vdd 0 0 tsukra
xsar out vdd 0 sar_load
xgate event vdd 0 gate_load

* the code reaches the control section through a source, because .param values
* are not vectors there
vcode code_level 0 {code}
rcode code_level 0 1Meg

.control
save v(xdut.sh) v(code_level)
tran 0.5n 2.2u 0 0.5n
meas tran base find v(xdut.sh) at=0.98u
meas tran top max v(xdut.sh) from=1u to=1.6u
meas tran tpeak max_at v(xdut.sh) from=1u to=1.6u
meas tran level find v(code_level) at=0.5u
let sh_peak_mv = (top - base) * 1000
let tpeak_ns = (tpeak - 1u) * 1e9
echo "code = $&level"
echo "sh_base_v = $&base"
echo "sh_peak_mv = $&sh_peak_mv"
echo "tpeak_ns = $&tpeak_ns"
set wr_singlescale
set wr_vecnames
wrdata sh_pulse.txt v(xdut.sh)
.endc
.end
