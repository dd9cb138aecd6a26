* Retention of the 4T and 2T gain cells in hold at {{kit_title}}
* ==============================================================================
*  retention.cir   4T and 2T retention in one hold
* ==============================================================================
* Template: rhomemtile build renders it per kit into build/<kit>/benches/.
* signoff supplies the models, the temperature, the seed and {vdd}, and the
* extracted cells by name.

* Lower gmin from its 1 pS default, because ngspice places gmin across every
* junction diode and the default adds about 1 pA per junction at hold levels.
.options gmin=1e-15

.param vneg={vdd-({{oxide_limit}}-{{vneg_margin}})}

* ------------------------------------------------------------------------------
*  Supply and write word line
* ------------------------------------------------------------------------------

vdd vdd 0 {vdd}

* Two write pulses of the one write pulse width: the opposite data, then the data
vwwl wwl 0 pwl(0 {vdd}
+ {{first_fall}} {vdd} {{first_low}} {vneg} {{first_rise}} {vneg} {{first_high}} {vdd}
+ {{second_fall}} {vdd} {{second_low}} {vneg} {{second_rise}} {vneg} {{second_high}} {vdd})

* ------------------------------------------------------------------------------
*  Write bit lines, held opposite the stored bit from the hold start
* ------------------------------------------------------------------------------

vwbl_zero wbl_zero 0 pwl(0 {vdd} {{swap}} {vdd} {{swap_end}} 0 {{hold}} 0 {{hold_end}} {vdd})
vwbl_one  wbl_one  0 pwl(0 0 {{swap}} 0 {{swap_end}} {vdd} {{hold}} {vdd} {{hold_end}} 0)

* ------------------------------------------------------------------------------
*  Cells, RWL and RBL at ground
* ------------------------------------------------------------------------------

{{instances}}

* ------------------------------------------------------------------------------
*  Crossing marker, positive once both cell types have crossed
* ------------------------------------------------------------------------------

{{marker}}

.control
set num_threads=1
save {{saved}} v(crossed)

* TMAX sets the hold step, so the step bound follows from the 1 s bound over TMAX.
stop when v(crossed) > 0
stop after {{step_bound}}
tran {{tstep}} {{tstop}} 0 {{tmax}}

set wr_vecnames
set wr_singlescale
wrdata retention.dat {{saved}}
echo "hold_start_s = {{hold_end}}" > retention.hold
echo "stop_s = {{tstop}}" >> retention.hold
let steps = length(time)
echo "retention_steps = $&steps"
.endc

.end
