.subckt detector in vss cdet=40p leak=10n
* 40 pF sensor with its 10 nA leakage as a reverse-biased diode, so the leakage
* carries shot noise in .noise
* leak scales the diode's area, for the leakage sweep outside CI
cdet in vss {cdet}
ddark anode in dark area={leak/10n} temp=27
vback anode vss -1
.model dark d is=10n n=1 cjo=0
.ends

.subckt sar_load out vdd vss
xswitch out vdd sample vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsample sample vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends

.subckt gate_load event vdd vss
xn eventb event vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp eventb event vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt trim_pins trim3 trim2 trim1 trim0 vss code=8 level=1.8
* static code pins, each behind the driver's 1 kohm
vbit3 bit3 vss {level*(floor(code/8)-2*floor(code/16))}
vbit2 bit2 vss {level*(floor(code/4)-2*floor(code/8))}
vbit1 bit1 vss {level*(floor(code/2)-2*floor(code/4))}
vbit0 bit0 vss {level*(code-2*floor(code/2))}
rbit3 bit3 trim3 1k
rbit2 bit2 trim2 1k
rbit1 bit1 trim1 1k
rbit0 bit0 trim0 1k
.ends

.subckt threshold_source vth sh track vss above=75m
* the bench's threshold: sh sampled while track is high, plus the height asked for, through
* the driver's 1 kohm; the sense is a controlled source, so sh carries no load
esense sense vss sh vss 1
ssample sense stored track vss sampler
cstored stored vss 10p
estored level vss stored vss 1
vabove source level {above}
rsource source vth 1k
.model sampler sw vt=0.5 vh=0.2 ron=10 roff=1e15
.ends
