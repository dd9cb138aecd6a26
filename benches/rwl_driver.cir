* Read word-line driver column into a row of extracted cells at {{kit_title}}, {{corner}}, {{temp}} C, {{vdd}} V, VRWL {{vrwl}} V
* ==============================================================================
*  rwl_driver.cir   select to RWL through the four-slice driver column
* ==============================================================================
* Template: benches/rwl_driver_study.py renders it per kit, point and state.

{{models}}
.option seed=1
.temp {{temp}}
.include cells.spice

* Lower gmin from its 1 pS default, because ngspice places gmin across every
* junction diode and the default would swamp the forward current of the PR
* sources at -40 C.
.options gmin=1e-15

.param vdd={{vdd}}
.param vneg={{vneg}}
.param vrwl={{vrwl}}

* ------------------------------------------------------------------------------
*  Supplies
* ------------------------------------------------------------------------------

* The driver column and the cells' n-well have sources of their own, so that
* the VRWL current and the junction current into the well are read apart.
vdd  vdd  0 {vdd}
vrwl vrwl 0 {vrwl}
vgnd vss  0 0
vnw  vnw  0 {vdd}

* ------------------------------------------------------------------------------
*  Write path, pre-discharge gate and selects
* ------------------------------------------------------------------------------

vwwl wwl 0 pwl({{wwl}})
vwbl wbl 0 pwl({{wbl}})
vpc  pc  0 pwl({{pc}})
{{selects}}

* ------------------------------------------------------------------------------
*  Driver column
* ------------------------------------------------------------------------------

{{column}}

* ------------------------------------------------------------------------------
*  Row 0: metal-1 RWL and extracted cells
* ------------------------------------------------------------------------------

* One segment of the RWL track per cell, {{segment_note}}.
{{wire}}

{{cells}}

* ------------------------------------------------------------------------------
*  Read bit lines
* ------------------------------------------------------------------------------

* Each RBL carries the rest of its column as one capacitor of {{rbl_rest_ff}} fF:
* the wiring of 15 more extracted cells, the route to the sense inverter and
* the devices on RBL, {{rbl_note}}.
{{rbl_loads}}
{{rbl_ties}}

.control
set num_threads=1
save {{saved}}

stop after {{step_bound}}
tran {{tstep}} {{tstop}} 0 {{tmax}}

let end_s = time[length(time) - 1]
let steps = length(time)
print end_s steps

* ------------------------------------------------------------------------------
*  Rise of the far end and drop under read current
* ------------------------------------------------------------------------------

{{measures}}

* ------------------------------------------------------------------------------
*  Gate oxide
* ------------------------------------------------------------------------------

let oxide_v = 0
{{oxide}}
print oxide_v

let driver_oxide_v = 0
{{driver_oxide}}
print driver_oxide_v
.endc

.end
