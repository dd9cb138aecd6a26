# Write and Read Path on SG13G2

The write and read path of the 4T cell is settled on one column of 16 extracted gc4t_bitcell cells on a single RBL, before the word-line drivers are drawn ("rhomemtile Architecture", Section 3.8). Each run writes the column through the write path, holds it for 0.5 ms and reads the cell of row 0 through a trimmed sense inverter. The figures are those of the write and read benches ("Bench Definitions", Sections 4 and 5), at every process corner at -40 °C and at 85 °C with the corner supply.

## 1 Chosen read path

The read path chosen for SG13G2 keeps the cell as signed off and reads it with a read word-line rail regulated against a replica read device, as on SKY130 ("Write and Read Path on SKY130", Section 1). Its settings are given in the table below. They are the defaults of `benches/write_read_study.py` and are held in `rhomemtile/sizing/read_path.py`.

| item            | chosen                                                                                                         |
|-----------------|----------------------------------------------------------------------------------------------------------------|
| VNEG margin     | 0.1 V, so VNEG = VDD - 1.55 V                                                                                  |
| VRWL rule       | the source level at which a replica of PR, gate at 0.70 V, drain at 0.40 V and n-well at VDD, carries 4 uA, at most 1.55 V |
| VRWL            | 1.230 V (ff, 85 °C) to 1.301 V (ss, -40 °C) over the ten points                                                |
| PR              | W 0.84 um, L 0.50 um, as drawn                                                                                 |
| sense inverter  | the devices of Section 2.3, unchanged                                                                          |
| trim            | weights 1, 2 and 4, code 100 in this study, DC span 42 mV to 110 mV (Section 2.3)                              |
| write pulse     | 2 ns between the VDD/2 crossings of WWL                                                                        |

The figures at the ten points are given in the table below. They come from the run `python3 benches/write_read_study.py --kit sg13g2 --jobs 2 --tag attempt2 --vrwl-replica 0.7:0.4:4 at 2782810`, which is Attempt 2 (Section 4). write_delay (at most 2 ns) and read_delay (at most 10 ns) are both met at all ten points. The columns are those of the SKY130 note.

| corner | temp (°C) | VDD (V) | VRWL (V) | t_write_ns | t_read_ns | '1' margin (V) | '1' RBL in window (V) | '1' output fall (ns) |
|--------|-----------|---------|----------|------------|-----------|----------------|-----------------------|----------------------|
| tt     | -40       | 1.20    | 1.279    | 0.72       | 6.27      | +0.600         | 0.000                 | none                 |
| tt     | 85        | 1.20    | 1.257    | 0.96       | 7.57      | +0.600         | 0.000                 | none                 |
| ss     | -40       | 1.08    | 1.301    | 0.47       | 5.28      | +0.540         | 0.000                 | none                 |
| ss     | 85        | 1.08    | 1.279    | 0.72       | 6.28      | +0.540         | 0.000                 | none                 |
| ff     | -40       | 1.32    | 1.253    | 0.72       | 6.57      | +0.660         | 0.000                 | none                 |
| ff     | 85        | 1.32    | 1.230    | 0.47       | 6.87      | +0.660         | 0.143                 | 40.6                 |
| sf     | -40       | 1.20    | 1.257    | 0.47       | 5.47      | +0.600         | 0.000                 | none                 |
| sf     | 85        | 1.20    | 1.234    | 0.59       | 6.67      | +0.600         | 0.025                 | 310.1                |
| fs     | -40       | 1.20    | 1.299    | 0.84       | 6.97      | +0.600         | 0.000                 | none                 |
| fs     | 85        | 1.20    | 1.279    | 1.21       | 8.27      | +0.600         | 0.000                 | none                 |

The '0' over '1' direction sets t_write_ns at every point. A RBL level printed as 0.000 stayed within a few millivolts of ground.

oxide_v is 1.550 V at every point against the 1.65 V limit. The rail forward-biases the source junction of PR on RWL by up to 0.221 V at ss and -40 °C, and it lies 0.09 V below VDD at ff and 85 °C. RBL stays at least 0.207 V below VDD, so the sense inverter input stays within the oxide limit. The junction current at these biases is not measured by this bench.

The choices rest on the following findings of the attempts and of the one-lever sweeps ("Write and Read Path Levers on SG13G2").

- The bench measures no gate voltage above VDD - VNEG at the ten points with ideal WWL edges, and 47 mV at the crossing of ss at -40 °C with 1.32 V (Section 7). The margin of 0.1 V covers that. The first drawn wwl_driver took its nodes up to 140 mV past VDD - VNEG, and the redrawn driver column takes oxide_v to at most 1.630 V ("Write Word-Line Driver", Section 6), so the margin and the path chosen here stand.
- The threshold of sg13_lv_pmos moves little with corner and temperature, so the rail spans only 71 mV over the ten points. Its main work is to lift the slow-PMOS corners, and at ff it stays below VDD, which keeps the aged '1' at 0.623 V from reaching the trip inside the window.
- PR and the sense inverter stay as drawn. A shorter PR is slower in the lever sweep (13.87 ns at fs and 85 °C with L 0.13 um), because the replica follows it to a lower rail, and it would take capacitance off SN, on which the retention rows rest. The sense inverter adds only 23 mV to 47 mV past its DC trip (Section 3.4), and none of its sizes swept reads more than 0.1 ns faster.
- The study reads with the mid code 100. The code range is kept for the calibration routine, which is not written yet.

The limits of this choice are those of the SKY130 study: process corners only, no mismatch samples, estimated drivers and route, and junctions that are not characterised.

## 2 Bench

### 2.1 Column and drivers

The bench is the one described for SKY130 ("Write and Read Path on SKY130", Section 2), rendered with the SG13G2 models for the process corner, the kit's simulator set-up for its OSDI devices and the extracted cell of the last signoff run (`build/signoff/gc_sg13g2/netlists/gc4t_bitcell.spice`). The cell under test is row 0 with its own WWL and RWL. Rows 1 to 15 share one WWL, and their RWLs are at ground. All 16 cells share WBL and RBL.

The drivers that are not drawn yet are ideal PWL sources, listed in the table below. Write pulse widths are measured between the middles of the two WWL edges.

| source    | net                          | levels                                  | edge   |
|-----------|------------------------------|-----------------------------------------|--------|
| vwwl_cell | WWL of row 0                 | VDD, VNEG = VDD - (1.65 V - 0.1 V)      | 20 ps  |
| vwwl_rest | WWL of rows 1 to 15          | VDD, VNEG                               | 20 ps  |
| vwbl      | WBL                          | 0, VDD                                  | 20 ps  |
| vpc       | gate of the pre-discharge    | VDD through write and hold, 0 for read  | 20 ps  |
| vrwl      | RWL of row 0                 | 0, VRWL of the attempt                  | 100 ps |
| vtrim0-2  | trim code bits               | 0 or VDD, code 100                      | DC     |

The sequence, the measures, the step control and the replica rail are those of the SKY130 bench ("Write and Read Path on SKY130", Sections 2.1, 2.2 and 2.5). The ceiling of the rail is the oxide limit less the VNEG margin, 1.55 V, which also bounds RBL at the sense inverter input. Each run took about 7,400 steps.

### 2.2 RBL load

The extracted cells carry their own RBL wiring. The lumped capacitor crbl_route stands for the route from the array edge through the column mux to the sense inverter, which is not drawn. It is taken as the RBL wiring of one extracted cell times 16, plus 25%. The parts of the RBL load are given in the table below, with the device part from a small-signal point at tt, 85 °C and RBL at 0.24 V (Section 3.5).

| part                                                  | capacitance |
|-------------------------------------------------------|-------------|
| RBL wiring of one extracted cell                      | 0.525 fF    |
| RBL wiring of the 16 cells                            | 8.40 fF     |
| crbl_route                                            | 10.50 fF    |
| devices on RBL (16 PR, pre-discharge, sense input)    | 13.54 fF    |
| total                                                 | 32.43 fF    |

### 2.3 Sense inverter and trim

The sense inverter has the structure of the SKY130 one. Each trim bit switches 1, 2 or 4 NMOS unit pairs, a leg with its gate on RBL in series with a switch on the code bit, in parallel with the pull-down, so a higher code lowers the trip. The output drives a 2 fF load. The sizes are given in the table below.

| device              | type | W (um) | L (um) | count per bit 0, 1, 2 |
|---------------------|------|--------|--------|-----------------------|
| sense_up            | PMOS | 0.30   | 0.26   | 1                     |
| sense_down          | NMOS | 0.30   | 0.13   | 1                     |
| trim leg            | NMOS | 0.30   | 0.13   | 1, 2, 4               |
| trim switch         | NMOS | 0.30   | 0.13   | 1, 2, 4               |
| predischarge        | NMOS | 0.60   | 0.13   | 1                     |

The DC trip at every code, where the output crosses VDD/2, is given in the table below. It falls monotonically with the code at all three points, and the whole code range moves it by 42 mV to 110 mV.

| point        | 000    | 001    | 010    | 011    | 100    | 101    | 110    | 111    |
|--------------|--------|--------|--------|--------|--------|--------|--------|--------|
| tt, 85 °C    | 0.5499 | 0.5118 | 0.4900 | 0.4749 | 0.4634 | 0.4542 | 0.4466 | 0.4401 |
| ss, -40 °C   | 0.5485 | 0.5347 | 0.5264 | 0.5205 | 0.5158 | 0.5121 | 0.5089 | 0.5061 |
| fs, -40 °C   | 0.5487 | 0.5209 | 0.5049 | 0.4938 | 0.4854 | 0.4786 | 0.4730 | 0.4683 |

These trips come from the run `python3 benches/write_read_study.py --kit sg13g2 --jobs 2 --trip tt:85 --trip ss:-40 --trip fs:-40 at fe0aa34-dirty`.

## 3 Attempt 1

### 3.1 Settings

Attempt 1 uses the cells as signed off, VNEG margin 0.1 V, VRWL equal to VDD, PR at W 0.84 um and L 0.50 um, the sense inverter of Section 2.3 and the mid trim code 100. The code is fixed for this attempt, and the calibration search is not part of it. The runner now defaults to the chosen read path, and `--vrwl-boost 0` gives the settings of this attempt.

### 3.2 Figures

The figures at the ten points are given in the table below. They come from the run `python3 benches/write_read_study.py --kit sg13g2 --jobs 3 at fe0aa34-dirty`, in which the bench, its runner and its tests were not yet committed.

| corner | temp (°C) | VDD (V) | t_write_ns | t_read_ns | '1' margin (V) | write_delay | read_delay |
|--------|-----------|---------|------------|-----------|----------------|-------------|------------|
| tt     | -40       | 1.20    | 2.08       | 9.97      | +0.600         | not met     | met        |
| tt     | 85        | 1.20    | 2.32       | 10.37     | +0.600         | not met     | not met    |
| ss     | -40       | 1.08    | 8 (bound)  | 23.07     | +0.540         | not met     | not met    |
| ss     | 85        | 1.08    | 8 (bound)  | 20.77     | +0.540         | not met     | not met    |
| ff     | -40       | 1.32    | 0.35       | 4.67      | +0.660         | met         | met        |
| ff     | 85        | 1.32    | 0.22       | 4.57      | +0.639         | met         | met        |
| sf     | -40       | 1.20    | 0.84       | 7.37      | +0.600         | met         | met        |
| sf     | 85        | 1.20    | 0.96       | 7.87      | +0.600         | met         | met        |
| fs     | -40       | 1.20    | 6.27       | 13.77     | +0.600         | not met     | not met    |
| fs     | 85        | 1.20    | 5.78       | 13.57     | +0.600         | not met     | not met    |

The '0' over '1' direction sets t_write_ns at every point. A '1' over '0' reads back after the shortest pulse that the bisection tries, so that direction prints 0.22 ns everywhere.

The storage-node levels of the aged '0' runs, from the same run, are given in the table below. SN is read before the pre-discharge is released, at RWL crossing VDD/2 and at the output crossing.

| corner | temp (°C) | '0' SN before read (V) | at RWL VDD/2 (V) | at output crossing (V) | RBL at output crossing (V) | neighbour '0' (V) | '1' SN before read (V) |
|--------|-----------|------------------------|------------------|------------------------|----------------------------|-------------------|------------------------|
| tt     | -40       | 0.312                  | 0.354            | 0.697                  | 0.548                      | 0.285             | 1.152                  |
| tt     | 85        | 0.380                  | 0.420            | 0.754                  | 0.488                      | 0.254             | 0.886                  |
| ss     | -40       | 0.263                  | 0.300            | 0.582                  | 0.563                      | 0.234             | 1.165                  |
| ss     | 85        | 0.329                  | 0.365            | 0.640                  | 0.493                      | 0.199             | 0.958                  |
| ff     | -40       | 0.326                  | 0.372            | 0.801                  | 0.542                      | 0.313             | 0.935                  |
| ff     | 85        | 0.365                  | 0.411            | 0.841                  | 0.479                      | 0.284             | 0.623                  |
| sf     | -40       | 0.271                  | 0.313            | 0.693                  | 0.592                      | 0.246             | 1.035                  |
| sf     | 85        | 0.337                  | 0.378            | 0.747                  | 0.530                      | 0.217             | 0.749                  |
| fs     | -40       | 0.347                  | 0.388            | 0.700                  | 0.508                      | 0.319             | 1.229                  |
| fs     | 85        | 0.413                  | 0.453            | 0.758                  | 0.448                      | 0.285             | 0.987                  |

The stress figures, the larger of the two runs at each point, are given in the table below. The last column is the time at which the output of the aged '1' fell after the read window, if it did within the 1 us read transient.

| corner | temp (°C) | oxide_v (V) | V(RWL) - VDD (V) | V(RBL) - VDD (V) | aged '1' output fall (ns) |
|--------|-----------|-------------|------------------|------------------|---------------------------|
| tt     | -40       | 1.550       | 0.000            | -0.342           | none                      |
| tt     | 85        | 1.550       | 0.000            | -0.463           | none                      |
| ss     | -40       | 1.550       | 0.000            | -0.278           | none                      |
| ss     | 85        | 1.550       | 0.000            | -0.405           | none                      |
| ff     | -40       | 1.550       | 0.000            | -0.426           | none                      |
| ff     | 85        | 1.550       | 0.000            | -0.299           | 17.2                      |
| sf     | -40       | 1.550       | 0.000            | -0.385           | none                      |
| sf     | 85        | 1.550       | 0.000            | -0.501           | 605.8                     |
| fs     | -40       | 1.550       | 0.000            | -0.308           | none                      |
| fs     | 85        | 1.550       | 0.000            | -0.424           | none                      |

### 3.3 Limits

Four of the ten points meet both write_delay and read_delay: ff and sf at both temperatures. tt at -40 °C meets read_delay at 9.97 ns but misses write_delay by less than one bisection step (2.08 ns), and tt at 85 °C misses both (2.32 ns and 10.37 ns). ss and fs miss both at both temperatures. Every point reads its aged '1' correctly inside the window. oxide_v is 1.550 V at every point against the 1.65 V limit, and neither junction is forward biased. RBL stays below VDD, so it is within the oxide limit at the sense input.

### 3.4 Analysis

The read is limited by the gate drive of PR at the slow-PMOS corners, ss and fs, with tt at the limit. Unlike SKY130, temperature moves the figures little, and the written '0' is low everywhere, 0.26 V to 0.41 V after the hold.

The gate drive is lost in the read itself. RWL is the source of PR, so its rising edge couples through the gate capacitance of PR into the floating SN, and the rising RBL adds to it. PR is long (L 0.50 um), so its gate is a large part of the SN capacitance, and SN rises by 0.31 V to 0.48 V between the hold and the output crossing. At tt and 85 °C SN moves from 0.380 V to 0.754 V, so PR reads with a source-gate voltage of about 0.45 V. The fast-PMOS corners ff and sf still read in 4.6 ns to 7.9 ns, while ss and fs take 13.6 ns to 23.1 ns.

t_write_ns follows the read. A longer pulse writes a lower '0', which the read needs at tt and fs, so fs passes at 6.27 ns and 5.78 ns. At ss no pulse up to 8 ns brings the read inside the window, and the bound is printed.

The sense inverter adds little. RBL is 23 mV to 47 mV past the DC trip at the output crossing at the three points whose trip was run (0.488 V against 0.463 V at tt and 85 °C, 0.563 V against 0.516 V at ss and -40 °C, 0.508 V against 0.485 V at fs and -40 °C).

The '1' side has almost no margin at ff and 85 °C. The aged '1' there is at 0.623 V, near the level at which gate tunnelling and junction leakage settle on this kit ("Bench Definitions", Section 3). Its output dips 21 mV inside the window and falls 7 ns after the window closes. sf at 85 °C, with a '1' at 0.749 V, falls at about 606 ns. Any boost of VRWL or lowering of the trip at ff and 85 °C would turn this into a read error.

oxide_v is VDD - VNEG, 1.550 V, set by the gates of PW and PB at VNEG over the n-well at VDD. WWL is an ideal source here, so no driver undershoot is included, and the cell adds no measurable bootstrap.

### 3.5 Hand check

The read at tt and 85 °C was compared with a hand estimate t = C ΔV / I for RBL to rise from ground to 0.488 V, its level at the output crossing, so that the sense delay is included in ΔV. C is the RBL load of Section 2.2, with the device part found by a small-signal point at 1 MHz with RBL at half that level. I is the DC current of one PR with RWL at VDD and RBL at the same half level. The two estimates are given in the table below.

| SN level used                              | SN (V) | I (uA) | C (fF) | estimate (ns) | simulated (ns) | simulated / estimate |
|--------------------------------------------|--------|--------|--------|---------------|----------------|----------------------|
| held level, before the read                | 0.380  | 15.25  | 32.70  | 1.05          | 10.37          | 9.92                 |
| level at the output crossing               | 0.754  | 1.299  | 32.43  | 12.18         | 10.37          | 0.85                 |

With SN at its held level the estimate is short by a factor of about 10, which is the coupling of Section 3.4. With SN at its level at the crossing the estimate is 17% long, because SN is lower than that for most of the read. The estimate comes from the run `python3 benches/write_read_study.py --kit sg13g2 --hand tt:85 at fe0aa34-dirty`.

## 4 Attempt 2

Attempt 2 keeps the cell, the VNEG margin of 0.1 V, the sense inverter and the code of Attempt 1, and takes VRWL from the replica rule with the gate of the replica at 0.70 V, its drain at 0.40 V and a reference current of 4 uA. Its figures are those of Section 1, and it meets both rows at all ten points, so it is the chosen read path and no third attempt is needed.

Against Attempt 1, the rail adds 0.20 V to 0.22 V at ss, 0.08 V to 0.10 V at fs, 0.06 V to 0.08 V at tt and 0.03 V to 0.06 V at sf, and it takes 0.07 V to 0.09 V off at ff. The slowest read falls from 23.07 ns (ss, -40 °C) to 8.27 ns (fs, 85 °C), and every write completes in 1.21 ns or less because the read no longer needs a lower '0'. The aged '1' at ff and 85 °C, which fell 7 ns after the window in Attempt 1, now falls 40.6 ns after RWL rises, with RBL at 0.143 V at the end of the window.

fs at 85 °C sets the read. Its '0' is the highest of the ten points, 0.413 V before the read and 0.805 V at the output crossing, and RBL crosses the trip at 0.457 V.

## 5 Levers

Each lever was moved alone from the chosen read path, and the aged '0' and aged '1' were read after the one 2 ns write at the ten points. The full tables are in "Write and Read Path Levers on SG13G2", generated by `make write-read-levers-sg13g2` from the run `make write-read-levers at 0f0c674`. The main results are given in the table below.

| lever          | setting                          | slowest t_read_ns     | points met | finding                                                                                           |
|----------------|----------------------------------|-----------------------|------------|---------------------------------------------------------------------------------------------------|
| VRWL rule      | VDD                              | 23.07 (ss -40)        | 5 of 10    | Attempt 1 again, with its aged '1' at ff and 85 °C falling just after the window.                |
| VRWL rule      | VDD + 0.2 V                      | 6.28 (ss 85)          | 9 of 10    | The aged '1' reads as '0' at ff and 85 °C.                                                       |
| VRWL rule      | VDD + 0.4 V                      | 2.98 (ss 85)          | 8 of 10    | The aged '1' reads as '0' at ff and sf at 85 °C, and the rail is 1.72 V at ff, above the oxide limit. |
| VRWL rule      | replica 0.6 V, 3 uA              | 17.67 (fs 85)         | 1 of 10    | The rail lies below VDD at most points.                                                          |
| VRWL rule      | replica 0.7 V, 4 uA (chosen)     | 8.27 (fs 85)          | 10 of 10   | Attempt 2.                                                                                       |
| VRWL rule      | replica 0.8 V, 6 uA              | 4.38 (fs 85)          | 10 of 10   | The aged '1' at ff and 85 °C dips 123 mV inside the window.                                      |
| VNEG margin    | 0.05 V                           | 7.07 (fs 85)          | 10 of 10   | The lower '0' speeds the read, and oxide_v rises to 1.600 V.                                     |
| VNEG margin    | 0.02 V                           | 6.47 (fs 85)          | 10 of 10   | oxide_v is 1.630 V, 20 mV under the limit, with no driver undershoot included.                   |
| PR             | L 0.13 um                        | 13.87 (fs 85)         | 9 of 10    | The replica follows the shorter device to a lower rail, and the read is slower.                  |
| PR             | L 0.30 um                        | 8.07 (fs 85)          | 10 of 10   | Within 0.2 ns of the drawn PR.                                                                   |
| PR             | W 1.26 um                        | 8.57 (fs 85)          | 10 of 10   | Slower than the drawn PR at the slowest point.                                                   |
| sense          | pull-down and legs wide          | 8.57 (fs 85)          | 10 of 10   | No gain.                                                                                          |
| sense          | pull-up L 1.0 um                 | 8.17 (fs 85)          | 10 of 10   | 0.1 ns faster at the slowest point.                                                              |
| trim code      | 000                              | 10.17 (fs 85)         | 9 of 10    | The highest trip misses read_delay at fs and 85 °C by 0.17 ns.                                    |
| trim code      | 111                              | 7.87 (fs 85)          | 10 of 10   | The lowest trip.                                                                                  |

The rule on the replica is chosen between the settings that meet all ten points because it keeps the aged '1' at ff and 85 °C from moving the sense output at all, and because a higher rail at that point would also raise it at ff and 85 °C with 1.08 V, where the aged '1' is lower still (Section 7). The code range reaches a read delay above the limit at code 000, so the calibration routine must be checked against read_delay at fs and 85 °C once it is written. The trim span of the drawn legs is 42 mV to 110 mV at tt and 85 °C, ss and -40 °C and fs and -40 °C, and legs of twice the width widen it to 63 mV to 144 mV. The span is left as drawn until the calibration routine shows what it must cover. At the chosen read path the longest write that the read needs is 1.21 ns against the 2 ns pulse.

## 6 Hand check of the chosen read

The read at tt and 85 °C on the chosen read path was compared with a hand estimate t = C ΔV / I, made as in Section 3.5. RBL rises from ground to 0.496 V, its level at the output crossing, with RWL at the rail of that point (1.257 V). The two estimates are given in the table below. They come from the run `python3 benches/write_read_study.py --kit sg13g2 --hand tt:85 --tag chosen at fa94b6b`.

| SN level used                              | SN (V) | I (uA) | C (fF) | estimate (ns) | simulated (ns) | simulated / estimate |
|--------------------------------------------|--------|--------|--------|---------------|----------------|----------------------|
| held level, before the read                | 0.380  | 19.65  | 32.71  | 0.83          | 7.57           | 9.16                 |
| level at the output crossing               | 0.789  | 1.863  | 32.41  | 8.63          | 7.57           | 0.88                 |

With SN at its level at the crossing the estimate is 14% long, because SN is lower than that for most of the read. With SN at its held level it is short by a factor of 9, which is the lift of SN through the gate of the long PR, 0.41 V at this point.

## 7 Crossings

The chosen read path was run once at the crossings of the SKY130 note ("Write and Read Path on SKY130", Section 8): ss and sf at -40 °C with 1.32 V, and ff at 85 °C with 1.08 V, each with crbl_route 20% under and 20% over its estimate. The figures are given in the table below. They come from `make write-read-crossings-sg13g2`, which ran `python3 benches/write_read_study.py --kit sg13g2 --jobs 2 --tag crossings_route_low --route-scale 0.8 --point ss:-40:1.32 --point sf:-40:1.32 --point ff:85:1.08` at 0f0c674 and the same with `--tag crossings_route_high --route-scale 1.2` at 0f0c674-dirty, in which only the README and `signoff/pending` differed from 0f0c674.

| corner | temp (°C) | VDD (V) | crbl_route | VRWL (V) | t_write_ns | t_read_ns | '1' margin (V) | '0' SN (V) | oxide_v (V) | write_delay | read_delay |
|--------|-----------|---------|------------|----------|------------|-----------|----------------|------------|-------------|-------------|------------|
| ss     | -40       | 1.32    | 0.8 x      | 1.338    | 8 (bound)  | 25.77     | +0.660         | 0.496      | 1.597       | not met     | not met    |
| ss     | -40       | 1.32    | 1.2 x      | 1.338    | 8 (bound)  | 33.47     | +0.660         | 0.496      | 1.596       | not met     | not met    |
| sf     | -40       | 1.32    | 0.8 x      | 1.275    | 1.95       | 9.87      | +0.660         | 0.378      | 1.550       | met         | met        |
| sf     | -40       | 1.32    | 1.2 x      | 1.275    | 3.19       | 11.17     | +0.660         | 0.378      | 1.550       | not met     | not met    |
| ff     | 85        | 1.08    | 0.8 x      | 1.189    | 0.22       | 3.07      | +0.477         | 0.214      | 1.550       | met         | met        |
| ff     | 85        | 1.08    | 1.2 x      | 1.189    | 0.22       | 3.37      | +0.511         | 0.215      | 1.550       | met         | met        |

ff at 85 °C with 1.08 V reads both data. The aged '1' there is at 0.532 V, and the rail at 1.189 V keeps its output within 63 mV of VDD inside the window. The slow-PMOS crossings at -40 °C with 1.32 V fail, ss with either route and sf with the heavier one, and they are listed on `signoff/pending` under the crossings row. The replica rail hardly moves with VDD (1.338 V at ss with 1.32 V against 1.301 V with 1.08 V), while the '0', written through a VNEG that tracks VDD, is 0.23 V higher. At ss with 1.32 V oxide_v is also 1.597 V, 47 mV above VDD - VNEG, the largest bootstrap seen on this kit, which the VNEG margin of 0.1 V still covers.

Unlike SKY130, the rail has room here, 0.21 V below its 1.55 V ceiling. A probe with the gate of the replica at 0.82 V, which is VDD - 0.5 V at 1.32 V, raised the rail to 1.439 V and 1.376 V and read in 12.47 ns at ss and 6.27 ns at sf, with the heavier route (run `python3 benches/write_read_study.py --kit sg13g2 --reads --jobs 4 --tag probe_vdd_gate --vrwl-replica 0.82:0.4:4 --route-scale 1.2 --point ss:-40:1.32 --point sf:-40:1.32 at 0f0c674-dirty`). A replica reference that follows VDD is therefore the lever for these crossings. It was not chosen here, because it also raises the rail at ff and 85 °C with 1.32 V, where the aged '1' sets the upper end, and its ten-point run, crossings and lever sweep have not been made.

## 8 Read through the drawn driver and pre-discharge

The bench of the SKY130 note reads the column through the drawn rwl_driver column and rbl_predischarge slices, with the whole of row 0 on RWL ("Write and Read Path on SKY130", Section 9). The slowest read point of Section 1 was run on the ideal bench and on two drawn rows, one with the schematic of `rhomemtile/sizing/rwl_driver.py` and the stand-in pre-discharge `tests/cases/rbl_predischarge_sg13g2.spice`, and one with the rwl_driver and rbl_predischarge extracted by `signoff run signoff/gc_sg13g2.toml --only lvs,pex` at ce7f39e. The figures are given in the table below. They come from the runs `python3 benches/write_read_study.py --kit sg13g2 --point fs:85 --jobs 2 --out build/study/readpath_main --tag ideal`, the same with `--tag standin --drawn --driver-schematic --predischarge-netlist tests/cases/rbl_predischarge_sg13g2.spice`, and the same with `--tag drawn --drawn`, which reads the extracted netlists of that signoff run, all at ce7f39e.

| row         | VRWL (V) | t_write_ns | t_read_ns | t_driver_ns | '1' margin (V) | oxide_v | V(RWL) - VDD (V) | V(RBL) - VDD (V) | rwl_drop_v | idle_rwl_v | crbl1 (fF) |
|-------------|----------|------------|-----------|-------------|----------------|---------|------------------|------------------|------------|------------|------------|
| ideal       | 1.279    | 1.09       | 7.97      |             | +0.600         | 1.550   | +0.079           | -0.405           |            |            |            |
| schematic   | 1.279    | 1.21       | 8.23      | 0.152       | +0.600         | 1.550   | +0.079           | -0.405           | 0.005      | 0.000      | 31.83      |
| extracted   | 1.279    | 1.21       | 8.31      | 0.201       | +0.600         | 1.550   | +0.079           | -0.405           | 0.005      | 0.004      | 31.83      |

Both drawn rows meet write_delay (at most 2 ns) and read_delay (at most 10 ns), and the aged '1' leaves the output at VDD through the window. The extracted row reads 0.34 ns slower than the ideal bench, with RWL 5 mV under the rail when the output falls. The read depends less on the rail here than at the cold SKY130 point. On the ideal bench a rail 5 mV lower (1.274 V) reads in 8.17 ns and one 15 mV lower (1.264 V) in 8.67 ns, from the runs `python3 benches/write_read_study.py --kit sg13g2 --point fs:85 --reads --jobs 1 --out build/study/readpath_main --tag boost_0.074 --vrwl-boost 0.074` and the same with 0.064, at ce7f39e. oxide_v stays at VDD - VNEG, 1.550 V, set by the cell as on the ideal bench, since the driver swings only to 1.279 V.

The ideal bench at ce7f39e reads this point in 7.97 ns and writes it in 1.09 ns, against 8.27 ns and 1.21 ns in Section 1, which was run at 2782810. The extracted cell has changed since then (55b31a1), and Section 1 was not rerun.

The write through the drawn WBL driver (`--wbl-drawn`) uses the bench of the SKY130 note ("Write and Read Path on SKY130", Section 9.3).
