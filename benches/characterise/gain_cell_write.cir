* 2T and 4T gain cells, written levels after release of WWL

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 85

.param vdd=1.2 oxide=1.8 margin=0.1 vneg={vdd-(oxide-margin)} pulse=10n
.param wpw=0.42 lpw=0.15 wpb=0.42 lpb=0.15 wpf=0.42 lpf=0.15 wpr=0.42 lpr=0.15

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

* write '1' from 1 ns, then '0' from 21 ns, each for one pulse width
vwwl wwl 0 pwl(0 {vdd} 1n {vdd} 1.1n {vneg} {1n+pulse} {vneg} {1.1n+pulse} {vdd}
+ 21n {vdd} 21.1n {vneg} {21n+pulse} {vneg} {21.1n+pulse} {vdd})
vwbl wbl 0 pwl(0 {vdd} 15n {vdd} 15.1n 0)

x2t wwl wbl sn2t 0 0 vdd gc2t w_pw={wpw} l_pw={lpw} w_pr={wpr} l_pr={lpr}
x4t wwl wbl sn4t bn4t 0 0 vdd gc4t w_pw={wpw} l_pw={lpw} w_pb={wpb} l_pb={lpb}
+ w_pf={wpf} l_pf={lpf} w_pr={wpr} l_pr={lpr}

.csparam pulse={pulse}

.control
set num_threads=1
save v(sn2t) v(sn4t) v(wwl)
tran 10p 40n 0 20p
meas tran v_2t_one  find v(sn2t) at=20n
meas tran v_4t_one  find v(sn4t) at=20n
meas tran v_2t_zero find v(sn2t) at=40n
meas tran v_4t_zero find v(sn4t) at=40n
let open = 20.9n + pulse
meas tran v_4t_zero_open find v(sn4t) at=$&open
echo "v_2t_one = $&v_2t_one"
echo "v_4t_one = $&v_4t_one"
echo "v_2t_zero = $&v_2t_zero"
echo "v_4t_zero = $&v_4t_zero"
echo "v_4t_zero_open = $&v_4t_zero_open"
.endc

.end
