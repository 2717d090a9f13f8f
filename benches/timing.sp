tsukra timing of one event for the datasheet
.include benches/fixture.spice
.include cells/csa.spice
.include cells/shaper.spice
.include cells/peak_detector.spice
.include cells/tsukra.spice
.param code=8 cdet=40p charge=16

vdd vdd 0 {vdd}
xpins trim3 trim2 trim1 trim0 0 trim_pins code={code} level={vdd}

* reset released at 300 ns, threshold sampled until 950 ns, charge at 1 us, hold 600 ns
* after it, then hold released and the next reset
vreset reset_source 0 pwl(0 {vdd} 300n {vdd} 301n 0 2u 0 2.001u {vdd} 2.3u {vdd} 2.301u 0)
rreset reset_source reset 1k
vhold hold_source 0 pwl(0 0 1.6u 0 1.601u {vdd} 2u {vdd} 2.001u 0)
rhold hold_source hold 1k
vtrack track 0 pwl(0 {vdd} 950n {vdd} 951n 0)
xthreshold vth xdut.sh track 0 threshold_source above=75m
iq in 0 pulse(0 {charge*1e-15/50e-9} 1u 1n 1n 49n 10u)

xdetector in 0 detector cdet={cdet}
xdut in out event trim3 trim2 trim1 trim0 hold reset vth vdd 0 0 tsukra
xsar out vdd 0 sar_load
xgate event vdd 0 gate_load
rhalf_top vdd half 100k
rhalf_bottom half 0 100k

.control
save v(xdut.sh) v(vth) v(event) v(hold) v(reset) v(out) v(half)
tran 0.5n 2.6u 0 0.5n
meas tran sh_base find v(xdut.sh) at=0.98u
meas tran threshold find v(vth) at=0.98u
meas tran out_base find v(out) at=0.98u
meas tran held find v(out) at=1.9u
meas tran event_rise when v(event)=v(half) rise=1 from=0.95u
meas tran event_fall when v(event)=v(half) fall=1 from=0.95u
let vth_above_mv = (threshold - sh_base) * 1000
let held_mv = (held - out_base) * 1000
let event_rise_ns = (event_rise - 1u) * 1e9
let event_fall_ns = (event_fall - 1u) * 1e9
echo "sh_base_v = $&sh_base"
echo "vth_above_mv = $&vth_above_mv"
echo "held_mv = $&held_mv"
echo "event_rise_ns = $&event_rise_ns"
echo "event_fall_ns = $&event_fall_ns"
set wr_singlescale
set wr_vecnames
wrdata timing.txt v(xdut.sh) v(vth) v(event) v(hold) v(reset) v(out)
.endc
.end
