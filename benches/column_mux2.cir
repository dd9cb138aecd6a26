* Column mux and read latch row at {{kit_title}}, {{corner}}, {{temp}} C, {{vdd}} V, {{run}} run
* ==============================================================================
*  column_mux2.cir   sense outputs through the mux row to Q
* ==============================================================================
* Template: benches/column_mux2_study.py renders it per kit, point and run.

{{models}}
.option seed=1
.temp {{temp}}
.include cells.spice

.param vdd={{vdd}}

* ------------------------------------------------------------------------------
*  Supplies and trim code
* ------------------------------------------------------------------------------

* The row has a ground source of its own, so that its ground port is not node 0
* inside the subcircuit.
vdd    vdd   0 {vdd}
vgnd   vss   0 0
{{trim}}

* ------------------------------------------------------------------------------
*  Column select, read enable and write data
* ------------------------------------------------------------------------------

vcs cs 0 pwl({{cs}})
vre re 0 pwl({{re}})
vd  d  0 pwl({{data}})

* ------------------------------------------------------------------------------
*  Sense inverters of the eight columns
* ------------------------------------------------------------------------------

* Each sense output comes from the trimmed sense inverter of the read path,
* its RBL input stepped between ground and VDD in {{edge_ps}} ps.
{{sense_inputs}}

{{sense}}

* Route from each sense inverter to the mux input
{{routes}}

* ------------------------------------------------------------------------------
*  Mux row and its outputs
* ------------------------------------------------------------------------------

{{row}}

* Each Q drives {{q_load_ff}} fF, {{q_load_note}}.
{{loads}}

.control
set num_threads=1
save {{saved}}

stop after {{step_bound}}
tran {{tstep}} {{tstop}} 0 {{tmax}}

let end_s = time[length(time) - 1]
let steps = length(time)
print end_s steps

{{measures}}
.endc

.end
