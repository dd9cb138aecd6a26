* 4T cell write '0' over '1' at ss and -40 C, 2 ns pulse against 1 us pulse
* ==============================================================================
*  write_pulse_ss.cir   written '0' level against write pulse width
* ==============================================================================

* run.sh fills in the SKY130 model library under $PDK_ROOT.
.lib {{model_library}} ss
.include build/sky130/spice/gc4t_bitcell.spice
.temp -40
* Lower gmin from its 1 pS default, because ngspice places gmin across every
* junction diode and the default adds about 1 pA per junction at hold levels.
.options gmin=1e-15

.param vdd=1.08 vneg={vdd-(1.8-0.1)}
.param edge=20p tone=2n tzero=20n short=2n long=1u

* ------------------------------------------------------------------------------
*  Supplies and write data
* ------------------------------------------------------------------------------

vdd  vdd 0 {vdd}
vwbl wbl 0 pwl(0 {vdd} 15n {vdd} {15n+edge} 0)

* Both cells are written '1' by a 2 ns pulse, then '0' by a pulse of their own width.
vwwls wwls 0 pwl(0 {vdd}
+ {tone} {vdd} {tone+edge} {vneg} {tone+edge+2n} {vneg} {tone+2*edge+2n} {vdd}
+ {tzero} {vdd} {tzero+edge} {vneg} {tzero+edge+short} {vneg} {tzero+2*edge+short} {vdd})
vwwll wwll 0 pwl(0 {vdd}
+ {tone} {vdd} {tone+edge} {vneg} {tone+edge+2n} {vneg} {tone+2*edge+2n} {vdd}
+ {tzero} {vdd} {tzero+edge} {vneg} {tzero+edge+long} {vneg} {tzero+2*edge+long} {vdd})

* ------------------------------------------------------------------------------
*  Cells in hold, RWL and RBL at ground
* ------------------------------------------------------------------------------

* WWLP of every cell, the write word line of the other half-row, idles at VDD.
xshort wbl wwls 0 0 vdd 0 vdd gc4t_bitcell
xlong  wbl wwll 0 0 vdd 0 vdd gc4t_bitcell

* ------------------------------------------------------------------------------
*  Read device with SN forced, RWL at VDD and RBL at ground
* ------------------------------------------------------------------------------

xread 0 vdd rbl vdd vdd 0 vdd gc4t_bitcell
vrbl rbl      0 0
vsn  xread.sn 0 0

.control
set num_threads=1

* write and hold
tran 10p 1.11u 0 100p
meas tran one        find v(xlong.sn)  at=19n
meas tran end_short  find v(xshort.sn) at=22.02n
meas tran end_long   find v(xlong.sn)  at=1020.02n
meas tran hold_short find v(xshort.sn) at=102.04n
meas tran hold_long  find v(xlong.sn)  at=1100.04n
meas tran wwl_fall   when v(wwls)=0.54 fall=2
let level90 = one - 0.9*(one - end_long)
meas tran long_90 when v(xlong.sn)=level90 fall=1
let write_ns = (long_90 - wwl_fall)*1e9
echo "sn_one_v            = $&one"
echo "sn_end_2ns_v        = $&end_short"
echo "sn_end_1us_v        = $&end_long"
echo "sn_hold_2ns_v       = $&hold_short"
echo "sn_hold_1us_v       = $&hold_long"
echo "t_write_ideal_ns    = $&write_ns"

* SN of the 1 us write after the WWL edge
foreach at 22.01n 25.01n 30.01n 40.01n 70.01n 120.01n 220.01n 520.01n
  meas tran level find v(xlong.sn) at=$at
  echo "sn_1us_at_$at = $&level"
end
set short_hold = $&hold_short
set long_hold  = $&hold_long

* read current at each held level
alter vsn dc = $short_hold
op
let ipr = i(vrbl)*1e9
echo "i_pr_2ns_na         = $&ipr"
alter vsn dc = $long_hold
op
let ipr = i(vrbl)*1e9
echo "i_pr_1us_na         = $&ipr"
.endc

.end
