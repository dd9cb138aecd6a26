# Write and Read Path on SKY130

The write and read path of the 4T cell is settled on one column of 16 extracted gc4t_bitcell cells on a single RBL, before the word-line drivers are drawn ("rhomemtile Architecture", Section 3.8). Each run writes the column through the write path, holds it for 0.5 ms and reads the cell of row 0 through a trimmed sense inverter. The figures are those of the write and read benches ("Bench Definitions", Sections 4 and 5), at every process corner at -40 °C and at 85 °C with the corner supply.

## 1 Chosen read path

The read path chosen for SKY130 keeps the cell as signed off and reads it with a read word-line rail that follows the PMOS threshold, as a rail regulated against a replica read device would. Its settings are given in the table below. They are the defaults of `benches/write_read_study.py` and are held in `rhomemtile/sizing/read_path.py`.

| item            | chosen                                                                                                         |
|-----------------|----------------------------------------------------------------------------------------------------------------|
| VNEG margin     | 0.1 V, so VNEG = VDD - 1.70 V                                                                                  |
| VRWL rule       | the source level at which a replica of PR, gate at 0.80 V, drain at 0.40 V and n-well at VDD, carries 6 uA, at most 1.70 V |
| VRWL            | 1.368 V (fs, 85 °C) to 1.682 V (sf, -40 °C) over the ten points                                                |
| PR              | W 0.84 um, L 0.15 um, as drawn                                                                                 |
| sense inverter  | the devices of Section 2.4, unchanged                                                                          |
| trim            | weights 1, 2 and 4, code 100 in this study, DC span 34 mV to 60 mV (Section 2.4)                               |
| write pulse     | 2 ns between the VDD/2 crossings of WWL                                                                        |

The figures at the ten points are given in the table below. They come from the run `python3 benches/write_read_study.py --kit sky130 --jobs 3 --tag attempt3 --vrwl-replica 0.8:0.4:6 at 2782810`, which is Attempt 3 (Section 5). write_delay (at most 2 ns) and read_delay (at most 10 ns) are both met at all ten points. The '1' margin is the least sense output inside the read window of the aged '1', less VDD/2. The last two columns give the highest RBL inside the window of the aged '1' and the time at which its output fell after the window, if it did within the 1 us read transient.

| corner | temp (°C) | VDD (V) | VRWL (V) | t_write_ns | t_read_ns | '1' margin (V) | '1' RBL in window (V) | '1' output fall (ns) |
|--------|-----------|---------|----------|------------|-----------|----------------|-----------------------|----------------------|
| tt     | -40       | 1.20    | 1.615    | 0.35       | 3.68      | +0.600         | 0.000                 | none                 |
| tt     | 85        | 1.20    | 1.439    | 0.22       | 2.08      | +0.600         | 0.089                 | 93.6                 |
| ss     | -40       | 1.08    | 1.641    | 0.35       | 3.59      | +0.540         | 0.000                 | none                 |
| ss     | 85        | 1.08    | 1.474    | 0.22       | 2.28      | +0.540         | 0.138                 | 56.5                 |
| ff     | -40       | 1.32    | 1.572    | 0.47       | 3.68      | +0.660         | 0.000                 | none                 |
| ff     | 85        | 1.32    | 1.390    | 0.22       | 1.97      | +0.660         | 0.062                 | 162.4                |
| sf     | -40       | 1.20    | 1.682    | 1.09       | 6.98      | +0.600         | 0.000                 | none                 |
| sf     | 85        | 1.20    | 1.509    | 0.35       | 2.68      | +0.600         | 0.017                 | 213.0                |
| fs     | -40       | 1.20    | 1.545    | 0.22       | 2.48      | +0.600         | 0.000                 | none                 |
| fs     | 85        | 1.20    | 1.368    | 0.22       | 2.38      | +0.600         | 0.301                 | 34.6                 |

The '0' over '1' direction sets t_write_ns wherever it is above the shortest pulse that the bisection tries (0.22 ns). A RBL level printed as 0.000 stayed within a few millivolts of ground.

The stress figures of the same run are given in the table below. oxide_v stays at or below 1.707 V against the 1.8 V limit, and the rail itself stays below the ceiling of 1.70 V at every point. The rail forward-biases the source junction of PR on RWL by up to 0.561 V at ss and -40 °C, and a read of a '0' lifts RBL above VDD by up to 0.201 V, which forward-biases the drains of every PR on the column. The junction current at these biases is not measured by this bench.

| corner | temp (°C) | oxide_v (V) | V(RWL) - VDD (V) | V(RBL) - VDD (V) |
|--------|-----------|-------------|------------------|------------------|
| tt     | -40       | 1.700       | +0.415           | +0.050           |
| tt     | 85        | 1.700       | +0.239           | -0.068           |
| ss     | -40       | 1.707       | +0.561           | +0.201           |
| ss     | 85        | 1.702       | +0.394           | +0.111           |
| ff     | -40       | 1.700       | +0.252           | -0.130           |
| ff     | 85        | 1.700       | +0.070           | -0.258           |
| sf     | -40       | 1.705       | +0.482           | +0.158           |
| sf     | 85        | 1.703       | +0.309           | -0.152           |
| fs     | -40       | 1.700       | +0.345           | -0.091           |
| fs     | 85        | 1.700       | +0.168           | -0.146           |

The choices rest on the following findings of the attempts and of the one-lever sweeps ("Write and Read Path Levers on SKY130").

- The bench measures at most 7 mV of gate voltage above VDD - VNEG, from the cell's internal nodes at ss and sf at -40 °C, with ideal WWL edges. The margin of 0.1 V leaves 93 mV for the wwl_driver. The first drawn driver took its nodes up to 145 mV past VDD - VNEG. The redrawn driver column takes oxide_v to at most 1.781 V ("Write Word-Line Driver", Section 6), so the margin and the path chosen here stand. A smaller margin lowers the written '0' and speeds the read, but the read does not need it.
- A fixed boost of VRWL over VDD cannot serve both ends ("rhomemtile Architecture", Section 1.2). At VDD + 0.4 V the aged '1' reads as '0' at ff and fs at 85 °C, while sf at -40 °C still takes 22.68 ns. The rule on the replica gives 0.31 V more rail at sf and -40 °C than at fs and 85 °C.
- PR and the sense inverter stay as drawn. In the lever sweep a wider PR (W 1.26 um) reads sf at -40 °C in 8.78 ns and a wider sense pull-down in 8.18 ns, both slower than the 6.98 ns of the drawn devices, and a narrower or longer PR misses the row there.
- The study reads with the mid code 100. The code range is kept for the calibration routine, which is not written yet.

The limits of this choice are that the study runs the process corners only, with no mismatch samples, that the drivers and the route from the array edge to the sense inverter are estimates, and that the forward-biased junctions are not characterised.

## 2 Bench

### 2.1 Column and drivers

The template `benches/write_read.cir` is rendered per kit and point by `benches/write_read_study.py`, with the kit's models for the process corner and the extracted cell of the last signoff run (`build/signoff/gc_sky130/netlists/gc4t_bitcell.spice`). The runner stops with an error if that netlist is missing. The cell under test is row 0 with its own WWL and RWL. Rows 1 to 15 share one WWL, and their RWLs are at ground. All 16 cells share WBL and RBL.

The drivers that are not drawn yet are ideal PWL sources, listed in the table below. Write pulse widths are measured between the middles of the two WWL edges.

VRWL is a level of each run. It is VDD in Attempt 1. In the later attempts it is found before the run at the run's own corner, supply and temperature, as a rail regulated against a replica read device would set it. The replica is a copy of the extracted PR with its gate at a reference level, its drain at a second reference level and its n-well at VDD, and VRWL is the source level at which it carries the reference current, found by a DC sweep in 1 mV steps. The rail never rises above the oxide limit less the VNEG margin (1.70 V), and a run whose replica cannot reach its current below that ceiling is printed at the ceiling.

| source    | net                          | levels                                  | edge   |
|-----------|------------------------------|-----------------------------------------|--------|
| vwwl_cell | WWL of row 0                 | VDD, VNEG = VDD - (1.8 V - 0.1 V)       | 20 ps  |
| vwwl_rest | WWL of rows 1 to 15          | VDD, VNEG                               | 20 ps  |
| vwbl      | WBL                          | 0, VDD                                  | 20 ps  |
| vpc       | gate of the pre-discharge    | VDD through write and hold, 0 for read  | 20 ps  |
| vrwl      | RWL of row 0                 | 0, VRWL of the attempt                  | 100 ps |
| vtrim0-2  | trim code bits               | 0 or VDD, code 100                      | DC     |

### 2.2 Sequence

One run reads an aged '0' and a second run reads an aged '1' with the same trim code. In both runs all 16 cells are first written with the opposite data by a 2 ns pulse, and then with the data by the pulse under test. WBL then moves to the level opposite the data for the hold. The events are given in the table below, with the times of the read phase taken from the rise of RWL, which is 0.5 ms after the hold starts.

| event                                         | time                         | run         |
|-----------------------------------------------|------------------------------|-------------|
| first WWL pulse, opposite data, all rows      | falls at 1.00 ns, 2 ns wide  | both        |
| WBL to the data                               | 5.02 ns                      | both        |
| second WWL pulse, data, all rows              | falls at 7.04 ns, under test | both        |
| WBL to the opposite level, hold starts        | 2 ns after the second pulse  | both        |
| WBL to 0                                      | RWL - 8.58 ns                | aged '0'    |
| rows 1 to 15 rewritten '0', 2 ns pulse        | falls at RWL - 6.56 ns       | aged '0'    |
| WBL back to VDD                               | RWL - 2.54 ns                | aged '0'    |
| pre-discharge released                        | RWL - 0.52 ns                | both        |
| RWL rises to VRWL                             | hold start + 0.5 ms          | both        |
| end of the read transient                     | RWL + 1 us                   | both        |

The rewrite leaves the neighbours with fresh '0' levels, which clamp RBL lowest ("Bench Definitions", Section 5). In the aged '1' run no row is rewritten and WBL stays at ground.

### 2.3 RBL load

The extracted cells carry their own RBL wiring. The lumped capacitor crbl_route stands for the route from the array edge through the column mux to the sense inverter, which is not drawn. It is taken as the RBL wiring of one extracted cell times 16, plus 25%. The wiring is therefore counted about 2.25 times, which is a conservative first load. The parts of the RBL load are given in the table below, with the device part from a small-signal point at tt, 85 °C and RBL at 0.32 V (Section 3.5).

| part                                                  | capacitance |
|-------------------------------------------------------|-------------|
| RBL wiring of one extracted cell                      | 0.656 fF    |
| RBL wiring of the 16 cells                            | 10.49 fF    |
| crbl_route                                            | 13.11 fF    |
| devices on RBL (16 PR, pre-discharge, sense input)    | 11.29 fF    |
| total                                                 | 34.90 fF    |

### 2.4 Sense inverter and trim

The sense inverter is drawn at transistor level from the kit's devices. Its trim legs are NMOS pairs in parallel with the pull-down, each a leg device with its gate on RBL in series with a switch whose gate is one code bit. Bit 0 switches one unit pair, bit 1 two and bit 2 four, so a higher code lowers the trip. The output drives a 2 fF load. The sizes are given in the table below.

| device              | type | W (um) | L (um) | count per bit 0, 1, 2 |
|---------------------|------|--------|--------|-----------------------|
| sense_up            | PMOS | 0.42   | 0.30   | 1                     |
| sense_down          | NMOS | 0.42   | 0.15   | 1                     |
| trim leg            | NMOS | 0.42   | 0.15   | 1, 2, 4               |
| trim switch         | NMOS | 0.42   | 0.15   | 1, 2, 4               |
| predischarge        | NMOS | 0.84   | 0.15   | 1                     |

The DC trip at every code, where the output crosses VDD/2, is given in the table below. It falls monotonically with the code at all three points, and the whole code range moves it by 34 mV to 60 mV.

| point        | 000    | 001    | 010    | 011    | 100    | 101    | 110    | 111    |
|--------------|--------|--------|--------|--------|--------|--------|--------|--------|
| tt, 85 °C    | 0.5458 | 0.5264 | 0.5147 | 0.5063 | 0.4997 | 0.4944 | 0.4899 | 0.4859 |
| ss, -40 °C   | 0.5119 | 0.5014 | 0.4949 | 0.4901 | 0.4863 | 0.4832 | 0.4805 | 0.4781 |
| fs, -40 °C   | 0.6204 | 0.6090 | 0.6019 | 0.5967 | 0.5927 | 0.5893 | 0.5865 | 0.5840 |

These trips come from the run `python3 benches/write_read_study.py --kit sky130 --jobs 2 --trip tt:85 --trip ss:-40 --trip fs:-40 at fe0aa34-dirty`.

### 2.5 Figures

The figures that each run prints are defined in the table below. The read window is 10 ns from RWL crossing VDD/2.

| figure          | definition                                                                                   |
|-----------------|----------------------------------------------------------------------------------------------|
| t_read_ns       | RWL crossing VDD/2 to the sense output falling through VDD/2, aged '0'                       |
| one_margin_v    | least sense output inside the read window, aged '1', less VDD/2                              |
| oxide_v         | largest gate-to-terminal voltage of any MOS in the bench over the transient, cells included  |
| rwl_forward_v   | largest V(RWL) - VDD, forward bias of the PR source junction                                  |
| rbl_forward_v   | largest V(RBL) - VDD, forward bias of the PR drain junctions on RBL                           |
| t_write_ns      | shortest data pulse after which the aged data reads back inside the window, worse direction  |

t_write_ns is found for '0' over '1' and for '1' over '0' by bisection between 0.1 ns and 8 ns in 6 steps, which resolves 0.123 ns, after one run at 8 ns. A direction that fails at 8 ns prints the 8 ns bound. A '0' reads back when its output falls inside the window, and a '1' when its output stays above VDD/2 through the window. If the output of an aged '0' never falls within the 1 us read transient, no crossing is printed and the delay is reported as above 1000 ns. A run whose transient ends early, whose figure is missing or not a number, or whose simulator reports an error fails the study.

Every run uses one thread and seed 1, TSTEP 10 ps and TMAX 5 us. Two idle pulse sources with a 100 ps period add breakpoints through the writes and from the rewrite to 15 ns after RWL rises, so the step stays short where the edges and the read are. The transient is bounded at its length over TMAX in steps, plus 20 steps per pacing pulse, plus 20,000. Each run took about 7,400 steps. The nodes saved are those that the measures and the oxide probe read.

## 3 Attempt 1

### 3.1 Settings

Attempt 1 uses the cells as signed off, VNEG margin 0.1 V, VRWL equal to VDD, PR at W 0.84 um and L 0.15 um, the sense inverter of Section 2.4 and the mid trim code 100. The code is fixed for this attempt, and the calibration search is not part of it. The runner now defaults to the chosen read path, and `--vrwl-boost 0` gives the settings of this attempt.

### 3.2 Figures

The figures at the ten points are given in the table below. They come from the run `python3 benches/write_read_study.py --kit sky130 --jobs 3 at fe0aa34-dirty`, in which the bench, its runner and its tests were not yet committed. A delay of "> 1000" is an aged '0' whose output did not fall within the 1 us read transient.

| corner | temp (°C) | VDD (V) | t_write_ns | t_read_ns | '1' margin (V) | write_delay | read_delay |
|--------|-----------|---------|------------|-----------|----------------|-------------|------------|
| tt     | -40       | 1.20    | 8 (bound)  | > 1000    | +0.600         | not met     | not met    |
| tt     | 85        | 1.20    | 1.83       | 9.27      | +0.600         | met         | met        |
| ss     | -40       | 1.08    | 8 (bound)  | > 1000    | +0.540         | not met     | not met    |
| ss     | 85        | 1.08    | 8 (bound)  | 50.27     | +0.540         | not met     | not met    |
| ff     | -40       | 1.32    | 8 (bound)  | 102.67    | +0.660         | not met     | not met    |
| ff     | 85        | 1.32    | 0.35       | 2.77      | +0.660         | met         | met        |
| sf     | -40       | 1.20    | 8 (bound)  | > 1000    | +0.600         | not met     | not met    |
| sf     | 85        | 1.20    | 8 (bound)  | 52.47     | +0.600         | not met     | not met    |
| fs     | -40       | 1.20    | 8 (bound)  | 89.57     | +0.600         | not met     | not met    |
| fs     | 85        | 1.20    | 0.72       | 5.57      | +0.600         | met         | met        |

The '0' over '1' direction sets t_write_ns at every point. A '1' over '0' reads back after the shortest pulse that the bisection tries, so that direction prints 0.22 ns everywhere.

The storage-node levels of the aged '0' runs, from the same run, are given in the table below. SN is read before the pre-discharge is released, at RWL crossing VDD/2 and at the output crossing.

| corner | temp (°C) | '0' SN before read (V) | at RWL VDD/2 (V) | at output crossing (V) | RBL at output crossing (V) | neighbour '0' (V) | '1' SN before read (V) |
|--------|-----------|------------------------|------------------|------------------------|----------------------------|-------------------|------------------------|
| tt     | -40       | 0.500                  | 0.520            | -                      | -                          | 0.459             | 1.304                  |
| tt     | 85        | 0.377                  | 0.398            | 0.592                  | 0.633                      | 0.261             | 0.976                  |
| ss     | -40       | 0.456                  | 0.474            | -                      | -                          | 0.416             | 1.252                  |
| ss     | 85        | 0.343                  | 0.362            | 0.522                  | 0.628                      | 0.227             | 0.935                  |
| ff     | -40       | 0.530                  | 0.553            | 0.705                  | 0.545                      | 0.488             | 1.355                  |
| ff     | 85        | 0.404                  | 0.428            | 0.663                  | 0.646                      | 0.289             | 1.016                  |
| sf     | -40       | 0.644                  | 0.663            | -                      | -                          | 0.604             | 1.392                  |
| sf     | 85        | 0.507                  | 0.527            | 0.672                  | 0.457                      | 0.394             | 1.106                  |
| fs     | -40       | 0.356                  | 0.378            | 0.549                  | 0.777                      | 0.313             | 1.172                  |
| fs     | 85        | 0.258                  | 0.281            | 0.529                  | 0.717                      | 0.148             | 0.842                  |

The stress figures, the larger of the two runs at each point, are given in the table below. The last column is the time at which the output of the aged '1' fell after the read window, if it did within the 1 us read transient.

| corner | temp (°C) | oxide_v (V) | V(RWL) - VDD (V) | V(RBL) - VDD (V) | aged '1' output fall (ns) |
|--------|-----------|-------------|------------------|------------------|---------------------------|
| tt     | -40       | 1.700       | 0.000            | -0.830           | none                      |
| tt     | 85        | 1.700       | 0.000            | -0.418           | none                      |
| ss     | -40       | 1.707       | 0.000            | -1.017           | none                      |
| ss     | 85        | 1.702       | 0.000            | -0.381           | none                      |
| ff     | -40       | 1.700       | 0.000            | -0.339           | none                      |
| ff     | 85        | 1.700       | 0.000            | -0.480           | 339.9                     |
| sf     | -40       | 1.705       | 0.000            | -1.144           | none                      |
| sf     | 85        | 1.703       | 0.000            | -0.390           | none                      |
| fs     | -40       | 1.700       | 0.000            | -0.314           | none                      |
| fs     | 85        | 1.700       | 0.000            | -0.296           | 329.7                     |

### 3.3 Limits

Three of the ten points meet both write_delay and read_delay: tt, ff and fs at 85 °C. The other seven meet neither. At those seven points the aged '0' does not read inside the window after any pulse up to 8 ns, so t_write_ns prints the bound because of the read, not because the write stalls. The aged '1' reads correctly at every point, with the output at VDD through the whole window. oxide_v stays at or below 1.707 V against the 1.8 V limit, and neither junction is forward biased.

### 3.4 Analysis

The read is limited by the gate drive of PR from the written '0'. Three effects add up.

1. The '0' is written high at the cold points. The written level follows the subthreshold tail of PW and PB, which is slower cold, so after the 0.5 ms hold SN is about 0.1 V higher at -40 °C than at 85 °C at every corner, 0.36 V to 0.64 V against 0.26 V to 0.51 V. sf at -40 °C is the worst, at 0.644 V ("rhomemtile Architecture", Section 1.2).
2. The read lifts SN. RWL is the source of PR, so its rising edge couples through the gate capacitance of PR into the floating SN, and the rising RBL adds to it. At tt and 85 °C SN moves from 0.377 V before the read to 0.592 V at the output crossing, and by 0.17 V to 0.27 V at the other points that read. PR therefore reads with a source-gate voltage of about VDD - 0.6 V, not VDD minus the held level.
3. The threshold of pfet_01v8 is about 0.9 V at ss and -40 °C (finding R7), so with VRWL = VDD the lifted '0' leaves PR below threshold at tt, ss and sf at -40 °C, where RBL stays within a few millivolts of ground for the whole microsecond.

At ss and sf at 85 °C RBL charges, but slowly (50 ns), because of the low supply at ss and the high '0' at sf. The fresh '0' neighbours also clamp RBL as it rises. Their PRs conduct from RBL to their grounded RWLs once RBL is above their SN by a threshold, which is why RBL settles at least 0.30 V below VDD within the 1 us transient.

The sense inverter adds delay of its own. Its trip is close to the NMOS threshold and its currents near the trip are small, so the output falls only when RBL is well past the DC trip. At tt and 85 °C RBL is at 0.633 V at the output crossing against a DC trip of 0.500 V, and at fs and -40 °C it is at 0.777 V against 0.593 V. RBL must therefore charge 0.13 V to 0.18 V further than the DC trip alone would ask.

The '1' side has margin to trade. No aged '1' moves the output inside the window. Only ff and fs at 85 °C, whose aged '1' lies furthest below VDD (0.30 V and 0.36 V), fall within 1 us, at about 330 ns. The trim span of 34 mV to 60 mV is too narrow to move the read much, and the mid code leaves the trip at 0.49 V to 0.59 V.

oxide_v is VDD - VNEG, 1.700 V, set by the gates of PW and PB at VNEG over the n-well at VDD, plus at most 7 mV at ss and sf at -40 °C from the cell's internal nodes. WWL is an ideal source here, so no driver undershoot is included.

### 3.5 Hand check

The read at tt and 85 °C was compared with a hand estimate t = C ΔV / I for RBL to rise from ground to 0.633 V, its level at the output crossing, so that the sense delay is included in ΔV. C is the RBL load of Section 2.3, with the device part found by a small-signal point at 1 MHz with RBL at half that level. I is the DC current of one PR with RWL at VDD and RBL at the same half level. The two estimates are given in the table below.

| SN level used                              | SN (V) | I (uA) | C (fF) | estimate (ns) | simulated (ns) | simulated / estimate |
|--------------------------------------------|--------|--------|--------|---------------|----------------|----------------------|
| held level, before the read                | 0.377  | 11.58  | 34.99  | 1.91          | 9.27           | 4.85                 |
| level at the output crossing               | 0.592  | 2.347  | 34.90  | 9.41          | 9.27           | 0.99                 |

With SN at its held level the estimate is short by a factor of almost 5, which is the coupling of Section 3.4. With SN at its level during the read the estimate agrees within 2%. The estimate comes from the run `python3 benches/write_read_study.py --kit sky130 --hand tt:85 at fe0aa34-dirty`.

## 4 Attempt 2

### 4.1 Settings

Attempt 2 keeps the cell, the VNEG margin of 0.1 V, the sense inverter and the code of Attempt 1, and takes VRWL from the replica rule of Section 2.1 with the gate of the replica at 0.70 V, its drain at 0.40 V and a reference current of 4 uA.

### 4.2 Figures

The figures at the ten points are given in the table below. They come from the run `python3 benches/write_read_study.py --kit sky130 --jobs 3 --tag attempt2 --vrwl-replica 0.7:0.4:4 at 2782810`.

| corner | temp (°C) | VRWL (V) | t_write_ns | t_read_ns | '1' margin (V) | '0' SN at crossing (V) | '1' output fall (ns) | write_delay | read_delay |
|--------|-----------|----------|------------|-----------|----------------|------------------------|----------------------|-------------|------------|
| tt     | -40       | 1.516    | 1.70       | 8.98      | +0.600         | 0.736                  | none                 | met         | met        |
| tt     | 85        | 1.329    | 0.47       | 3.67      | +0.600         | 0.636                  | 402.2                | met         | met        |
| ss     | -40       | 1.544    | 1.21       | 7.69      | +0.540         | 0.709                  | none                 | met         | met        |
| ss     | 85        | 1.365    | 0.47       | 3.88      | +0.540         | 0.619                  | 329.2                | met         | met        |
| ff     | -40       | 1.472    | 1.95       | 9.68      | +0.660         | 0.752                  | none                 | met         | met        |
| ff     | 85        | 1.280    | 0.47       | 3.47      | +0.660         | 0.649                  | 649.2                | met         | met        |
| sf     | -40       | 1.588    | 8 (bound)  | 26.48     | +0.600         | 0.845                  | none                 | not met     | not met    |
| sf     | 85        | 1.402    | 0.84       | 5.48      | +0.600         | 0.732                  | none                 | met         | met        |
| fs     | -40       | 1.442    | 0.47       | 4.48      | +0.600         | 0.632                  | none                 | met         | met        |
| fs     | 85        | 1.254    | 0.47       | 4.07      | +0.600         | 0.549                  | 171.7                | met         | met        |

oxide_v is at most 1.707 V, V(RWL) - VDD at most 0.465 V and V(RBL) - VDD at most 0.145 V, all at ss and -40 °C.

### 4.3 Analysis

Nine of the ten points meet both rows. The rail rises by 0.19 V from the hot to the cold point of each corner and by 0.15 V from the fast-PMOS to the slow-PMOS corners, so the cold points that Attempt 1 could not read at all now read in 7.7 ns to 9.7 ns. The aged '1' never reaches the trip inside the window, and where it falls after the window it does so 170 ns or more after RWL rises.

sf at -40 °C still misses. Its '0' is the highest of the ten points, 0.644 V before the read and 0.845 V at the output crossing, against a replica whose gate is held at 0.70 V. The rail is therefore set for a '0' 0.15 V lower than the one that the cell holds during the read, and PR charges RBL too slowly. The write time prints the bound because the read of the '0' fails after any pulse, not because the write stalls.

The '1' side has room. The earliest fall of an aged '1' output is 171.7 ns at fs and 85 °C, and no aged '1' moves RBL by more than 0.07 V inside the window. A rule that raises the rail by about 0.1 V at every point is therefore the next step.

## 5 Attempt 3

Attempt 3 raises the gate of the replica to 0.80 V and its current to 6 uA, with every other setting as in Attempt 2. The rail rises by 0.09 V to 0.11 V at every point. Its figures are those of Section 1, and it meets both rows at all ten points.

The slowest read is 6.98 ns at sf and -40 °C, where the '0' is at 0.878 V at the output crossing and the rail at 1.682 V, 18 mV below its ceiling. The longest write is 1.09 ns at the same point. On the '1' side, the output of the aged '1' at fs and 85 °C now falls 34.6 ns after RWL rises, 24.6 ns after the window closes, with RBL at 0.301 V at the end of the window. That point sets the upper end of the rail, and the slow-PMOS point at -40 °C sets its lower end.

## 6 Levers

Each lever was moved alone from the chosen read path, and the aged '0' and aged '1' were read after the one 2 ns write at the ten points. The full tables are in "Write and Read Path Levers on SKY130", generated by `make write-read-levers-sky130` from the run `make write-read-levers at fa94b6b`. The main results are given in the table below, with the slowest read and the number of points at which both reads are correct.

| lever          | setting                          | slowest t_read_ns     | points met | finding                                                                                           |
|----------------|----------------------------------|-----------------------|------------|---------------------------------------------------------------------------------------------------|
| VRWL rule      | VDD                              | no fall (tt -40)      | 3 of 10    | Attempt 1 again. The cold points do not read.                                                    |
| VRWL rule      | VDD + 0.2 V                      | no fall (sf -40)      | 7 of 10    | ss at -40 °C reads in 562 ns and sf at -40 °C not at all.                                        |
| VRWL rule      | VDD + 0.4 V                      | 22.68 (sf -40)        | 6 of 10    | The aged '1' reads as '0' at ff and fs at 85 °C, and sf at -40 °C is still slow.                 |
| VRWL rule      | replica 0.7 V, 4 uA              | 26.48 (sf -40)        | 9 of 10    | Attempt 2.                                                                                       |
| VRWL rule      | replica 0.8 V, 6 uA (chosen)     | 6.98 (sf -40)         | 10 of 10   | Attempt 3.                                                                                       |
| VRWL rule      | replica 0.9 V, 8 uA              | 5.78 (sf -40)         | 10 of 10   | The rail reaches its 1.70 V ceiling at the cold slow points, and the aged '1' at fs and 85 °C dips 57 mV inside the window. |
| VNEG margin    | 0.05 V                           | 5.18 (sf -40)         | 10 of 10   | The lower '0' speeds the read, and oxide_v rises to 1.756 V.                                     |
| VNEG margin    | 0.02 V                           | 4.48 (sf -40)         | 10 of 10   | oxide_v is 1.786 V, 14 mV under the limit, with no driver undershoot included.                   |
| PR             | W 0.42 um                        | 33.48 (sf -40)        | 9 of 10    | The replica raises the rail for the narrower device and meets its ceiling at sf and -40 °C.      |
| PR             | W 1.26 um                        | 8.78 (sf -40)         | 10 of 10   | Slower than the drawn PR at the slowest point, because the larger gate lifts SN further and loads RBL. |
| PR             | L 0.30 um                        | 99.98 (sf -40)        | 6 of 10    | The replica follows the longer device up to its ceiling, and the read is too weak.              |
| sense          | pull-down and legs wide          | 8.18 (sf -40)         | 10 of 10   | Lower DC trip, but the input load slows the slowest read.                                        |
| sense          | pull-up L 1.0 um                 | 7.18 (sf -40)         | 10 of 10   | Lower DC trip with no gain in speed.                                                             |
| trim code      | 000                              | 7.68 (sf -40)         | 10 of 10   | The highest trip.                                                                                |
| trim code      | 111                              | 6.78 (sf -40)         | 10 of 10   | The lowest trip. The whole code range moves the slowest read by 0.9 ns.                           |

PR resized here is the device of the extracted netlist with its width, length and diffusion areas changed and the wiring as drawn, and the replica is resized with it. The trim span of the drawn legs is 34 mV to 60 mV at tt and 85 °C, ss and -40 °C and fs and -40 °C, and legs of twice the width widen it to 84 mV to 91 mV. The span is left as drawn until the calibration routine shows what it must cover. The write pulse width is the lever that t_write_ns bisects, and at the chosen read path the longest write that the read needs is 1.09 ns against the 2 ns pulse.

t_read_ns is resolved to about 0.1 ns, because the output falls within one step of the 100 ps step pacing. Beyond 15 ns after RWL rises the pacing stops, and delays above that are resolved more coarsely. Both resolutions are fine against the 10 ns limit.

## 7 Hand check of the chosen read

The read at tt and 85 °C on the chosen read path was compared with a hand estimate t = C ΔV / I, made as in Section 3.5. RBL rises from ground to 0.734 V, its level at the output crossing, with RWL at the rail of that point (1.439 V). I is the DC current of one PR with RBL at half that level, and C the RBL load with its device part from a small-signal point at the same level. The two estimates are given in the table below. They come from the run `python3 benches/write_read_study.py --kit sky130 --hand tt:85 --tag chosen at fa94b6b`.

| SN level used                              | SN (V) | I (uA) | C (fF) | estimate (ns) | simulated (ns) | simulated / estimate |
|--------------------------------------------|--------|--------|--------|---------------|----------------|----------------------|
| held level, before the read                | 0.377  | 39.68  | 35.19  | 0.65          | 2.08           | 3.19                 |
| level at the output crossing               | 0.676  | 12.71  | 35.04  | 2.02          | 2.08           | 1.03                 |

With SN at its level during the read the estimate agrees within 3%. With SN at its held level it is short by a factor of 3.2, which is the lift of SN by the rising RWL and RBL, now 0.30 V because the rail swings further than VDD.

## 8 Crossings

The chosen read path was run once at the crossings that the specification's ranges allow beyond the ten points: ss and sf at -40 °C with 1.32 V, and ff at 85 °C with 1.08 V. The passives of the column are the extracted cell wiring and the route capacitor crbl_route, which is an estimate, so each crossing was run with crbl_route 20% under and 20% over its estimate. The figures are given in the table below. They come from the runs `make write-read-crossings-sky130`, which ran `python3 benches/write_read_study.py --kit sky130 --jobs 2 --tag crossings_route_low --route-scale 0.8 --point ss:-40:1.32 --point sf:-40:1.32 --point ff:85:1.08` and the same with `--tag crossings_route_high --route-scale 1.2`, at fa94b6b-dirty, in which only documents and tests differed from fa94b6b.

| corner | temp (°C) | VDD (V) | crbl_route | VRWL (V)        | t_write_ns | t_read_ns | '1' margin (V) | '0' SN (V) | write_delay | read_delay |
|--------|-----------|---------|------------|-----------------|------------|-----------|----------------|------------|-------------|------------|
| ss     | -40       | 1.32    | 0.8 x      | 1.700 (ceiling) | 6.52       | 17.88     | +0.660         | 0.689      | not met     | not met    |
| ss     | -40       | 1.32    | 1.2 x      | 1.700 (ceiling) | 8 (bound)  | 20.38     | +0.660         | 0.689      | not met     | not met    |
| sf     | -40       | 1.32    | 0.8 x      | 1.700 (ceiling) | 8 (bound)  | 26.48     | +0.660         | 0.760      | not met     | not met    |
| sf     | -40       | 1.32    | 1.2 x      | 1.700 (ceiling) | 8 (bound)  | 32.28     | +0.660         | 0.761      | not met     | not met    |
| ff     | 85        | 1.08    | 0.8 x      | 1.342           | 0.22       | 1.18      | +0.273         | 0.212      | met         | met        |
| ff     | 85        | 1.08    | 1.2 x      | 1.342           | 0.22       | 1.28      | +0.506         | 0.213      | met         | met        |

ff at 85 °C with 1.08 V reads both data, with the aged '1' output dipping by 0.27 V inside the window when the route is light. The slow-PMOS crossings at -40 °C with 1.32 V fail both rows, and they are listed on `signoff/pending` under the crossings row. VNEG tracks the supply, so at 1.32 V it is only 0.38 V below ground and the '0' is written 0.12 V to 0.23 V higher than at the corner supply. The rail that this '0' needs lies above the 1.70 V ceiling, which is the same oxide limit that bounds VDD - VNEG, so neither rail can be moved further. Of the levers of Section 6, a smaller VNEG margin lowers the '0' by up to 0.08 V, and the lowest trim code gains about 0.2 ns, which together fall far short of the 8 ns to 22 ns missing here. The case is left open for the periphery issues, with these figures.

## 9 Read through the drawn driver and pre-discharge

### 9.1 Bench

With `--drawn` the runner reads the column through the drawn rwl_driver column and rbl_predischarge slices instead of the ideal vrwl source and the bench's own pre-discharge NMOS. Every other part of the bench of Section 2 is kept. RWL of row 0 carries the whole row, which is the cell under test and 17 other cells (`ROW_CELLS` in `rhomemtile/sizing/rwl_driver.py`). Each of the other cells is an extracted gc4t_bitcell on the WWL of row 0 and on an RBL of its own. Its WBL is held at ground through both write pulses and rises to VDD when the hold starts, so every cell of the row holds an aged '0' and every PR on RWL conducts in the read, which is the worst load for the driver. The connections of the drawn cells are given in the table below.

| port                      | connection                                                                                    |
|---------------------------|-----------------------------------------------------------------------------------------------|
| SEL0                      | vsel0, from ground to VDD in 100 ps, starting when the ideal vrwl source starts to rise        |
| SEL1 to SEL3              | ground                                                                                        |
| RWL0                      | the cell under test and the other 17 cells of row 0                                           |
| RWL1 to RWL3              | open, held at ground by the driver                                                            |
| WWLE0, WWLE1 to WWLE3     | WWL of row 0, WWL of rows 1 to 15                                                             |
| WWLO0 to WWLO3            | VDD, as the passing track of the bench                                                        |
| VRWL                      | vrail, at the replica rail of the point                                                        |
| RBL0 to RBL3, PC          | five four-column instances, the column under test on the first slice, PC from vpc              |
| WBL0 to WBL3              | the WBL of the slice's column, which passes through the slice                                 |
| spare slices              | RBL and WBL on ground                                                                         |

Each RBL of the other columns carries its cell, its pre-discharge slice and a capacitor (crbl1 to crbl17) that brings it to the load of the column under test. The capacitor is the RBL wiring of 15 extracted cells, plus crbl_route, plus the device capacitance of 15 PR and the sense input found by a small-signal point at 1 MHz at the run's corner and temperature, with RBL at VDD/4, RWL of those rows at ground and SN at ground.

The driver sets its own RWL edge, so the read is timed from the measured RWL crossing. The figures added to those of Section 2.5 are defined in the table below. The drawn bench measures its delays with trig and targ, because meas keeps seven significant digits of a time, which is 0.1 ns at 0.5 ms. The t_read_ns of the ideal bench is therefore printed on a grid of 0.1 ns.

| figure          | definition                                                                 |
|-----------------|----------------------------------------------------------------------------|
| t_read_ns       | RWL crossing VDD/2 to the sense output falling through VDD/2, aged '0'     |
| t_driver_ns     | SEL0 crossing VDD/2 to RWL crossing VDD/2, aged '0'                        |
| rwl_drop_v      | VRWL less V(RWL) when the sense output crosses VDD/2, aged '0'             |
| idle_rwl_v      | largest excursion of RWL1 to RWL3 from ground, both runs                   |
| oxide_v         | as in Section 2.5, with every device of the driver and the slices          |

The driver netlist is the extraction of the last signoff run by default (`build/signoff/gc_sky130/netlists/rwl_driver.spice`), or a file given with `--driver-netlist`, or the schematic of the sizing module with `--driver-schematic`. The pre-discharge is found in the same way, or given with `--predischarge-netlist`. The runner stops with an error if a netlist is missing, if its ports differ from those in the table above, or if one of its devices is not a MOS of the kit, as the subcircuit calls of a hierarchical netlist would be.

### 9.2 Figures

The slowest read point of Section 1 was run on the ideal bench and on two drawn rows, one with the schematic of `rhomemtile/sizing/rwl_driver.py` and the stand-in pre-discharge `tests/cases/rbl_predischarge_sky130.spice`, and one with the rwl_driver and rbl_predischarge extracted by `signoff run signoff/gc_sky130.toml --only lvs,pex` at ce7f39e. The figures are given in the table below. They come from the runs `python3 benches/write_read_study.py --kit sky130 --point sf:-40 --jobs 2 --out build/study/readpath_main --tag ideal`, the same with `--tag standin --drawn --driver-schematic --predischarge-netlist tests/cases/rbl_predischarge_sky130.spice`, and the same with `--tag drawn --drawn`, which reads the extracted netlists of that signoff run, all at ce7f39e.

| row         | VRWL (V) | t_write_ns | t_read_ns | t_driver_ns | '1' margin (V) | oxide_v | V(RWL) - VDD (V) | V(RBL) - VDD (V) | rwl_drop_v | idle_rwl_v | crbl1 (fF) |
|-------------|----------|------------|-----------|-------------|----------------|---------|------------------|------------------|------------|------------|------------|
| ideal       | 1.682    | 1.09       | 6.98      |             | +0.600         | 1.706   | +0.482           | +0.160           |            |            |            |
| schematic   | 1.682    | 1.33       | 8.05      | 0.224       | +0.600         | 1.737   | +0.483           | +0.163           | 0.007      | 0.000      | 33.01      |
| extracted   | 1.682    | 1.46       | 8.36      | 0.341       | +0.600         | 1.726   | +0.483           | +0.164           | 0.008      | 0.006      | 33.01      |

Both drawn rows meet write_delay (at most 2 ns) and read_delay (at most 10 ns), and the aged '1' leaves the output at VDD through the window. The extracted row reads 1.38 ns slower than the ideal bench. Its RWL falls to 21 mV under the rail just after the edge, while every RBL of the row is still low, and is 8 mV under it when the output falls, which is the drop the driver was sized for. This point is 18 mV under its ceiling, where the read is steep in the rail. On the ideal bench a rail 8 mV lower (1.674 V) reads in 7.78 ns and one 18 mV lower (1.664 V) in 8.78 ns, so the drop accounts for the slower read. These two come from the runs `python3 benches/write_read_study.py --kit sky130 --point sf:-40 --reads --jobs 1 --out build/study/readpath_main --tag boost_0.474 --vrwl-boost 0.474` and the same with 0.464, at ce7f39e. The longer read also asks for a lower '0', so t_write_ns rises from 1.09 ns to 1.46 ns.

oxide_v rises from 1.706 V to 1.726 V, 74 mV under the 1.8 V limit. The largest gate voltage is inside the driver at the select edge, where the output-stage gate d of row 0 rises 44 mV above VRWL and the level-shifter node b and the taper node c fall about 40 mV below ground. The write word lines that pass through the driver couple up to 6 mV onto RWL1 to RWL3 at their edges (idle_rwl_v), and up to 33 mV onto the internal nodes of those rows. The node levels come from the deck of the extracted aged '0' run of the same netlists, made on the branch where the bench was written and run again there with meas lines added on those nodes. That run is not part of the repository.

### 9.3 Write through the drawn WBL driver

With `--wbl-drawn` the ideal vwbl source is replaced by column 0 of the drawn `wbl_driver` row, and WBL runs through the WBL0 pass-through of the drawn `rbl_predischarge`. The option can be given alone or with `--drawn`. Alone, one pre-discharge slice carries the column on its first slot, with its other slots on ground, and it replaces the bench's own pre-discharge NMOS. With `--drawn` the column's WBL already passes through the first of the row's slices. Every other part of the bench, the sequence of Section 2.2 and the bisection of t_write_ns included, is kept, and without the option the deck is the one of Section 2. The connections of the driver are given in the table below.

| port            | connection                                                                |
|-----------------|---------------------------------------------------------------------------|
| D0              | vwbl_data, the PWL that drives WBL on the ideal bench                     |
| WE              | vwe, as described below                                                   |
| WBL0            | WBL of the column                                                         |
| SO0             | the sense output, which passes through the driver                         |
| D1 to D3        | ground                                                                    |
| WBL1 to WBL3    | open                                                                      |
| SO1 to SO3      | ground                                                                    |

WE is asserted from the start through both writes. The hold holds WBL opposite the stored bit, as the retention worst case that the read of the specification requires. An aged '0' therefore needs WBL at VDD through the hold and the read, which the driver gives with D at VDD and WE asserted, so WE stays asserted to the end of that run, and D carries the rewrite of rows 1 to 15. An aged '1' needs WBL at ground, which is the driver's rest level, so WE falls 1 ns after the hold starts. Away from its edges the driven WBL then equals the ideal source of Section 2 at every time, and `tests/test_write_read_study.py` checks this on the rendered decks.

The driver sets its own WBL edges. The figures added to those of Section 2.5 are defined in the table below.

| figure       | definition                                                                                   |
|--------------|----------------------------------------------------------------------------------------------|
| t_wbl_ns     | D crossing VDD/2 to WBL crossing VDD/2 at the swap to the data, a fall for the aged '0' and a rise for the aged '1' |
| wbl_lag_v    | distance of WBL from the data level when the pulse under test starts, the larger of both runs |
| wbl_under_v, wbl_over_v | largest excursion of WBL below ground and above VDD, the larger of both runs     |

Note that the 16 rows of the column are written by the same two pulses, and rows 1 to 15 are rewritten together. Their WWL edges couple into WBL at once, and the driver charges the storage nodes of all 16 cells in one pulse. A column in the array writes one row at a time, so this bench loads the driver more heavily than a write does.

The driver netlist is the extraction of the last signoff run by default (`build/signoff/gc_sky130/netlists/wbl_driver.spice`), or a file given with `--wbl-driver-netlist`, or the schematic of `rhomemtile/sizing/wbl_driver.py` with `--wbl-driver-schematic`. The runner stops with an error if the netlist is missing, if its ports differ from those of `row_ports()` in that module, matched by name, or if one of its devices is not a MOS of the kit.

