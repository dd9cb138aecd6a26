* Write bit-line driver into a column of extracted cells at {{kit_title}}, {{corner}}, {{temp}} C, {{vdd}} V, cells '{{stored}}'
* ==============================================================================
*  wbl_driver.cir   data and write enable to WBL of one column
* ==============================================================================
* Template: benches/wbl_driver_study.py renders it per kit and point.

{{models}}
.option seed=1
.temp {{temp}}
.include cells.spice

.param vdd={{vdd}}
.param vneg={{vneg}}

* ------------------------------------------------------------------------------
*  Supplies
* ------------------------------------------------------------------------------

vdd  vdd 0 {vdd}
vgnd vss 0 0

* ------------------------------------------------------------------------------
*  Data, write enable and word line
* ------------------------------------------------------------------------------

* The cells are written '{{stored}}' through the driver before the first
* measured edge. WWL then idles at VDD.
vd   d0  0 pwl({{data}})
vwe  we  0 pwl({{enable}})
vwwl wwl 0 pwl({{wwl}})

* ------------------------------------------------------------------------------
*  Driver row
* ------------------------------------------------------------------------------

* Column 0 is measured. D1 to D3 are tied to VDD, so WBL1 to WBL3 stay at VDD
* through every edge, and they carry no load. The sense outputs are on ground.
{{driver}}

* ------------------------------------------------------------------------------
*  Pre-discharge slice and column
* ------------------------------------------------------------------------------

{{predischarge}}

* One segment of the WBL track per cell, {{segment_note}}.
{{wire}}

{{cells}}

.control
set num_threads=1
save {{saved}}

stop after {{step_bound}}
tran {{tstep}} {{tstop}} 0 {{tmax}}

let end_s = time[length(time) - 1]
let steps = length(time)
print end_s steps

* The write of the cells swings all 18 WWLs at once, which a column never
* does, and their edges kick WBL past the rails. The excursions and the oxide
* probe are therefore taken from the first measured edge on.
let measured = time ge {{measured}}

* ------------------------------------------------------------------------------
*  Stored state at the first measured edge
* ------------------------------------------------------------------------------

{{state}}

* ------------------------------------------------------------------------------
*  Edges at the far cell
* ------------------------------------------------------------------------------

{{measures}}

* ------------------------------------------------------------------------------
*  Gate oxide of the driver
* ------------------------------------------------------------------------------

let oxide_v = 0
{{oxide}}
print oxide_v
.endc

.end
