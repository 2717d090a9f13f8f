tsukra equivalent noise charge
.include benches/fixture.spice
.include cells/csa.spice
.include cells/shaper.spice
.include cells/peak_detector.spice
.include cells/tsukra.spice
.param code=8 cdet=40p

vdd vdd 0 {vdd}
xpins trim3 trim2 trim1 trim0 0 trim_pins code={code} level={vdd}
vreset reset_source 0 pulse({vdd} 0 300n 1n 1n 10u)
rreset reset_source reset 1k
vhold hold_source 0 0
rhold hold_source hold 1k
vvth vth_source 0 {0.45*vdd}
rvth vth_source vth 1k
iq in 0 dc 0 ac 1 pulse(0 {16e-15/50e-9} 1u 1n 1n 49n 10u)

xdetector in 0 detector cdet={cdet}
xdut in out event trim3 trim2 trim1 trim0 hold reset vth vdd 0 0 tsukra
xsar out vdd 0 sar_load
xgate event vdd 0 gate_load

* an estimate from .noise: ngspice devices are silent in a transient, so the
* integrated output noise at sh is divided by the transient's peak per electron
.control
tran 0.5n 1.6u 0 0.5n
meas tran base find v(xdut.sh) at=0.98u
meas tran top max v(xdut.sh) from=1u to=1.6u
let volts_per_electron = (top - base) / (16e-15 / 1.602176634e-19)
noise v(xdut.sh) iq dec 20 1k 300Meg
setplot noise2
let enc_e = onoise_total / tran1.volts_per_electron
echo "enc_e = $&enc_e"
.endc
.end
