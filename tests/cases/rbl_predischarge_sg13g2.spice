* ==============================================================================
*  rbl_predischarge_sg13g2.spice   stand-in pre-discharge, four columns
* ==============================================================================

.subckt rbl_predischarge RBL0 RBL1 RBL2 RBL3 WBL0 WBL1 WBL2 WBL3 PC GND
X0 RBL0 PC GND GND sg13_lv_nmos w=0.600u l=0.130u
X1 RBL1 PC GND GND sg13_lv_nmos w=0.600u l=0.130u
X2 RBL2 PC GND GND sg13_lv_nmos w=0.600u l=0.130u
X3 RBL3 PC GND GND sg13_lv_nmos w=0.600u l=0.130u
.ends rbl_predischarge
