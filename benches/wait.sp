tsukra held peak against waiting time, and overload recovery
.include benches/fixture.spice
.include cells/csa.spice
.include cells/shaper.spice
.include cells/peak_detector.spice
.include cells/tsukra.spice
.param code=8 cdet=40p early=16 above=75m

vdd vdd 0 {vdd}
xpins trim3 trim2 trim1 trim0 0 trim_pins code={code} level={vdd}

* every charge is held 600 ns after it starts and reset 1 us after it for 300 ns
vreset reset_source 0 pwl(0 {vdd} 300n {vdd} 301n 0
+ 2u 0 2.001u {vdd} 2.3u {vdd} 2.301u 0
+ 23.3u 0 23.301u {vdd} 23.6u {vdd} 23.601u 0
+ 25.3u 0 25.301u {vdd} 25.6u {vdd} 25.601u 0)
rreset reset_source reset 1k
vhold hold_source 0 pwl(0 0 1.6u 0 1.601u {vdd} 2u {vdd} 2.001u 0
+ 22.9u 0 22.901u {vdd} 23.3u {vdd} 23.301u 0
+ 24.9u 0 24.901u {vdd} 25.3u {vdd} 25.301u 0
+ 29.9u 0 29.901u {vdd})
rhold hold_source hold 1k
vtrack track 0 pwl(0 1 0.95u 1 0.951u 0 2.302u 0 2.303u 1 22.25u 1 22.251u 0
+ 23.602u 0 23.603u 1 24.25u 1 24.251u 0 25.602u 0 25.603u 1 29.25u 1 29.251u 0)

* 4 fC 0.7 us and 20 us after a reset's release, then 320 fC and 16 fC 5 us after it
iqa in 0 pulse(0 {early*1e-15/50e-9} 1u 1n 1n 49n 100u)
iqb in 0 pulse(0 {4e-15/50e-9} 22.3u 1n 1n 49n 100u)
iqc in 0 pulse(0 {320e-15/50e-9} 24.3u 1n 1n 49n 100u)
iqd in 0 pulse(0 {16e-15/50e-9} 29.3u 1n 1n 49n 100u)

xdetector in 0 detector cdet={cdet}
xdut in out event trim3 trim2 trim1 trim0 hold reset vth vdd 0 0 tsukra
xsar out vdd 0 sar_load
xgate event vdd 0 gate_load
xthreshold vth xdut.sh track 0 threshold_source above={above}

* a 16 fC shot first sets the threshold to 3 fC of this channel's own gain,
* then the whole sequence runs with it
.control
save v(out) v(xdut.sh)
tran 1n 2u 0 2n
meas tran base find v(out) at=0.98u
meas tran held find v(out) at=1.9u
let level = (held - base) * 3 / 16
let threshold_mv = level * 1000
echo "threshold_mv = $&threshold_mv"

alterparam above = $&level
alterparam early = 4
reset
tran 1n 30.22u 0 2n
meas tran base_early find v(out) at=0.98u
meas tran held_early find v(out) at=1.9u
meas tran base_late find v(out) at=22.28u
meas tran sh_late find v(xdut.sh) at=22.28u
meas tran held_late find v(out) at=23.2u
meas tran base_recovery find v(out) at=29.28u
meas tran held_recovery find v(out) at=30.2u
let held_early_mv = (held_early - base_early) * 1000
let held_late_mv = (held_late - base_late) * 1000
let wait_error_mv = held_late_mv - held_early_mv
let overload_16fc_mv = (held_recovery - base_recovery) * 1000
echo "held_early_mv = $&held_early_mv"
echo "held_late_mv = $&held_late_mv"
echo "wait_error_mv = $&wait_error_mv"
echo "overload_16fc_mv = $&overload_16fc_mv"
let follow_gap_mv = (base_late - sh_late) * 1000
echo "follow_gap_mv = $&follow_gap_mv"
.endc
.end
