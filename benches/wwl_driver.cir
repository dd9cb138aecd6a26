* Write word-line driver into a half row at {{kit_title}}, {{corner}}, {{temp}} C, {{vdd}} V
* ==============================================================================
*  wwl_driver.cir   select to WWL through the level shifter
* ==============================================================================
* Template: benches/wwl_driver_study.py renders it per kit and point.

{{models}}
.temp {{temp}}
.include cells.spice

.param vdd={{vdd}}
.param vneg={vdd-({{oxide_limit}}-{{vneg_margin}})}

* ------------------------------------------------------------------------------
*  Supplies and select
* ------------------------------------------------------------------------------

vdd  vdd  0 {vdd}
vneg vneg 0 {vneg}
vsel sel  0 pwl({{sel}})

* ------------------------------------------------------------------------------
*  Driver
* ------------------------------------------------------------------------------

{{driver}}

* ------------------------------------------------------------------------------
*  Half row of extracted cells
* ------------------------------------------------------------------------------

* WBL and RBL at ground and RWL at ground, as in a row that is being written '0'.
{{load}}

.control
set num_threads=1
save {{saved}}
tran {{tstep}} {{tstop}}

let end_s = time[length(time) - 1]
print end_s

* ------------------------------------------------------------------------------
*  Delays, select at VDD/2 to WWL
* ------------------------------------------------------------------------------

meas tran sel_rise_s when v(sel)={{half}} rise=1
meas tran sel_fall_s when v(sel)={{half}} fall=1
meas tran wwl_fall_half_s when v(wwl)={{half}} fall=1
meas tran wwl_fall_90_s   when v(wwl)={{fall_90}} fall=1
meas tran wwl_fall_10_s   when v(wwl)={{rise_90}} fall=1
meas tran wwl_rise_half_s when v(wwl)={{half}} rise=1
meas tran wwl_rise_90_s   when v(wwl)={{rise_90}} rise=1
let fall_half_ps = (wwl_fall_half_s - sel_rise_s) * 1e12
let fall_90_ps   = (wwl_fall_90_s - sel_rise_s) * 1e12
let rise_half_ps = (wwl_rise_half_s - sel_fall_s) * 1e12
let rise_90_ps   = (wwl_rise_90_s - sel_fall_s) * 1e12
let fall_edge_ps = (wwl_fall_90_s - wwl_fall_10_s) * 1e12
print fall_half_ps fall_90_ps rise_half_ps rise_90_ps fall_edge_ps

* ------------------------------------------------------------------------------
*  Undershoot, overshoot and static current
* ------------------------------------------------------------------------------

let undershoot_v = vecmax(v(vneg) - v(wwl))
let overshoot_v  = vecmax(v(wwl) - v(vdd))
meas tran vneg_select_a avg i(vneg) from={{select_from}} to={{select_to}}
meas tran vneg_hold_a   avg i(vneg) from={{hold_from}} to={{tstop}}
let vneg_select_na = abs(vneg_select_a) * 1e9
let vneg_hold_na   = abs(vneg_hold_a) * 1e9
print undershoot_v overshoot_v vneg_select_na vneg_hold_na

* ------------------------------------------------------------------------------
*  Gate oxide
* ------------------------------------------------------------------------------

let oxide_v = 0
{{oxide}}
print oxide_v
.endc

.end
