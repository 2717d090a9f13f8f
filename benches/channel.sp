tsukra channel function
.include benches/fixture.spice
.include cells/csa.spice
.include cells/shaper.spice
.include cells/peak_detector.spice
.include cells/tsukra.spice
.param code=8 cdet=40p first=32 second=16 above=75m

vdd vdd 0 {vdd}
xpins trim3 trim2 trim1 trim0 0 trim_pins code={code} level={vdd}
vreset reset_source 0 pwl(0 {vdd} 300n {vdd} 301n 0 2u 0 2.001u {vdd} 2.3u {vdd} 2.301u 0)
rreset reset_source reset 1k
vhold hold_source 0 pwl(0 0 1.6u 0 1.601u {vdd} 2u {vdd} 2.001u 0 3.6u 0 3.601u {vdd})
rhold hold_source hold 1k
vtrack track 0 pwl(0 1 0.95u 1 0.951u 0 2.302u 0 2.303u 1 2.95u 1 2.951u 0)
iqa in 0 pulse(0 {first*1e-15/50e-9} 1u 1n 1n 49n 10u)
iqb in 0 pulse(0 {second*1e-15/50e-9} 3u 1n 1n 49n 10u)

xdetector in 0 detector cdet={cdet}
xdut in out event trim3 trim2 trim1 trim0 hold reset vth vdd 0 0 tsukra
xsar out vdd 0 sar_load
xgate event vdd 0 gate_load
xthreshold vth xdut.sh track 0 threshold_source above={above}
rhalf_top vdd half 100k
rhalf_bottom half 0 100k

* full-scale event, reset, then 16 fC sets the threshold to 3 fC of this
* channel's own gain before the 2 fC and 4 fC events, and until then it
* stands 75 mV (3 fC at 25 mV/fC) above the sampled baseline
.control
save v(out) v(event) v(half)
tran 1n 4u 0 2n
meas tran base find v(out) at=2.98u
meas tran held find v(out) at=3.9u
let held_16fc_mv = (held - base) * 1000
echo "held_16fc_mv = $&held_16fc_mv"
let level = (held - base) * 3 / 16
let threshold_mv = level * 1000
echo "threshold_mv = $&threshold_mv"

alterparam above = $&level
alterparam first = 2
alterparam second = 4
reset
tran 1n 4u 0 2n
let fire2_1 = -1
let fire2_2 = -1
let fire4_1 = -1
let fire4_2 = -1
meas tran fire2_1 when v(event)=v(half) rise=1 from=0.95u to=2.9u
meas tran fire2_2 when v(event)=v(half) rise=2 from=0.95u to=2.9u
meas tran fire4_1 when v(event)=v(half) rise=1 from=2.95u to=4u
meas tran fire4_2 when v(event)=v(half) rise=2 from=2.95u to=4u
meas tran half_level find v(half) at=0.95u
meas tran start2 find v(event) at=0.95u
meas tran start4 find v(event) at=2.95u
let events_2fc = (start2 gt half_level) + (fire2_1 gt 0) + (fire2_2 gt 0)
let events_4fc = (start4 gt half_level) + (fire4_1 gt 0) + (fire4_2 gt 0)
echo "events_2fc = $&events_2fc"
echo "events_4fc = $&events_4fc"
.endc
.end
