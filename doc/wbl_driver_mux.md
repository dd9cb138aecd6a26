# Write Bit-Line Driver and Column Mux

Below the core every column has a write bit-line driver, and every pair of columns a 2:1 mux with a read latch. The driver takes the write data bit D and drives the column's WBL from ground to VDD. Both columns of a pair take the same bit, because the half-row WWL chooses which of them is written. The mux takes the logic outputs of the two columns' sense inverters and passes the one chosen by the column select CS to Q, and a latch holds that bit once the read strobe RE falls. With the mux a 16x16 array has 8-bit words. Both cells are drawn as column slices at the pitch of the array bitcell (`wbl_driver` at one column, `column_mux2` at two), and each signed-off cell is four slices side by side between two end caps. Their devices and sizes are held in `rhomemtile/sizing/wbl_driver.py` and `rhomemtile/sizing/column_mux2.py`, and the slices are drawn by `rhomemtile/cells/wbl_driver.py` and `rhomemtile/cells/column_mux2.py` with the geometry that they share in `rhomemtile/cells/column_slice.py`.

## 1 Write bit-line driver

A NAND of the write enable WE and D makes wblb, and an inverter drives WBL from it. While WE is asserted WBL follows D. Between writes WE is low and WBL rests at ground. The devices are given in the table below.

| device | type | drain | gate | source | body | SKY130 W x L (um) | SG13G2 W x L (um) |
|--------|------|-------|------|--------|------|-------------------|-------------------|
| pwe    | PMOS | wblb  | WE   | VDD    | VDD  | 3.00 x 0.15       | 1.00 x 0.13       |
| pd     | PMOS | wblb  | D    | VDD    | VDD  | 3.00 x 0.15       | 1.00 x 0.13       |
| nwe    | NMOS | wblb  | WE   | m      | GND  | 1.00 x 0.15       | 1.00 x 0.13       |
| nd     | NMOS | m     | D    | GND    | GND  | 1.00 x 0.15       | 1.00 x 0.13       |
| pout   | PMOS | WBL   | wblb | VDD    | VDD  | 3.00 x 0.15       | 1.00 x 0.13       |
| nout   | NMOS | WBL   | wblb | GND    | GND  | 1.00 x 0.15       | 1.00 x 0.13       |

The rest level was chosen on the retention bench of the specification ("rhomemtile Architecture", Section 3.3), which holds every WBL opposite its stored bit. `benches/wbl_driver_study.py --rest` runs that bench on the extracted cells in two more ways, once with the WBL of the 4T cells holding '1' at VDD, as a WBL resting at VDD leaves them, and once with the WBL of the 4T cells holding '0' at ground, as a WBL resting at ground leaves them. The 2T cells keep the opposite level, so that the run still stops at their crossing. The figures are given in Section 4.1. On both kits the cells hold longest with WBL at ground, because the '0' that rises through PW and PB from a WBL at VDD sets the crossing, not the '1' that falls towards a WBL at ground. The figures of the specification still come from the bench with every WBL opposite its bit, which is the worst case of any data pattern.

The NMOS of the slice share one diffusion strip, and the PMOS another, so each strip has one W. On SKY130 the pfet_01v8 is the weak side at ss and -40 °C. In the first drawn driver, an inverter followed by a NAND with a PMOS strip of 1 um, WBL rose to 90% of VDD 2.8 ns after D there (the study of Section 4 on that slice, before 2ff0f2e). The SKY130 PMOS strip is therefore 3 um wide. On SG13G2 the two pulls are close at 1 um.

## 2 Column mux and read latch

The mux is two transmission gates that pass the sense output of the even column (SOE) or the odd column (SOO) to y, the odd one while CS is asserted. The sense outputs are logic levels, because on SKY130 no pass gate conducts at the RBL levels where the sense inverter trips ("Design Review of the Architecture", Section 4, R17). A transmission gate passes y to z while RE is asserted, and z drives the inverter zb. When RE falls the input gate opens and a clocked inverter from zb closes the loop, so z holds the bit that was read while the sense output drifts. A sensed aged '1' turns to a wrong value some tens of nanoseconds after the read window (34.6 ns at fs and 85 °C on SKY130, "Write and Read Path on SKY130", Section 1). The output inverter drives Q, which equals the chosen sense output. The devices are given in the table below. Every NMOS is 0.84 x 0.15 um on SKY130 and 0.30 x 0.13 um on SG13G2, and every PMOS 1.68 x 0.15 um and 0.60 x 0.13 um. The SKY130 widths are twice the least ones for the speed at ss and -40 °C (Section 4.2).

| device | type | drain | gate | source | function |
|--------|------|-------|------|--------|----------|
| pcs, ncs | PMOS, NMOS | CSB | CS | VDD, GND | complement of the column select |
| pre, nre | PMOS, NMOS | REB | RE | VDD, GND | complement of the read strobe |
| ne, pe | NMOS, PMOS | y | CSB, CS | SOE | even column |
| no, po | NMOS, PMOS | y | CS, CSB | SOO | odd column |
| nl, pl | NMOS, PMOS | z | RE, REB | y | latch input |
| pq, nq | PMOS, NMOS | zb | z | VDD, GND | latch inverter |
| pf1, pf2 | PMOS | f1, z | zb, RE | VDD, f1 | latch feedback, pull-up |
| nf2, nf1 | NMOS | z, f2 | REB, zb | f2, GND | latch feedback, pull-down |
| pout, nout | PMOS, NMOS | Q | zb | VDD, GND | output |

CSB and REB run across the row like CS and RE, and the inverters of every slice drive them in parallel. They are nets of the signed-off cell but not its ports. Nothing in the latch fights, because its feedback is open while the input gate conducts.

## 3 Slices

A column slice is one column pitch wide (two for the mux), and its tap strips, n-well, implants and horizontal lines run from edge to edge in x, so that abutted slices merge them. Each slice has a p-tap strip on GND at its top and bottom edges. Between them lie the NMOS strips and an n-well that holds the PMOS strips between n-tap strips on VDD. The strips of the row and the vertical taps of its two end caps close one ring round the NMOS and one round the PMOS. The driver has one strip of each type, and the mux has two of each, the NMOS at the bottom and the top and the PMOS between them in one n-well with three n-tap strips. Gate contacts sit in rows beside their strip, each row on its own metal 1 track, and the control lines are such rows run from edge to edge. Nets that pass between strips run vertically on metal 2. The sizes are given in the table below, as `make` prints them.

| kit | driver slice (um) | driver cell (um) | mux slice (um) | mux cell (um) | cap (um) |
|-----|-------------------|------------------|----------------|---------------|----------|
| SKY130 | 2.330 x 10.065 | 12.190 x 10.065 | 4.660 x 15.290 | 21.510 x 15.290 | 1.435 wide |
| SG13G2 | 3.280 x 7.600 | 16.300 x 7.600 | 6.560 x 12.190 | 29.420 x 12.190 | 1.590 wide |

The driver sits below the sense_trim of its column and the mux below two drivers. The vertical tracks that carry signals through these blocks are given in the table below, with centres from the left edge of the column on SKY130 and SG13G2.

| net | layer | SKY130 (um) | SG13G2 (um) | in the driver | in the mux |
|-----|-------|-------------|-------------|---------------|------------|
| WBL | met2 | 0.260 | 0.355 | from the output to the top edge, on the bitcell's WBL track | not present |
| SO (SOE, SOO) | met2 | 1.640 | 2.145 | passes from the bottom to the top edge, on the bitcell's RBL track | from the top edge to the mux's input |
| D | met2 | 0.670 | 0.765 | from the bottom edge to the gates of pd and nd | both columns' tracks from the top edge, joined on metal 3 near the top and taken down to the bottom edge on metal 3 |
| Q | met2 | | | not present | from the output inverter to the bottom edge of the pair (SKY130 0.690, SG13G2 0.765) |

On SG13G2 every metal is one level higher, as for the bitcell ("Floorplan and Pitches", Section 2). The ports of the signed-off cells are listed in the table below.

| cell | port | layer | where |
|------|------|-------|-------|
| wbl_driver | D0 to D3 | met2 | bottom edge of each column |
| wbl_driver | WBL0 to WBL3, SO0 to SO3 | met2 | top edge of each column |
| wbl_driver | WE, VDD, GND | met1 | lines from edge to edge |
| column_mux2 | SOE0 to SOE3, SOO0 to SOO3 | met2 | top edge of each pair |
| column_mux2 | D0 to D3 | met3 | bottom edge of each pair, with both columns' tracks at the top edge |
| column_mux2 | Q0 to Q3 | met2 | bottom edge of each pair |
| column_mux2 | CS, RE, VDD, GND | met1 | lines from edge to edge |

drc, lvs and pex pass on both signed-off cells on both kits, and the tap-ring check passes with 8 device regions in `wbl_driver` and 32 in `column_mux2` (`.ci/run` on a clean clone with an empty HOME at f21bf49). `tests/test_column_slices.py` holds the pitches, the devices against the sizing tables, the drawn gates against the netlists, the spacing of shapes of different nets in the rows and across the seam of two driver slices on one mux slice, the tracks against the bitcell's and the tap rings with and without the caps. The seam of the driver with the sense_trim above it is not checked, because the sense_trim is not drawn.

## 4 Characterisation

### 4.1 Write bit-line driver

`benches/wbl_driver_study.py` drives WBL0 of the extracted four-slice row into a column of 18 extracted `gc4t_bitcell` cells (16 rows and the two dummy rows), with WBL through the WBL0 pass-through of the extracted `rbl_predischarge` row. The cells hold '0', written through the driver before the measured edges. The other three slices have D on ground and no load. The delays run from the input crossing VDD/2 to the far cell's WBL crossing VDD/2 and 90% of its swing, for D with WE asserted (data rise and fall) and for WE with D at VDD (start of a write of '1' and release to the rest level). The worst over the ten points of each kit is given in the table below, in ps. The runs were `python3 benches/wbl_driver_study.py --kit <kit> --extracted --jobs 2 --out build/study/wbl_driver_main`, at c83aa7b on SKY130 and at 800c763 on SG13G2 (`make wbl-driver-study` runs the same on the built netlist).

| kit | data rise, VDD/2 / 90% | data fall, VDD/2 / 90% | WE start, VDD/2 / 90% | WE release, VDD/2 / 90% | oxide_v of the driver (limit) |
|-----|------------------------|------------------------|-----------------------|-------------------------|-------------------------------|
| SKY130 | 919 / 1614 (ss, -40 °C) | 810 / 990 (ss, -40 °C) | 909 / 1604 (ss, -40 °C) | 777 / 956 (ss, -40 °C) | 1.504 V at ff, 85 °C (1.8) |
| SG13G2 | 170 / 280 (ss, 85 °C) | 138 / 189 (ss, 85 °C) | 164 / 274 (ss, 85 °C) | 128 / 180 (ss, 85 °C) | 1.417 V at ff, -40 °C (1.65) |

At tt and 85 °C the SKY130 row takes 278 / 389 ps for the data rise and 207 / 302 ps for the data fall. Both inputs reach WBL through two stages, and the rise is the slower edge on SKY130, where the pfet_01v8 is weakest at 1.08 V and -40 °C. D and WE must therefore be valid 1.7 ns (SKY130) and 0.3 ns (SG13G2) before WWL opens. The crossings (ss at -40 °C with 1.32 V, ff at 85 °C with 1.08 V, `--point ss:-40:1.32 --point ff:85:1.08 --out build/study/wbl_driver_cross at df39ef4`) are faster than the worst of the ten points on both kits, with rises to 90% of 448 ps (SKY130) and 177 ps (SG13G2), and the driver's oxide_v is at most 1.463 V and 1.454 V.

The edges were compared with an RC estimate at the slowest point of each kit (`--extracted --hand ss:-40` on SKY130 and `--hand ss:85` on SG13G2, `--out build/study/wbl_driver_main at 47c8a49`). R is the on-resistance of the output stage at VDD/2 from an operating point, 17.6 uA up and 63.3 uA down on SKY130 and 99.9 uA and 196.7 uA on SG13G2. C is the extracted wiring on WBL of the cells and the pre-discharge slice, plus the devices on WBL from a small-signal run, 20.8 fF to 22.0 fF on SKY130 and 17.8 fF to 18.7 fF on SG13G2. The ratios are given in the table below. The study's band is 0.72 to 1.40, so an estimate off by a factor of 2 lies outside it, and so does an estimate taken from the opposite stage, which catches a swapped edge on both kits.

| kit | 10-90% edge, simulated over estimate | estimate taken from the opposite stage |
|-----|--------------------------------------|----------------------------------------|
| SKY130 | 0.79 to 0.89 | 2.69 (rises), 0.26 (falls) |
| SG13G2 | 0.85 to 0.87 | 1.61 (rises), 0.45 and 0.46 (falls) |

The write of the farthest cell through the drawn driver is the bench of "Write and Read Path on SKY130", Section 9.3, which keeps the 2 ns pulse and the read-back of the study. The runs are given in the table below, from `python3 benches/write_read_study.py --kit <kit> --point <point> --jobs 2 --out build/study/wr_main --tag wbl --wbl-drawn`, at df39ef4 on SKY130 and at 47c8a49 on SG13G2, with `--drawn` added and `--tag drawn_wbl` for the rows with both drivers. The ideal rows are the same command with `--tag ideal` and neither option, at fd39d47.

| kit | point | bench | t_write_ns | t_read_ns | '1' SN (V) | WBL short of its level at the pulse (V) |
|-----|-------|-------|------------|-----------|------------|-----------------------------------------|
| SKY130 | sf, -40 °C | ideal WBL and RWL | 1.09 | 6.98 | 1.397 | |
| SKY130 | sf, -40 °C | WBL driver | 1.21 | 7.48 | 1.382 | 0.000 |
| SKY130 | sf, -40 °C | WBL and RWL drivers | 1.58 | 8.69 | 1.382 | 0.000 |
| SKY130 | ss, -40 °C | WBL driver | 0.47 | 3.79 | 1.044 | 0.008 |
| SG13G2 | fs, 85 °C | ideal WBL and RWL | 1.09 | 7.97 | 0.988 | |
| SG13G2 | fs, 85 °C | WBL driver | 1.21 | 8.07 | 0.988 | 0.000 |
| SG13G2 | fs, 85 °C | WBL and RWL drivers | 1.33 | 8.38 | 0.988 | 0.000 |
| SG13G2 | ss, 85 °C | WBL driver | 0.72 | 6.28 | 0.959 | 0.000 |

Every write is set by '0' over '1' and stays within write_delay (2 ns), and every read within read_delay (10 ns). The bench writes its 16 rows with the same two pulses, so the driver charges 16 cells and takes 16 WWL edges at once, which loads it more than a write of one row does. WBL moves up to 0.24 V (SKY130) and 0.16 V (SG13G2) below ground and 0.34 V and 0.30 V above VDD at those edges.

The rest level of Section 1 comes from the runs in the table below, `python3 benches/wbl_driver_study.py --kit <kit> --rest <point> ... --out build/study/wbl_rest at 47c8a49`, at the corner of each kit's shortest retention and at two more. The first column repeats the retention study's figures on the same cells (3.629 ms and 2.346 ms, "Floorplan and Pitches", Section 6), which checks the runner against signoff's bench. A 1000 ms entry is the bench's bound of 1 s without a crossing, a lower limit.

| kit | point | 4T retention, WBL opposite (ms) | '1' cells' WBL at VDD (ms) | '0' cells' WBL at ground (ms) |
|-----|-------|---------------------------------|----------------------------|-------------------------------|
| SKY130 | fs, 85 °C | 3.629 | 3.869 | 6.232 |
| SKY130 | tt, 85 °C | 4.032 | 4.939 | 6.482 |
| SKY130 | ss, 85 °C | 4.031 | 5.061 | 7.187 |
| SG13G2 | ff, 85 °C | 2.346 | 12.61 | 1000, no crossing |
| SG13G2 | tt, 85 °C | 6.459 | 1000, no crossing | 1000, no crossing |
| SG13G2 | fs, 85 °C | 9.329 | 1000, no crossing | 1000, no crossing |

### 4.2 Column mux and read latch

`benches/column_mux2_study.py` runs the extracted four-slice row with every sense output driven by the read path's trimmed sense inverter at code 100, whose RBL input is stepped between ground and VDD in 100 ps, with 1 fF of route on each sense output and 5 fF on each Q for the read data register and its route. With `--buffered` each sense inverter drives its output through two inverters, the first of the mux's own sizes and the second twice as wide. A buffer of that kind is what the sense_trim must give (Section 5). The figures are defined in the table below. Every delay and hold figure is the worst over the four pairs and both directions of Q.

| figure | definition |
|--------|------------|
| select rise, fall | CS crossing VDD/2 to Q crossing VDD/2, with RE asserted and the pair's two sense outputs at opposite levels |
| data rise, fall | the chosen sense output crossing VDD/2 to Q crossing VDD/2, with RE asserted |
| setup '1', '0' | the latest time before RE falls at which the chosen sense output may reach the bit and Q still ends within 0.1 VDD of it, by bisection over 11 steps (9.8 ps) |
| hold '1', '0' | the earliest time after RE falls at which the chosen sense output may leave the bit and Q stays within 0.1 VDD of it, by the same bisection (negative: before RE falls) |
| retain '1', '0' | largest excursion of Q over 1 us after RE falls, while the chosen sense output swings to the wrong level just after the hold time, the other one stays, and CS and D toggle every 50 ns |

The worst over the ten points of each kit is given in the table below, in ps and mV. The runs were `python3 benches/column_mux2_study.py --kit <kit> --extracted [--buffered] --jobs <n> --out build/study/mux_main`, at 6f77640 for SKY130, at c83aa7b for SG13G2 and at 800c763 for SG13G2 with `--buffered`, with the extracted row of the signoff run of the same tree.

| kit | inputs | select rise / fall | data rise / fall | setup '1' / '0' | hold '1' / '0' | retain '1' / '0' (mV) | oxide_v (V) |
|-----|--------|--------------------|------------------|-----------------|----------------|-----------------------|-------------|
| SKY130 | buffered | 4117 / 2414 | 3952 / 1762 | 2867 / 647 | -156 / -182 | 16.9 / 15.7 | 1.471 |
| SKY130 | sense inverter | undecided, see below | | | | | |
| SG13G2 | buffered | 609 / 576 | 496 / 492 | 212 / 228 | -82 / -61 | 4.2 / 23.8 | 1.395 |
| SG13G2 | sense inverter | 930 / 564 | 811 / 466 | 496 / 214 | -78 / -162 | 4.2 / 33.6 | 1.409 |

With the bare sense inverter the SKY130 row is undecided. At ss and -40 °C Q does not follow a rising sense output within the 20 ns between events, so the delay measures fail, and elsewhere the slowest delay is 12.9 ns at sf and -40 °C and 5.7 ns at tt and -40 °C. The run (`--extracted --jobs 2` over the other nine points, and `--point ss:-40` alone, `--out build/study/mux_main` and `build/study/mux_main_ss` at 6f77640) stopped when a hold search for '0' passed at both ends of its range, -16 ns and +4 ns, because the rising input never reached z, and it printed no table. The delays above are read from its delay runs. Every bit held for 1 us at every point of the other runs, with Q within 34 mV of its rail, so a sensed aged '1' that drifts after the read window cannot change Q once RE has fallen. The hold times are negative, so nothing constrains the sense output after RE falls. On SKY130 every worst delay and setup falls at ss and -40 °C, where the pfet_01v8 has little overdrive at 1.08 V. At tt and 85 °C the buffered SKY130 row takes 674 ps and 595 ps from CS and from the data to Q. At the first, least widths (0.42 um and 0.84 um) the buffered SKY130 row took 5212 ps from CS to Q and 3520 ps of setup for a '1' at ss and -40 °C (the same command at 800c763), which led to the doubled widths. The crossings (`--point ss:-40:1.32 --point ff:85:1.08 --out build/study/mux_cross --buffered at 6f77640`) are faster than the worst of the ten points on both kits, with select rises of 922 ps (SKY130) and 358 ps (SG13G2), and every bit held.

The output edge was compared with an estimate in every run. The output pair alone, its gate stepped in 10 ps into the 5 fF load, gives a 10-90% edge of 0.77 to 0.92 times 2.2 R C on SKY130 and 0.79 to 0.88 on SG13G2, with R from its on-current at VDD/2 and C from a small-signal run. In the row the same ratio is 0.79 to 1.73 on SKY130 and 0.89 to 1.41 on SG13G2, slower where zb reaches the pair as a ramp. The extracted wire on each Q adds 1.84 fF (SKY130) and 1.42 fF (SG13G2).

## 5 Open items

- The sense_trim must drive its output through a buffer. The bare sense inverter's pull-up (0.42 x 0.30 um on SKY130) charges the two transmission gates, y and z of the mux so slowly that the extracted SKY130 row does not pass a rising sense output within 20 ns at ss and -40 °C (Section 4.2). On SG13G2 the bare inverter makes the rising delays half as long again.
- On SKY130 the mux is slow at ss and -40 °C even with buffered inputs, 4.1 ns from CS to Q and 2.9 ns of setup for a '1'. Wider strips were tried once (Section 4.2). A read at that point must hold RE at least that long after the sense output settles.
- The seams of the driver with the sense_trim above it and of the mux with the blocks below it are not checked, because the sense_trim and the array are not drawn. The seam of two driver slices on one mux slice is checked by `tests/test_column_slices.py` only, not by the kit decks.
- The slices are 7.6 um to 15.3 um high, several times the height of the pre-discharge, because every gate contact sits in a row of its own beside its strip and the tap rings need a strip on each side of every device strip.
- No figure of the specification is measured through the mux yet. read_delay is defined at the sense output, and the read bench on the extracted array is not built.
