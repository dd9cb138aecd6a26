* 4T cell aged '1' and '0' levels over a 1 ms hold at ff and 85 C
* ==============================================================================
*  hold_aged_ff.cir   decay of written '1' and '0' in hold
* ==============================================================================

* run.sh fills in the SKY130 model library under $PDK_ROOT.
.lib {{model_library}} ff
.include build/sky130/spice/gc4t_bitcell.spice
.temp 85
* Lower gmin from its 1 pS default, because ngspice places gmin across every
* junction diode and the default adds about 1 pA per junction at hold levels.
.options gmin=1e-15

.param vdd=1.32 vneg={vdd-(1.8-0.1)}
.param edge=20p width=2n

* ------------------------------------------------------------------------------
*  Write opposite data, then the data, then hold
* ------------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vwwl  wwl   0 pwl(0 {vdd}
+ 2n {vdd} {2n+edge} {vneg} {2n+edge+width} {vneg} {2n+2*edge+width} {vdd}
+ 20n {vdd} {20n+edge} {vneg} {20n+edge+width} {vneg} {20n+2*edge+width} {vdd})
vwone wbl_one  0 pwl(0 0 15n 0 {15n+edge} {vdd} 30n {vdd} {30n+edge} 0)
vwzer wbl_zero 0 pwl(0 {vdd} 15n {vdd} {15n+edge} 0 30n 0 {30n+edge} {vdd})

* WWLP of every cell, the write word line of the other half-row, idles at VDD.
xone  wbl_one  wwl 0 0 vdd 0 vdd gc4t_bitcell
xzero wbl_zero wwl 0 0 vdd 0 vdd gc4t_bitcell

.control
set num_threads=1

* TMAX of 5 us keeps the 1 ms hold near 200 steps after the write edges.
tran 10p 1.00003m 0 5u
meas tran fresh_one  find v(xone.sn)  at=50n
meas tran fresh_zero find v(xzero.sn) at=50n
echo "sn_one_fresh_v   = $&fresh_one"
echo "sn_zero_fresh_v  = $&fresh_zero"
foreach hold 100u 200u 300u 400u 500u 750u 1000u
  meas tran aged_one  find v(xone.sn)  at=$hold
  meas tran aged_zero find v(xzero.sn) at=$hold
  echo "hold $hold sn_one_v = $&aged_one sn_zero_v = $&aged_zero"
end
let steps = length(time)
echo "steps            = $&steps"
.endc

.end
