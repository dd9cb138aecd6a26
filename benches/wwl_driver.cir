* Write word-line driver column into its half rows at {{kit_title}}, {{corner}}, {{temp}} C, {{vdd}} V
* ==============================================================================
*  wwl_driver.cir   selects to WWL through the four-slice driver column
* ==============================================================================
* Template: benches/wwl_driver_study.py renders it per kit and point.

{{models}}
.temp {{temp}}
.include cells.spice

.param vdd={{vdd}}
.param vneg={vdd-({{oxide_limit}}-{{vneg_margin}})}

* ------------------------------------------------------------------------------
*  Supplies and selects
* ------------------------------------------------------------------------------

* The driver column has its own sources, so that its rail currents are read
* apart from the cells'.
vdd  vdd   0 {vdd}
vneg vneg  0 {vneg}
vgnd vss   0 0
vcel vcell 0 {vdd}
{{selects}}

* ------------------------------------------------------------------------------
*  Driver column
* ------------------------------------------------------------------------------

{{column}}

* ------------------------------------------------------------------------------
*  Rows of extracted cells
* ------------------------------------------------------------------------------

* WBL and RBL at ground and RWL at ground, as in a row that is being written
* '0'. Each track drives its own cells and passes over the other half's.
{{load}}

.control
set num_threads=1
save {{saved}}
tran {{tstep}} {{tstop}}

let end_s = time[length(time) - 1]
print end_s

{{measures}}

* ------------------------------------------------------------------------------
*  Gate oxide
* ------------------------------------------------------------------------------

let oxide_v = 0
{{oxide}}
print oxide_v
{{write}}
.endc

.end
