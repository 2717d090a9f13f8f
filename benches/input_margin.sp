tsukra held peak and droop with every input at its specified low and high level
.include benches/fixture.spice
.include cells/csa.spice
.include cells/shaper.spice
.include cells/peak_detector.spice
.include cells/tsukra.spice
.param cdet=40p charge=32 low=0 high=1

vdd vdd 0 {vdd}

* code 8, a high bit at high*vdd and a low bit at low*vdd
vbit3 bit3 0 {high*vdd}
vbit2 bit2 0 {low*vdd}
vbit1 bit1 0 {low*vdd}
vbit0 bit0 0 {low*vdd}
rbit3 bit3 trim3 1k
rbit2 bit2 trim2 1k
rbit1 bit1 trim1 1k
rbit0 bit0 trim0 1k
vreset reset_source 0 pulse({vdd} {low*vdd} 300n 1n 1n 10u)
rreset reset_source reset 1k
vhold hold_source 0 pulse({low*vdd} {high*vdd} 1.6u 1n 1n 10u)
rhold hold_source hold 1k
vvth vth_source 0 {0.45*vdd}
rvth vth_source vth 1k
iq in 0 pulse(0 {charge*1e-15/50e-9} 1u 1n 1n 49n 10u)

xdetector in 0 detector cdet={cdet}
xdut in out event trim3 trim2 trim1 trim0 hold reset vth vdd 0 tsukra
xsar out vdd 0 sar_load
xgate event vdd 0 gate_load

* the same 32 fC shot with the inputs at the rails, then at 0.3 and 0.7 of the supply
.control
save v(out)
tran 1n 2.8u 0 2n
meas tran base find v(out) at=0.98u
meas tran start find v(out) at=1.65u
meas tran finish find v(out) at=2.65u
let held_rails_mv = (start - base) * 1000
let droop_rails_mv = abs(start - finish) * 1000
echo "held_rails_mv = $&held_rails_mv"
echo "droop_rails_mv = $&droop_rails_mv"

alterparam low=0.3
alterparam high=0.7
reset
tran 1n 2.8u 0 2n
meas tran base_levels find v(out) at=0.98u
meas tran start_levels find v(out) at=1.65u
meas tran finish_levels find v(out) at=2.65u
let held_levels_mv = (start_levels - base_levels) * 1000
let droop_levels_mv = abs(start_levels - finish_levels) * 1000
let held_change_mv = held_levels_mv - tran1.held_rails_mv
echo "held_levels_mv = $&held_levels_mv"
echo "held_change_mv = $&held_change_mv"
echo "droop_levels_mv = $&droop_levels_mv"
.endc
.end
