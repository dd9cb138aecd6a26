* 2T and 4T gain cells in hold at 85 C, storage-node leakage and capacitance

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 85

* Lower gmin from its 1 pS default, because ngspice places gmin across every
* junction diode and the default adds about 1 pA per junction at hold biases.
.options gmin=1e-15

.param vdd=1.2 vzero=0.1 vone=1.2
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

vdd  vdd  0 {vdd}
vwbl wbl1 0 {vdd}

* hold: WWL at VDD, RWL and RBL at ground, WBL opposite the stored bit
x2t0 vdd wbl1 sn2t0 0 0 vdd gc2t w_pw={wpw} l_pw={lpw} w_pr={wpr} l_pr={lpr}
x2t1 vdd 0    sn2t1 0 0 vdd gc2t w_pw={wpw} l_pw={lpw} w_pr={wpr} l_pr={lpr}
x4t0 vdd wbl1 sn4t0 bn4t0 0 0 vdd gc4t w_pw={wpw} l_pw={lpw} w_pb={wpb} l_pb={lpb}
+ w_pf={wpf} l_pf={lpf} w_pr={wpr} l_pr={lpr}
x4t1 vdd 0    sn4t1 bn4t1 0 0 vdd gc4t w_pw={wpw} l_pw={lpw} w_pb={wpb} l_pb={lpb}
+ w_pf={wpf} l_pf={lpf} w_pr={wpr} l_pr={lpr}

* storage nodes held by sources, so the DC current is the leakage into SN
vsn2t0 sn2t0 0 dc {vzero} ac 1
vsn2t1 sn2t1 0 dc {vone}  ac 1
vsn4t0 sn4t0 0 dc {vzero} ac 1
vsn4t1 sn4t1 0 dc {vone}  ac 1

* PR and PF gates alone, at the '0' hold bias
vgpr gpr 0 dc {vzero} ac 1
xpr 0 gpr 0 vdd pmos w={wpr} l={lpr}
vgpf gpf 0 dc {vzero} ac 1
xpf 0 gpf bnpf vdd pmos w={wpf} l={lpf}
vbnpf bnpf 0 0.3

.control
set num_threads=1
op
let i2t0 = i(vsn2t0)*1e12
let i2t1 = i(vsn2t1)*1e12
let i4t0 = i(vsn4t0)*1e12
let i4t1 = i(vsn4t1)*1e12
let vbn0 = v(bn4t0)
let vbn1 = v(bn4t1)
echo "i_2t_zero_pa = $&i2t0"
echo "i_2t_one_pa = $&i2t1"
echo "i_4t_zero_pa = $&i4t0"
echo "i_4t_one_pa = $&i4t1"
echo "v_bn_zero = $&vbn0"
echo "v_bn_one = $&vbn1"
ac lin 1 1meg 1meg
let c2t0 = -imag(i(vsn2t0))/(2*pi*1e6)*1e15
let c2t1 = -imag(i(vsn2t1))/(2*pi*1e6)*1e15
let c4t0 = -imag(i(vsn4t0))/(2*pi*1e6)*1e15
let c4t1 = -imag(i(vsn4t1))/(2*pi*1e6)*1e15
let cpr  = -imag(i(vgpr))/(2*pi*1e6)*1e15
let cpf  = -imag(i(vgpf))/(2*pi*1e6)*1e15
echo "c_sn_2t_zero_ff = $&c2t0"
echo "c_sn_2t_one_ff = $&c2t1"
echo "c_sn_4t_zero_ff = $&c4t0"
echo "c_sn_4t_one_ff = $&c4t1"
echo "c_gate_pr_ff = $&cpr"
echo "c_gate_pf_ff = $&cpf"
.endc

.end
