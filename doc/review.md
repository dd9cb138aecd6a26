# Review Table

## 1 Findings of the design review

Each finding of the design review of the architecture is answered by a test, a bench or a run in this repository. The table below names that answer and whether it exists on the current main branch. A row marked "not yet" stays open until the part that answers it is built, and the matching rows of `signoff/pending` stay with it.

| id  | finding | answered by | state |
|-----|---------|-------------|-------|
| R1  | A fixed VNEG leaves the '0' too weak at the low-supply corner. | `vneg()` in each kit module and `tests/test_kits.py` (the rule at 1.08 V, 1.20 V and 1.32 V on both kits, and the swing inside the oxide limit). The retention bench computes VNEG from `{vdd}` with the kit's oxide limit and margin (`tests/test_retention_bench.py`). The oxide_stress_write and oxide_stress_read rows need the write and read benches. | rule, pytest and retention bench exist on both kits. Oxide rows not yet |
| R2  | A write delay measured at the end of a short pulse cannot see a write that never finishes. | the write bench, with a pytest on a synthetic slow-settling waveform | not yet |
| R3  | The read delay was defined on a freshly written '0'. | the read bench, reading a '0' held 0.5 ms | not yet |
| R4  | Reversed trim weights need not fail calibration_gain. | the one-hot trim check of the calibration routine, the trim_weights_reversed fault and pytests with reversed and swapped weights | not yet |
| R5  | A long PF may not break retention_85c, because PF also adds SN capacitance. | the PF length sweep on the extracted cell of each kit ("PF Length Sweep on SKY130" and "PF Length Sweep on SG13G2", `make pf-sweep`) and the pf_long_length_retention and pf_long_length_ratio faults. On SKY130 the 4T retention at ff falls without levelling off from 4.07 ms at L 0.15 um to 0.093 ms at 4 um, so the patch draws PF at 4 um, pf_long_length_retention catches, and pf_long_length_ratio misses because the least ratio over the corners is never below 19.8. On SG13G2 every longer PF keeps more retention (2.31 ms at 0.15 um to 4.18 ms at 4 um at ff), so the patch draws the least of them, 0.15 um, and both entries miss. The misses stand on `signoff/pending` with their figures. | done on both kits. Three entries miss |
| R6  | A single WWL per row corrupts the unselected half of the row. | half-row WWLs in the array and the pattern bench that writes both halves of one row back to back | not yet |
| R7  | The SKY130 read device has almost no gate drive at ss and -40 °C. | the write and read path study ("Write and Read Path on SKY130" and "Write and Read Path on SG13G2", `make write-read-study`), then read_delay. Attempt 1, with VRWL at VDD, reads no aged '0' within 1 us at tt, ss and sf at -40 °C on SKY130, because the RWL edge lifts the floating SN of the '0' by 0.17 V to 0.27 V during the read. Attempt 3 takes VRWL from a replica of PR (gate 0.80 V, drain 0.40 V, 6 uA, at most 1.70 V), which gives 1.368 V to 1.682 V over the ten points, and reads every aged '0' within 6.98 ns (sf, -40 °C) with no aged '1' reaching the trip inside the window. PR and the sense inverter stay as drawn. | answered by the study on both kits (SKY130 Attempt 3, SG13G2 Attempt 2). read_delay stays pending until the read bench runs on the extracted array |
| R8  | A deck rendered once per kit cannot know its corner. | command benches for read, pattern and calibration, and a pytest of the code hand-off | not yet |
| R9  | The CI budget assumed 8 cores. | stage times and the signoff core-minutes of each kit printed by `.ci/run`, and each bench timed under `taskset -c 0,1` when it lands. The two signoff runs share the cores, and their times are given in the closing note of the SG13G2 port and in "Bench Definitions", Section 3. | stage times, core-minutes and the retention bench timing exist. Other benches not yet |
| R10 | Transient runs on the extracted 16x16 array can exceed the budget and memory. | a stand-in netlist with the array's device count timed on 2 cores before the array benches, and per-bench timing. A retention run takes about 930 steps and 5 s on SKY130 and about 1,400 steps and 7 s on SG13G2. A run to the 1 s bound takes 200,000 steps, 69 s on SKY130 and 4.2 minutes on SG13G2, which set the bench's `minutes` to 3 and 10. | retention bench timed. Array stand-in not yet |
| R11 | The retention transient cannot reach a 1 s bound when the write pulse sets the step. | the retention bench (TMAX 5 us, a stop at the crossing, and a step bound of 210,000, which is 1 s over TMAX plus 10,000 steps for the writes), the pytest that runs the deck on stand-in cells against a hand C dV / I (within 1%), and each study's comparison of the extracted 4T crossing at ff with a hand C ΔV / I ("Retention Study on SKY130" and "Retention Study on SG13G2", Section 4) | exists |
| R12 | The first work items were too large to end at a checkable state. | work filed in items of about three hours, each ending at a `signoff run` state. The bitcell item ends with drc, lvs and pex passing for gc4t_bitcell and gc2t_bitcell on SKY130. | in use |
| R13 | The pending list holds the next release and later work. | `signoff/pending`, which keeps the next-release and later rows, so no release is cut while they stand | in use |
| R14 | Measured against the level that a 1 us write reaches, write_delay cannot pass for any design. | t_write_ns redefined as the shortest pulse after which the data reads back within the read window after the 0.5 ms hold, found by bisection up to an 8 ns bound ("Bench Definitions", Section 4), the write and read path study, whose Attempt 1 applies it on both kits, and the write bench | definition and study bench exist. At the chosen read paths the study's t_write_ns is at most 1.09 ns on SKY130 and 1.21 ns on SG13G2 ("Write and Read Path on SKY130" and "Write and Read Path on SG13G2", Section 1). Write bench not yet |
| R15 | No VRWL rule based on VDD alone reads both the cold '0' and the hot aged '1'. | the write and read path study, which prints the forward bias on RWL and RBL at all ten points, and the read bench ("Bench Definitions", Section 5). The rail regulated against a replica of PR is chosen on both kits, and the bench computes it at its own corner and temperature. On SKY130 it forward-biases the PR source on RWL by up to 0.561 V and RBL by up to 0.201 V at ss and -40 °C. On SG13G2 the figures are 0.221 V and none. | VRWL rule chosen by the study. Junction current and read bench not yet |
| R16 | Aiming the trim at the meeting level is out of reach, and a code found at 27 °C is unsafe at 85 °C. | the calibration routine, which finds the code at 85 °C and the corner supply and moves the trip away from whichever decayed level reaches it first ("Bench Definitions", Section 6), and its tests | definition exists. Routine not yet |
| R17 | On SKY130 a 2:1 mux ahead of the sense inverter cannot pass the RBL levels at which the inverter trips. | a sense_trim per column at the column pitch and column_mux2 on logic levels at twice it, whose pitches `rhomemtile/floorplan.py` holds ("Floorplan and Pitches", Section 1), and the read bench | pitches fixed. column_mux2 is drawn at twice the column pitch and selects between two sensed logic bits, with a latch that holds the bit after RE falls. drc, lvs and pex pass on both kits ("Write Bit-Line Driver and Column Mux", Sections 2 and 3). The sense_trim must buffer its output, because the bare sense inverter cannot pass a rising output through the extracted SKY130 mux within 20 ns at ss and -40 °C (Section 4.2 of that note). sense_trim and the read bench not yet |
| R18 | A ring of dummy cells with WWL tied to VDD and RWL tied to ground shorts every active word line. | the dummy variants of the array bitcell, where only the dummy rows tie their word lines to the rails and the dummy columns connect like core cells with WBL on VDD and RBL on GND ("Floorplan and Pitches", Section 3), lvs of `gc_core_4x4` on both kits, and `tests/test_core.py`, which holds each half-row WWL on its own three columns and the ties of the ring | answered by the core tile on both kits. lvs of both arrays not yet |
| R19 | The slices would be drawn to a pitch that is not fixed, and on SG13G2 the second WWL track changes it. | the array bitcell with both WWL tracks on metal 3 and its variants, `rhomemtile/floorplan.py` and `tests/test_floorplan.py`. The row pitch is 2.535 um on SKY130 and 2.635 um on SG13G2, and the column pitch 2.330 um and 3.280 um ("Floorplan and Pitches", Sections 1 and 2). | done on both kits. The wwl_driver slice meets the row pitch on both kits |
| R20 | The rwl_driver carries the read current of the whole row, and the chosen SKY130 rail has no headroom at sf and -40 °C. | rwl_driver characterisation with a full row | The extracted four-slice column drives a row of 18 extracted cells, all reading '0'. At the slow read points RWL sits 8.0 mV (SKY130, sf, -40 °C) and 8.1 mV (SG13G2, fs, 85 °C) under VRWL when the far RBL crosses VDD/2, and the driver's oxide stress is at most 1.730 V over the ten points and 1.755 V at the crossings on SKY130 ("Read Word-Line Driver", Section 3, runs at 51ebbb2). Through the drawn, extracted driver and pre-discharge the slowest read point reads in 8.36 ns on SKY130 (6.98 ns with the ideal rail) and 8.31 ns on SG13G2 (7.97 ns), within read_delay (Section 4 of that note, runs at ce7f39e) |
| R21 | A signed-off periphery cell of two slices holds only one of the two abutments of the array. | `stack()` in `rhomemtile/primitives/array.py`, which stacks slices mirrored in pairs between two end caps, with its tests in `tests/test_array.py`, then drc and lvs of each periphery cell as four slices | wwl_driver, rwl_driver, rbl_predischarge, wbl_driver and column_mux2 are four slices with their end caps on both kits, drc, lvs and pex clean (`.ci/run` at 1aaa25d, "Write Word-Line Driver", Section 2, "Read Word-Line Driver", Section 2, and "Floorplan and Pitches", Section 7, and for the last two "Write Bit-Line Driver and Column Mux", Section 3). The column slices are stacked unmirrored, as the core's columns abut. row_decoder and sense_trim not yet |
