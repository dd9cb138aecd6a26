* PMOS off-state, GIDL and junction leakage at 85 C

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 85

* Lower gmin from its 1 pS default, because ngspice places gmin across every
* junction diode and the default adds about 1 pA per junction at hold biases.
.options gmin=1e-15

.param vdd=1.2 vlow=0.1 vstep=0.3
.param wp=0.42 lp=0.15

.include pmos_sky130.cir

vdd vdd 0 {vdd}

* subthreshold, Vgs 0, drain at a held '0' (PW of the 2T cell, WBL at VDD)
vsub sub 0 {vlow}
xsub sub vdd vdd vdd pmos w={wp} l={lp}

* subthreshold, Vgs 0, small |Vds| (PB holding a '1')
vstep stp 0 {vdd-vstep}
xstep stp vdd vdd vdd pmos w={wp} l={lp}

* GIDL and junction, gate at VDD, both diffusions at a '0'
vgidl gidl 0 {vlow}
xgidl gidl vdd gidl vdd pmos w={wp} l={lp}

* junction only, gate at the diffusion level
vjun jun 0 {vlow}
xjun jun jun jun vdd pmos w={wp} l={lp}

.control
set num_threads=1
foreach w 0.42 0.55 0.70 1.00
  foreach l 0.15 0.20 0.30 0.50
    alterparam wp=$w
    alterparam lp=$l
    reset
    op
    let isub  = i(vsub)*1e12
    let istep = i(vstep)*1e12
    let igidl = i(vgidl)*0.5e12
    let ijun  = i(vjun)*0.5e12
    echo "w = $w l = $l isub_pa = $&isub istep_pa = $&istep igidl_pa = $&igidl ijun_pa = $&ijun"
  end
end
.endc

.end
