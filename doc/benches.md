# Bench Definitions

## 1 Operating conditions

Every bench is an ngspice deck with a title line, rendered per kit and run on the extracted cells, which prints its figures as `name = value`. Each run uses one thread and a fixed seed. Every limit inside a bench is a count of steps or iterations, and TSTEP and TMAX are set explicitly. Only the measured nodes are saved. Every deck that measures a level held on a storage node sets gmin to 1e-15 S, because ngspice places gmin across every junction diode of the SKY130 models and its 1 pS default leaks more into the node than the real junctions do ("Gain-Cell Sizing on SKY130", Section 3).

The corners are listed in the table below.

| corner | process | VDD    | temperature |
|--------|---------|--------|-------------|
| tt     | tt      | 1.20 V | 27 °C       |
| ss     | ss      | 1.08 V | -40 °C      |
| ff     | ff      | 1.32 V | 85 °C       |
| sf     | sf      | 1.20 V | 85 °C       |
| fs     | fs      | 1.20 V | -40 °C      |

A row that asks for both temperatures runs each process at -40 °C and at 85 °C with the corner's supply.

VNEG is a source in every bench and tracks the supply as VNEG = VDD - (oxide limit - margin). The margin is 0.1 V on both kits. The write and read path study measures at most 7 mV of bootstrap above VDD - VNEG with ideal WWL edges. The drawn wwl_driver, extracted as its four-slice column into four rows of extracted cells, takes oxide_v to at most 1.781 V on SKY130 and 1.630 V on SG13G2 over the ten points and the crossings, about 20 mV inside the margin ("Write Word-Line Driver", Section 6). The resulting levels are given in the table below.

| VDD    | VNEG, SKY130 (limit 1.8 V) | VNEG, SG13G2 (limit 1.65 V) |
|--------|----------------------------|-----------------------------|
| 1.08 V | -0.62 V                    | -0.47 V                     |
| 1.20 V | -0.50 V                    | -0.35 V                     |
| 1.32 V | -0.38 V                    | -0.23 V                     |

## 2 Writing data

Every bench writes its data through the write path, with the bench's VNEG and the write pulse below, and never by initial conditions. The write pulse is the time that the wwl_driver input is held asserted, measured between its VDD/2 crossings.

| parameter         | value | status                                      |
|-------------------|-------|---------------------------------------------|
| write pulse width | 2 ns  | provisional, equal to the write_delay limit |

The width is set again from the worst t_write_ns that the write bench measures, plus margin, and it must never exceed the write_delay limit. The retention, read, calibration and pattern benches all use this one width. The 1 us pulse of the write bench is a reference for the settled level and is used for no data.

Hold is WWL at VDD, RWL and RBL at ground, and WBL at the level opposite the stored bit.

## 3 Retention bench

Eight 4T cells and eight 2T cells are written, four of each type '0' and four '1', and then held. The retention time is the earliest time at which the highest SN among the '0' cells of one type meets the lowest SN among its '1' cells, which is the estimate of the reference paper ("4T Gain-Cell with Internal-Feedback for Ultra-Low Retention Power at Scaled CMOS Nodes", Section II). A 4T run that reaches the 1 s bound prints the bound as a lower limit, and a 2T run that reaches it fails.

The template is `benches/retention.cir`, which `make` renders per kit into `build/<kit>/benches/retention.cir` with the kit's oxide limit and VNEG margin. Each cell is written twice through WWL, first with the opposite data and then with its data, and the hold starts when every WBL has moved to the level opposite its bit. The deck uses TSTEP 10 ps and TMAX 5 us, saves only the 16 storage nodes and a crossing marker, stops when both cell types have crossed, and bounds the transient at 210,000 steps, which is 1 s over TMAX plus 10,000 steps for the writes. It writes the storage nodes to `retention.dat`, and `python3 -m rhomemtile.retention` reads them and prints the figures below. A run that ends before the 1 s bound without a 4T crossing fails, because its lower limit is undecided.

| figure       | definition                                             |
|--------------|--------------------------------------------------------|
| t_ret_4t_ms  | retention time of the 4T cells                         |
| t_ret_2t_ms  | retention time of the 2T cells in the same run         |
| ratio_4t_2t  | t_ret_4t_ms over t_ret_2t_ms                           |

The cost of one run is given in the table below, for a run that stops at its crossing and for one that reaches the 1 s bound, each on one core. The bench's `minutes` in each configuration is set from the bound run.

| kit    | steps to the crossing | time to the crossing | time to the bound | minutes |
|--------|-----------------------|----------------------|-------------------|---------|
| SKY130 | about 930             | 5 s                  | 69 s              | 3       |
| SG13G2 | about 1,400           | 7 s                  | 4.2 min           | 10      |

With TMAX 5 us the 2T crossing at the fast corners of SKY130, about 1 us after hold start, lies up to 9% from the crossing found with TMAX 50 ns, while the 4T figures agree within 0.01% ("Retention Study on SKY130", Section 4).

On SG13G2 gate tunnelling discharges a held '1' while junction leakage charges a held '0', and both settle near 0.62 V at 85 °C. In a mismatch sample whose '1' cells settle a few millivolts above its '0' cells the levels never meet, and the run reaches the 1 s bound and prints it as a lower limit, as the definition asks. That figure says nothing of how long the levels stay apart by more than the sense path can resolve ("Retention Study on SG13G2", Section 3).

## 4 Write bench

The write bench drives the wwl_driver of one half row and writes the cell farthest from it. A write is judged complete by what the read needs, not by settling, because the '0' write ends in a subthreshold tail of roughly constant step per decade of time. t_write_ns is the shortest write pulse, measured at the driver input between its VDD/2 crossings, after which the data reads back correctly within the read window after the 0.5 ms hold at the same corner. Both '0' over '1' and '1' over '0' are written, and the worse is printed. The bench finds the width by bisection over a fixed number of steps between 0.1 ns and 8 ns. A write that no pulse up to 8 ns completes prints the 8 ns bound, so a stalled write fails. The SN level reached after a 1 us pulse is printed for information only.

| figure      | definition                                                                     |
|-------------|--------------------------------------------------------------------------------|
| t_write_ns  | shortest pulse that reads back after the hold, worse of the two directions     |
| oxide_v     | largest gate-to-terminal voltage of any MOS device in the bench                |

## 5 Read bench

The read bench is a command bench. It reads SIGNOFF_CORNER and SIGNOFF_SEED and runs its deck with the trim code of that process corner and sample (Section 6). RBL is pre-discharged, and RWL is then raised. RWL rises to VRWL, which the bench computes at its own corner, supply and temperature as the source level at which a replica of the extracted PR, its gate and drain at the reference levels of the kit and its n-well at VDD, carries the reference current of the kit. The rail never exceeds the oxide limit less the VNEG margin. The reference levels and currents are those chosen by the write and read path study ("Write and Read Path on SKY130" and "Write and Read Path on SG13G2", Section 1). The read window is 10 ns from RWL crossing VDD/2, which is the read_delay limit. All reads are made on the row farthest from the sense inverter.

The bench makes two reads in one run:

1. Aged '0'. Every cell of the column is written '0' and held 0.5 ms with WBL at VDD. The other 15 cells of the column are then written '0' again, and the aged cell is read. The delay runs from RWL crossing VDD/2 to the sense output crossing VDD/2.
2. Aged '1'. Every cell of the column is written '1' and held 0.5 ms with WBL at ground, and the cell is read with the same code. The sense output must not cross VDD/2 inside the read window.

The rewrite in the first read is made because unselected cells holding a fresh '0' clamp RBL lower than aged ones, and that is the state met by the last row of a refresh pass. If the aged '1' flips inside the window, t_read_ns is printed as the bound of the read transient (1 us), so read_delay fails. The bench prints oxide_v as the write bench does, together with the largest forward bias of the PR source junctions on RWL and of the PR drain junctions on RBL, both against the n-well at VDD. A VRWL above VDD lifts RBL above VDD as well, and forward-biases the drains of every PR on that RBL.

| figure        | definition                                                                |
|---------------|---------------------------------------------------------------------------|
| t_read_ns     | delay of the aged '0' read, or the 1 us bound if the aged '1' flips       |
| oxide_v       | largest gate-to-terminal voltage of any MOS device in the bench           |
| forward_rwl_v | largest V(RWL) - VDD over the transient                                    |
| forward_rbl_v | largest V(RBL) - VDD over the transient                                    |

## 6 Calibration

The trim code of a part is found once for each process corner and mismatch sample, at 85 °C and the corner supply, and that code is used in every read and pattern run of the part at any temperature and supply. The array has no means of finding its code again in use, so the benches model a part that was trimmed once. A code found at 27 °C would be unsafe at 85 °C, where the trip moves further than the decayed levels do.

The level at which the decayed '0' and '1' meet lies near the settled '1', beyond the reach of an inverter trip, so the routine does not aim at it. It searches the 3-bit code from the most significant bit down, as an on-chip successive-approximation loop would, and at each step runs the read path at the candidate code on the decayed '0' and '1'. If the '0' reaches the trip first the trip is raised, otherwise it is lowered, so the search ends at the code with the longest sensed retention within the trim range. Before the search it measures the trip at codes 001, 010 and 100. If these steps are not in binary order within the stated tolerance, it reports a faulty trim and keeps the mid code (100), so the gain is exactly 1.00. Trip points come from short runs on the extracted read path.

Sensed retention at a code is the earliest time at which the worst decayed '0' or '1' crosses the SN trip at that code.

| figure  | definition                                                                        |
|---------|-----------------------------------------------------------------------------------|
| gain    | sensed retention at the calibrated code over sensed retention at code 100, at 85 °C |

## 7 Pattern bench

The pattern bench runs 32 cycles on gc_array_16x16 with a write and a read in each cycle, with the cycle time set from the measured delays. It writes every row, both halves and both data values, and at least one row has both halves written back to back and both read. At least 16 words are read back. Each read is strobed at a fixed time in its cycle and compared with the expected word, and a read that cannot be decided counts as an error.

One cycle reads the same word that it writes. That read is not compared, and a later cycle reads the word and compares it with the written data.

| figure         | definition                                                    |
|----------------|---------------------------------------------------------------|
| bit_errors     | bits that differ from the expected word, undecided bits included |
| bits_compared  | bits compared, the same-word read excluded                    |

## 8 Read and write of the same word

The write and read ports can address the same word in one cycle. The write then completes, and the read returns unknown data, because a '0' written over a '1' charges RBL while a '1' written over a '0' finds RBL already charged. One word can therefore mix old and new bits. The behavioural Verilog model returns X on every bit of such a read.
