* Write and read of one 16-row column at {{kit_title}}, {{corner}}, {{temp}} C, {{vdd}} V, aged '{{bit}}'
* ==============================================================================
*  write_read.cir   write, hold and read of one RBL column
* ==============================================================================
* Template: benches/write_read_study.py renders it per kit and point.

{{models}}
.option seed=1
.temp {{temp}}
.include cells.spice

* Lower gmin from its 1 pS default, because ngspice places gmin across every
* junction diode and the default adds about 1 pA per junction at hold levels.
.options gmin=1e-15

.param vdd={{vdd}}
.param vneg={vdd-({{oxide_limit}}-{{vneg_margin}})}
.param vrwl={{vrwl}}

* ------------------------------------------------------------------------------
*  Supply and trim code
* ------------------------------------------------------------------------------

vdd    vdd   0 {vdd}
vtrim0 trim0 0 {{trim0}}
vtrim1 trim1 0 {{trim1}}
vtrim2 trim2 0 {{trim2}}

* ------------------------------------------------------------------------------
*  Word and bit line drivers, not drawn
* ------------------------------------------------------------------------------

* Row under test: the opposite data, then the data with the pulse under test
vwwl_cell wwl_cell 0 pwl({{wwl_cell}})

* Rows 1 to 15: the same two writes, then the rewrite of '0' before an aged '0' is read
vwwl_rest wwl_rest 0 pwl({{wwl_rest}})

{{write_bit_line}}
vpc  pc  0 pwl({{pc}})

{{read_word_line}}

* ------------------------------------------------------------------------------
*  Column of 16 extracted cells on one RBL
* ------------------------------------------------------------------------------

{{instances}}

* The route from the array edge through the column mux to the sense inverter,
* which is not drawn yet, taken as the RBL wiring of one extracted cell
* ({{rbl_cell_ff}} fF) times 16, plus {{rbl_margin_percent}}%.
crbl_route rbl 0 {{rbl_route_ff}}f
{{row}}
* ------------------------------------------------------------------------------
*  Pre-discharge and sense inverter with 3-bit trim
* ------------------------------------------------------------------------------

{{predischarge}}

{{sense}}

* ------------------------------------------------------------------------------
*  Step pacing
* ------------------------------------------------------------------------------

* TMAX is set for the hold, and one transient takes one TMAX. The edges of
* these two idle sources are breakpoints, which hold the step within
* {{pace_step_ps}} ps through the writes and the read window.
vpace_write pace_write 0 pulse(0 1 {{pace_write_start}} {{pace_edge}} {{pace_edge}} {{pace_width}} {{pace_period}} {{pace_write_count}})
vpace_read  pace_read  0 pulse(0 1 {{pace_read_start}} {{pace_edge}} {{pace_edge}} {{pace_width}} {{pace_period}} {{pace_read_count}})
rpace_write pace_write 0 1meg
rpace_read  pace_read  0 1meg

.control
set num_threads=1
set numdgt=12
save {{saved}}

stop after {{step_bound}}
tran {{tstep}} {{tstop}} 0 {{tmax}}

* ------------------------------------------------------------------------------
*  Completion of the transient
* ------------------------------------------------------------------------------

let end_s = time[length(time) - 1]
let steps = length(time)
print end_s steps

* ------------------------------------------------------------------------------
*  Read window from RWL at VDD/2
* ------------------------------------------------------------------------------

* The output may never fall inside the read transient, and then the crossing
* is not measured at all, which the runner tells from a missing crossing.
if {{driven}} = 0
  meas tran out_window_min_v min v(out) from={{rwl_half}} to={{window_end}}
  meas tran rbl_window_max_v max v(rbl) from={{rwl_half}} to={{window_end}}
  meas tran out_read_min_v min v(out) from={{rwl_half}} to={{tstop}}
  meas tran sn_read_v find v(xcell.sn) at={{rwl_half}}
  meas tran sn_before_read_v find v(xcell.sn) at={{pc_fall}}
  meas tran sn_neighbour_v find v(xrow1.sn) at={{rwl_half}}
  print out_window_min_v rbl_window_max_v out_read_min_v sn_read_v sn_before_read_v sn_neighbour_v

  if out_read_min_v < {{half}}
    meas tran out_fall_s when v(out)={{half}} fall=1 from={{rwl_half}}
    meas tran sn_cross_v find v(xcell.sn) at=out_fall_s
    meas tran rbl_cross_v find v(rbl) at=out_fall_s
    let t_read_ns = (out_fall_s - {{rwl_half}}) * 1e9
    print t_read_ns sn_cross_v rbl_cross_v
  end
end

* The driver sets its own RWL edge, so its crossing is measured. meas keeps
* seven digits of a time, in its result and in its from, to and td, which is
* 0.1 ns at 0.5 ms. The delays are therefore taken with trig and targ from
* the end of the PC edge, the window is cut from the time vector and the
* levels at a crossing are found with when.
if {{driven}} = 1
  meas tran t_driver_s trig v(sel0) val={{half}} rise=1 td={{read_from}} targ v(rwl) val={{half}} rise=1 td={{read_from}}
  let t_driver_ns = t_driver_s * 1e9
  let rwl_half_s = {{select_half}} + t_driver_s
  let before_read = time lt rwl_half_s
  let outside_window = before_read + (time gt (rwl_half_s + {{read_window}}))
  let out_window_min_v = vecmin(v(out) + 10 * outside_window)
  let rbl_window_max_v = vecmax(v(rbl) - 10 * outside_window)
  let out_read_min_v = vecmin(v(out) + 10 * before_read)
  meas tran sn_read_v find v(xcell.sn) when v(rwl)={{half}} rise=1 from={{read_from}}
  meas tran sn_before_read_v find v(xcell.sn) at={{pc_fall}}
  meas tran sn_neighbour_v find v(xrow1.sn) when v(rwl)={{half}} rise=1 from={{read_from}}
  print out_window_min_v rbl_window_max_v out_read_min_v sn_read_v sn_before_read_v sn_neighbour_v

  * unselected driver rows
  let idle_rwl_v = 0
{{idle_rows}}
  print t_driver_ns idle_rwl_v

  if out_read_min_v < {{half}}
    meas tran t_read_s trig v(rwl) val={{half}} rise=1 td={{read_from}} targ v(out) val={{half}} fall=1 td={{read_from}}
    meas tran sn_cross_v find v(xcell.sn) when v(out)={{half}} fall=1 from={{read_from}}
    meas tran rbl_cross_v find v(rbl) when v(out)={{half}} fall=1 from={{read_from}}
    meas tran rwl_cross_v find v(rwl) when v(out)={{half}} fall=1 from={{read_from}}
    let t_read_ns = t_read_s * 1e9
    let rwl_drop_v = {{vrwl}} - rwl_cross_v
    print t_read_ns sn_cross_v rbl_cross_v rwl_drop_v
  end
end

* The drawn WBL driver sets its own WBL edge. Its delay is taken at the swap
* to the data, and its distance from the data when the pulse under test
* starts. The WWL edges of all 16 rows at once kick WBL past the rails.
if {{wbl_driven}} = 1
  meas tran t_wbl_s trig v(wbl_data) val={{half}} cross=1 td={{swap_from}} targ v(wbl) val={{half}} cross=1 td={{swap_from}}
  meas tran wbl_at_pulse find v(wbl) at={{pulse_start}}
  let t_wbl_ns = t_wbl_s * 1e9
  let wbl_lag_v = abs(wbl_at_pulse - {{data_level}})
  let wbl_under_v = -vecmin(v(wbl))
  let wbl_over_v = vecmax(v(wbl) - v(vdd))
  print t_wbl_ns wbl_lag_v wbl_under_v wbl_over_v
end

* ------------------------------------------------------------------------------
*  Junction bias and gate oxide
* ------------------------------------------------------------------------------

let rwl_forward_v = vecmax(v(rwl) - v(vdd))
let rbl_forward_v = vecmax(v(rbl) - v(vdd))
print rwl_forward_v rbl_forward_v

let oxide_v = 0
{{oxide}}
print oxide_v
.endc

.end
