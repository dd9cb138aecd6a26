* 4T cell column read at ff and 85 C, 15 unselected cells on one RBL
* ==============================================================================
*  read_column_ff.cir   RBL clamp by unselected cells and aged '1'
* ==============================================================================

* run.sh fills in the SKY130 model library under $PDK_ROOT.
.lib {{model_library}} ff
.include build/sky130/spice/gc4t_bitcell.spice
* The aged and fresh levels are written by run.sh from the hold_aged_ff run.
.include build/review/schematic/levels_ff.spice
.temp 85
* Lower gmin from its 1 pS default, because ngspice places gmin across every
* junction diode and the default adds about 1 pA per junction at hold levels.
.options gmin=1e-15

.param vdd=1.32 edge=50p crbl=20f
.param issue_aged=0.45 issue_fresh=0.10 boost=0.3

* ------------------------------------------------------------------------------
*  Unselected cells
* ------------------------------------------------------------------------------

* WWLP of every cell, the write word line of the other half-row, idles at VDD.

* SN of an unselected cell is held by a source at its stored level.
.subckt held rbl vdd level=0
xcell vdd vdd rbl 0 vdd 0 vdd gc4t_bitcell
vsn xcell.sn 0 {level}
.ends

.subckt unselected rbl vdd level=0
x1  rbl vdd held level={level}
x2  rbl vdd held level={level}
x3  rbl vdd held level={level}
x4  rbl vdd held level={level}
x5  rbl vdd held level={level}
x6  rbl vdd held level={level}
x7  rbl vdd held level={level}
x8  rbl vdd held level={level}
x9  rbl vdd held level={level}
x10 rbl vdd held level={level}
x11 rbl vdd held level={level}
x12 rbl vdd held level={level}
x13 rbl vdd held level={level}
x14 rbl vdd held level={level}
x15 rbl vdd held level={level}
.ends

* ------------------------------------------------------------------------------
*  Supplies and read word line
* ------------------------------------------------------------------------------

vdd  vdd 0 {vdd}
vrwl rwl 0 pwl(0 0 1n 0 {1n+edge} {vdd})

* A boosted RWL stands for one candidate of the read-path study, and its
* 0.3 V boost is an example value rather than a design choice.
vrwlb rwl_boost 0 pwl(0 0 1n 0 {1n+edge} {vdd+boost})

* ------------------------------------------------------------------------------
*  Columns, selected cell floating from its stored level
* ------------------------------------------------------------------------------

* aged '0' read, column aged
xsa  vdd vdd rbl_a rwl vdd 0 vdd gc4t_bitcell
xua  rbl_a vdd unselected level={zero_aged}
ca   rbl_a 0 {crbl}

* aged '0' read, column refreshed
xsb  vdd vdd rbl_b rwl vdd 0 vdd gc4t_bitcell
xub  rbl_b vdd unselected level={zero_fresh}
cb   rbl_b 0 {crbl}

* aged '1' read, column holding aged '1'
xsc  0 vdd rbl_c rwl vdd 0 vdd gc4t_bitcell
xuc  rbl_c vdd unselected level={one_aged}
cc   rbl_c 0 {crbl}

* fresh '1' read, column holding fresh '1'
xsd  0 vdd rbl_d rwl vdd 0 vdd gc4t_bitcell
xud  rbl_d vdd unselected level={one_fresh}
cd   rbl_d 0 {crbl}

* levels of the issue example, column aged and refreshed
xse  vdd vdd rbl_e rwl vdd 0 vdd gc4t_bitcell
xue  rbl_e vdd unselected level={issue_aged}
ce   rbl_e 0 {crbl}
xsf  vdd vdd rbl_f rwl vdd 0 vdd gc4t_bitcell
xuf  rbl_f vdd unselected level={issue_fresh}
cf   rbl_f 0 {crbl}

* aged and fresh '1' read with the boosted RWL
xsg  0 vdd rbl_g rwl_boost vdd 0 vdd gc4t_bitcell
xug  rbl_g vdd unselected level={one_aged}
cg   rbl_g 0 {crbl}
xsh  0 vdd rbl_h rwl_boost vdd 0 vdd gc4t_bitcell
xuh  rbl_h vdd unselected level={one_fresh}
ch   rbl_h 0 {crbl}

.ic v(xsa.sn)={zero_aged}  v(xsb.sn)={zero_aged}
.ic v(xsc.sn)={one_aged}   v(xsd.sn)={one_fresh}
.ic v(xse.sn)={issue_aged} v(xsf.sn)={issue_aged}
.ic v(xsg.sn)={one_aged}   v(xsh.sn)={one_fresh}
.ic v(rbl_a)=0 v(rbl_b)=0 v(rbl_c)=0 v(rbl_d)=0 v(rbl_e)=0 v(rbl_f)=0 v(rbl_g)=0 v(rbl_h)=0

.control
set num_threads=1

tran 1p 41.025n 0 20p
foreach column a b c d e f g h
  let t_half = 0
  meas tran at_10 find v(rbl_$column) at=11.025n
  meas tran at_40 find v(rbl_$column) at=41n
  meas tran t_half when v(rbl_$column)=0.66 rise=1
  if t_half > 0
    let t_read_ns = (t_half - 1.025e-9)*1e9
    echo "column $column rbl_10ns_v = $&at_10 rbl_40ns_v = $&at_40 t_rbl_half_ns = $&t_read_ns"
  else
    echo "column $column rbl_10ns_v = $&at_10 rbl_40ns_v = $&at_40 t_rbl_half_ns = none"
  end
end

* selected SN after the RWL edge
foreach node xsa.sn xsb.sn xsc.sn xsd.sn xse.sn xsf.sn xsg.sn xsh.sn
  meas tran level find v($node) at=11.025n
  echo "selected $node sn_10ns_v = $&level"
end
.endc

.end
