* 2T and 4T gain cells, written then held at 85 C until the levels cross

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 85

* Lower gmin from its 1 pS default, because ngspice places gmin across every
* junction diode and the default adds about 1 pA per junction at hold biases.
.options gmin=1e-15

.param vdd=1.2 oxide=1.8 margin=0.1 vneg={vdd-(oxide-margin)} pulse=10n
.param wpw=0.42 lpw=0.15 wpb=0.42 lpb=0.15 wpf=0.42 lpf=0.15 wpr=0.84 lpr=0.15
.param stop=5m

.include pmos_sky130.cir

.subckt gc2t wwl wbl sn rwl rbl vdd w_pw=0.42 l_pw=0.15 w_pr=0.42 l_pr=0.15
xpw sn wwl wbl vdd pmos w={w_pw} l={l_pw}
xpr rbl sn rwl vdd pmos w={w_pr} l={l_pr}
.ends

.subckt gc4t wwl wbl sn bn rwl rbl vdd w_pw=0.42 l_pw=0.15 w_pb=0.42 l_pb=0.15
+ w_pf=0.42 l_pf=0.15 w_pr=0.42 l_pr=0.15
xpw bn wwl wbl vdd pmos w={w_pw} l={l_pw}
xpb sn wwl bn vdd pmos w={w_pb} l={l_pb}
xpf 0 sn bn vdd pmos w={w_pf} l={l_pf}
xpr rbl sn rwl vdd pmos w={w_pr} l={l_pr}
.ends

vdd vdd 0 {vdd}

* write '1' from 1 ns, then '0' from 21 ns, each for one pulse width, then hold
* with each WBL opposite its cell's bit
vwwl wwl 0 pwl(0 {vdd} 1n {vdd} 1.1n {vneg} {1n+pulse} {vneg} {1.1n+pulse} {vdd}
+ 21n {vdd} 21.1n {vneg} {21n+pulse} {vneg} {21.1n+pulse} {vdd})

vwbl1 wbl1 0 pwl(0 {vdd} 31.5n {vdd} 31.6n 0)
x2t1 wwl wbl1 sn2t1 0 0 vdd gc2t w_pw={wpw} l_pw={lpw} w_pr={wpr} l_pr={lpr}
x4t1 wwl wbl1 sn4t1 bn4t1 0 0 vdd gc4t w_pw={wpw} l_pw={lpw} w_pb={wpb} l_pb={lpb}
+ w_pf={wpf} l_pf={lpf} w_pr={wpr} l_pr={lpr}
vwbl0 wbl0 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 31.5n 0 31.6n {vdd})
x2t wwl wbl0 sn2t 0 0 vdd gc2t w_pw={wpw} l_pw={lpw} w_pr={wpr} l_pr={lpr}
x4t wwl wbl0 sn4t bn4t 0 0 vdd gc4t w_pw={wpw} l_pw={lpw} w_pb={wpb} l_pb={lpb}
+ w_pf={wpf} l_pf={lpf} w_pr={wpr} l_pr={lpr}

.csparam stop={stop}

.control
set num_threads=1
save v(sn2t) v(sn4t) v(sn2t1) v(sn4t1)
tran 10p $&stop 0 10u

* A level pair that has not crossed by the stop time reports 0.
let t2 = 0
let t4 = 0
meas tran t2 when v(sn2t)=v(sn2t1) td=40n cross=1
let t2 = t2*1e3
meas tran t4 when v(sn4t)=v(sn4t1) td=40n cross=1
let t4 = t4*1e3
echo "t_ret_2t_ms = $&t2"
echo "t_ret_4t_ms = $&t4"
.endc
.end
