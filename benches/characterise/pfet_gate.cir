* PMOS gate current and capacitance at hold levels of SN, 85 C

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 85

* Lower gmin from its 1 pS default, because ngspice places gmin across every
* junction diode and the default adds about 1 pA per junction at hold biases.
.options gmin=1e-15

.param vdd=1.2 vgate=0.3
.param wp=0.42 lp=0.15

.include pmos_sky130.cir

vdd vdd 0 {vdd}

* PR in hold, gate on SN, RWL and RBL at ground
vgate gate 0 dc {vgate} ac 1
xgate 0 gate 0 vdd pmos w={wp} l={lp}

.control
set num_threads=1
foreach w 0.42 0.84
  foreach l 0.15 0.50
    foreach v 0.3 0.6 1.2
      alterparam wp=$w
      alterparam lp=$l
      alterparam vgate=$v
      reset
      op
      let igate = -i(vgate)*1e12
      set igate = "$&igate"
      ac lin 1 1meg 1meg
      let cgate = -imag(i(vgate))/(2*pi*1e6)*1e15
      echo "w = $w l = $l vg = $v ig_pa = $igate cg_ff = $&cgate"
    end
  end
end
.endc

.end
