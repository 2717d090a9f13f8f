tsukra held peak and droop with the inputs at their specified low and high levels
.include benches/fixture.spice
.include cells/csa.spice
.include cells/shaper.spice
.include cells/peak_detector.spice
.include cells/tsukra.spice
.param cdet=40p charge=32 low=0 high=1 reset_low=0 reset_high=1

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
* a second reset, 300 ns from 2.7 us, clears the held peak again
vreset reset_source 0 pwl(0 {reset_high*vdd} 300n {reset_high*vdd} 301n {reset_low*vdd} 2.7u {reset_low*vdd}
+ 2.701u {reset_high*vdd} 3u {reset_high*vdd} 3.001u {reset_low*vdd})
rreset reset_source reset 1k
vhold hold_source 0 pwl(0 {low*vdd} 1.6u {low*vdd} 1.601u {high*vdd} 2.7u {high*vdd} 2.701u {low*vdd})
rhold hold_source hold 1k
vtrack track 0 pwl(0 1 0.95u 1 0.951u 0)
xthreshold vth xdut.sh track 0 threshold_source above=75m
iq in 0 pulse(0 {charge*1e-15/50e-9} 1u 1n 1n 49n 10u)

xdetector in 0 detector cdet={cdet}
xdut in out event trim3 trim2 trim1 trim0 hold reset vth vdd 0 0 tsukra
xsar out vdd 0 sar_load
xgate event vdd 0 gate_load

* the same 32 fC shot with every input at the rails, then at 0.3 and 0.7 of the supply with
* RESET low at 0 V, then with RESET's low level raised alone up to 0.3 of the supply, because
* RESET also reaches the hold capacitor's discharge switches
.control
save v(out)
tran 1n 3.7u 0 2n
meas tran base find v(out) at=0.98u
meas tran start find v(out) at=1.65u
meas tran finish find v(out) at=2.65u
meas tran cleared find v(out) at=3.68u
let held_rails_mv = (start - base) * 1000
let cleared_rails_mv = (cleared - base) * 1000
echo "cleared_rails_mv = $&cleared_rails_mv"
let droop_rails_mv = abs(start - finish) * 1000
let change_rails_mv = (finish - start) * 1000
echo "held_rails_mv = $&held_rails_mv"
echo "droop_rails_mv = $&droop_rails_mv"
echo "hold_change_rails_mv = $&change_rails_mv"

alterparam low=0.3
alterparam high=0.7
alterparam reset_high=0.7
reset
tran 1n 3.7u 0 2n
meas tran base find v(out) at=0.98u
meas tran start find v(out) at=1.65u
meas tran finish find v(out) at=2.65u
meas tran cleared find v(out) at=3.68u
let cleared_levels_mv = (cleared - base) * 1000
echo "cleared_levels_mv = $&cleared_levels_mv"
let held_change_mv = (start - base) * 1000 - tran1.held_rails_mv
let droop_levels_mv = abs(start - finish) * 1000
echo "held_change_mv = $&held_change_mv"
echo "droop_levels_mv = $&droop_levels_mv"

alterparam low=0
alterparam high=1
alterparam reset_high=1

alterparam reset_low=0.05
reset
tran 1n 3.7u 0 2n
meas tran start find v(out) at=1.65u
meas tran finish find v(out) at=2.65u
let change_mv = (finish - start) * 1000
echo "hold_change_reset_5pct_mv = $&change_mv"

alterparam reset_low=0.1
reset
tran 1n 3.7u 0 2n
meas tran start find v(out) at=1.65u
meas tran finish find v(out) at=2.65u
let change_mv = (finish - start) * 1000
echo "hold_change_reset_10pct_mv = $&change_mv"

alterparam reset_low=0.15
reset
tran 1n 3.7u 0 2n
meas tran start find v(out) at=1.65u
meas tran finish find v(out) at=2.65u
let change_mv = (finish - start) * 1000
echo "hold_change_reset_15pct_mv = $&change_mv"

alterparam reset_low=0.2
reset
tran 1n 3.7u 0 2n
meas tran start find v(out) at=1.65u
meas tran finish find v(out) at=2.65u
let change_mv = (finish - start) * 1000
echo "hold_change_reset_20pct_mv = $&change_mv"

alterparam reset_low=0.3
reset
tran 1n 3.7u 0 2n
meas tran start find v(out) at=1.65u
meas tran finish find v(out) at=2.65u
let change_mv = (finish - start) * 1000
echo "hold_change_reset_30pct_mv = $&change_mv"
.endc
.end
