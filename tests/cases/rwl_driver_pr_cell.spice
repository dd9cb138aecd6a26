* gc4t_bitcell, stand-in with unequal PR diffusions
.subckt gc4t_bitcell WBL WWL RBL RWL VDD GND WWLP
X0 RWL sn RBL VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.5 as=0.2 ps=2.1 w=0.84 l=0.15
X1 GND sn bn VDD sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X2 sn WWL bn VDD sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
X3 bn WWL WBL VDD sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
Cw0 GND RBL 6.56e-16
Cw1 GND RWL 1e-16
.ends gc4t_bitcell
