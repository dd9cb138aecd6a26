* PR read current from a held '0' and a held '1' at 85 C

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 85

.param vdd=1.2 vzero=0.1 vone=1.3
.param wpr=0.84 lpr=0.15

.include pmos_sky130.cir

vdd vdd 0 {vdd}

* read: RWL at VDD, RBL at ground, SN at the written level
vrbl0 rbl0 0 0
vsn0  sn0  0 {vzero}
xpr0 rbl0 sn0 vdd vdd pmos w={wpr} l={lpr}
vrbl1 rbl1 0 0
vsn1  sn1  0 {vone}
xpr1 rbl1 sn1 vdd vdd pmos w={wpr} l={lpr}

.control
set num_threads=1
op
let izero = i(vrbl0)*1e6
let ione  = i(vrbl1)*1e9
echo "i_read_zero_ua = $&izero"
echo "i_read_one_na = $&ione"
.endc

.end
