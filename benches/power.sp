tsukra power following, during an event and holding full scale
.include benches/fixture.spice
.include cells/csa.spice
.include cells/shaper.spice
.include cells/peak_detector.spice
.include cells/tsukra.spice
.param code=8 cdet=40p

vdd vdd 0 {vdd}
xpins trim3 trim2 trim1 trim0 0 trim_pins code={code} level={vdd}
vreset reset_source 0 pulse({vdd} 0 300n 1n 1n 100u)
rreset reset_source reset 1k
vhold hold_source 0 pulse(0 {vdd} 3.6u 1n 1n 100u)
rhold hold_source hold 1k
vtrack track 0 pwl(0 1 2.95u 1 2.951u 0)
iq in 0 pulse(0 {32e-15/50e-9} 3u 1n 1n 49n 100u)

xdetector in 0 detector cdet={cdet}
xdut in out event trim3 trim2 trim1 trim0 hold reset vth vdd 0 0 tsukra
xthreshold vth xdut.sh track 0 threshold_source above=75m

* the loads have their own supply, so only the channel is counted
vload vload 0 {vdd}
xsar out vload 0 sar_load
xgate event vload 0 gate_load

* averaging windows: following from 1.8 to 2.8 us (RESET is released at
* 300 ns), the event from the 32 fC charge at 3 us to HOLD at 3.6 us, and the
* held peak from 4 to 5 us
.control
save i(vdd) v(vdd)
tran 2n 5u 0 2n
meas tran supply_follow avg i(vdd) from=1.8u to=2.8u
meas tran supply_event avg i(vdd) from=3u to=3.6u
meas tran supply_hold avg i(vdd) from=4u to=5u
meas tran level avg v(vdd) from=1.8u to=5u

let i_follow_ua = -supply_follow * 1e6
let i_event_ua = -supply_event * 1e6
let i_hold_ua = -supply_hold * 1e6
let i_max_ua = i_follow_ua
if i_event_ua > i_max_ua
  let i_max_ua = i_event_ua
end
if i_hold_ua > i_max_ua
  let i_max_ua = i_hold_ua
end
let p_follow_mw = i_follow_ua * level / 1000
let p_event_mw = i_event_ua * level / 1000
let p_hold_mw = i_hold_ua * level / 1000
let p_mw = i_max_ua * level / 1000

echo "i_follow_ua = $&i_follow_ua"
echo "i_event_ua = $&i_event_ua"
echo "i_hold_ua = $&i_hold_ua"
echo "i_max_ua = $&i_max_ua"
echo "p_follow_mw = $&p_follow_mw"
echo "p_event_mw = $&p_event_mw"
echo "p_hold_mw = $&p_hold_mw"
echo "p_mw = $&p_mw"
.endc
.end
