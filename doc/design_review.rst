=======================================
Design Review of the Bench Definitions
=======================================

1 Scope
=======

The planned benches of the gain-cell array are defined in "rhomemtile Architecture", Sections 3.3 and 3.4, and restated with their rules in "Bench Definitions". A second review of the plan raised five cases. Each case below held for the plan and is answered by a rule in "Bench Definitions". The figures come from the runs of ``benches/review/run.sh`` on the SKY130 4T bitcell, which are reported in "Review Cases on the SKY130 4T Bitcell".

2 Cases
=======

2.1 Aged '1' is never read
--------------------------

The read bench reads only a decayed '0', and calibration_gain is a ratio, so a '1' that decays below the trip before the levels meet passes every row. The read bench now also reads a '1' held 0.5 ms with WBL at ground, with the same trim code, and read_delay fails if the output flips inside the read window. At ff and 85 °C with RWL at VDD the aged '1' stays near 1.0 V and raises RBL by less than 65 mV in 10 ns. With RWL boosted by 0.3 V, one candidate of the read-path study, the same '1' charges RBL to 0.70 V to 0.97 V in 10 ns, so the case holds for the plan.

2.2 Aged neighbours hide the RBL clamp
--------------------------------------

Unselected cells holding a '0' conduct from RBL to their grounded RWL, and a fresh '0' clamps RBL lower than an aged one. A bench that ages the whole column therefore misses the last row of a refresh pass. The other 15 cells are now rewritten '0' after the hold and before the aged cell is read. On the extracted cell at ff and 85 °C the refreshed column settles 60 mV lower, and at the issue's example levels the read no longer reaches 0.66 V.

2.3 Data written with a pulse nobody uses
-----------------------------------------

write_delay refers to the level after a 1 us pulse, and the retention and read benches had no stated pulse of their own. One write pulse width (2 ns for now) is now stated and used by every bench that writes data. At ss and -40 °C a 2 ns pulse leaves the '0' at 0.43 V to 0.45 V in hold against 0.12 V to 0.15 V after 1 us, and PR conducts 10 nA to 14 nA against 2.2 uA to 3.0 uA. The bare cell needs 47 ns to 64 ns to reach 90% of its 1 us level, so the write_delay row is at risk on SKY130.

2.4 Trim code found at every condition
--------------------------------------

Each read and pattern run calibrated at its own temperature and supply, while a part keeps its code. The code is now found once per process corner and mismatch sample at 27 °C and 1.20 V and reused in every read and pattern run of that part. Not simulated. The condition was later moved to 85 °C and the corner supply by finding R16 of "Design Review of the Architecture", Section 3, because a trip raised at 27 °C moves further than the decayed levels by 85 °C.

2.5 Read of a word being written
--------------------------------

A read of the word written in the same cycle can mix old and new bits, and nothing in the plan said what it returns. Such a read returns unknown data while the write completes, the Verilog model returns X, and the pattern contains one such cycle and checks the stored word afterwards. Not simulated.

3 Verdicts
==========

The verdict of each case is given in the table below.

====  =============  ==================================================================
case  verdict        reason
====  =============  ==================================================================
1     not built yet  read bench, sense_trim and array are not built
2     not built yet  read bench and array are not built
3     not built yet  write bench is not built (wwl_driver is drawn)
4     not built yet  calibration routine and sense_trim are not built
5     not built yet  array, pattern bench and Verilog model are not built
====  =============  ==================================================================
