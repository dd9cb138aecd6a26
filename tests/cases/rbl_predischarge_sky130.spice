* ==============================================================================
*  rbl_predischarge_sky130.spice   stand-in pre-discharge, four columns
* ==============================================================================

.subckt rbl_predischarge RBL0 RBL1 RBL2 RBL3 WBL0 WBL1 WBL2 WBL3 PC GND
X0 RBL0 PC GND GND sky130_fd_pr__nfet_01v8 w=0.840 l=0.150
X1 RBL1 PC GND GND sky130_fd_pr__nfet_01v8 w=0.840 l=0.150
X2 RBL2 PC GND GND sky130_fd_pr__nfet_01v8 w=0.840 l=0.150
X3 RBL3 PC GND GND sky130_fd_pr__nfet_01v8 w=0.840 l=0.150
.ends rbl_predischarge
