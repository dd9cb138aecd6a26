# Read Word-Line Driver

The read word-line driver takes a select from the row decoder in the VDD domain and drives one RWL between ground, where the row holds, and the read word-line rail VRWL, where it reads. A select at VDD raises RWL to VRWL. VRWL is a port and a bench source, set per point by the replica rule of the write and read path study, and it lies up to 0.56 V above VDD on SKY130 and between 0.09 V below and 0.22 V above VDD on SG13G2 ("Write and Read Path on SKY130" and "on SG13G2", Section 1). The driver is drawn as one slice per row at the row pitch of the array bitcell, and the signed-off cell `rwl_driver` is four such slices between two end caps. Its devices and sizes are held in `rhomemtile/sizing/rwl_driver.py`, and the slice, the caps and the column are drawn by `rhomemtile/cells/rwl_driver.py`.

## 1 Circuit

Two inverters in the VDD domain make selb and the delayed select seld from the select. A cross-coupled level shifter on VRWL (p1, p2) turns the select into the complementary nodes a and b. Its pull-downs reach a and b through NMOS cascodes with their gates on VDD. a is pulled down by n1 on the select and by n1b on seld, and b by n2 on selb. A taper of two inverters on VRWL (p3 and n3, then p4 and n4) follows a, and the output inverter (pout, nout) drives RWL. In hold the select is low, a is at VRWL, d is at VRWL and nout holds RWL at ground. VDD must be up before VRWL rises, because with VRWL up and VDD at ground the read word lines follow VRWL and forward-bias the source junction of every PR on them.

The devices are given in the table below. Every PMOS but those of the two input inverters sits in the one n-well on VRWL, and every NMOS sits in the substrate at ground. W is the total over the drawn fingers.

| device | type | drain | gate | source | body | SKY130 W x L (um), fingers | SG13G2 W x L (um), fingers |
|--------|------|-------|------|--------|------|----------------------------|----------------------------|
| pin    | PMOS | selb  | sel  | VDD    | VDD  | 0.84 x 0.15, 1             | 0.60 x 0.13, 1             |
| nin    | NMOS | selb  | sel  | GND    | GND  | 0.42 x 0.50, 1             | 0.30 x 0.50, 1             |
| pdl    | PMOS | seld  | selb | VDD    | VDD  | 0.84 x 0.15, 1             | 0.60 x 0.13, 1             |
| ndl    | NMOS | seld  | selb | GND    | GND  | 0.42 x 0.50, 1             | 0.30 x 0.50, 1             |
| ca     | NMOS | a     | VDD  | ma     | GND  | 1.30 x 0.15, 1             | 1.00 x 0.13, 1             |
| n1     | NMOS | ma    | sel  | GND    | GND  | 1.30 x 0.15, 1             | 1.00 x 0.13, 1             |
| cab    | NMOS | a     | VDD  | mab    | GND  | 1.30 x 0.15, 1             | 1.00 x 0.13, 1             |
| n1b    | NMOS | mab   | seld | GND    | GND  | 1.30 x 0.15, 1             | 1.00 x 0.13, 1             |
| cb     | NMOS | b     | VDD  | mb     | GND  | 1.30 x 0.15, 1             | 1.00 x 0.13, 1             |
| n2     | NMOS | mb    | selb | GND    | GND  | 1.30 x 0.15, 1             | 1.00 x 0.13, 1             |
| p1     | PMOS | a     | b    | VRWL   | VRWL | 0.42 x 0.50, 1             | 0.30 x 0.50, 1             |
| p2     | PMOS | b     | a    | VRWL   | VRWL | 0.42 x 0.50, 1             | 0.30 x 0.50, 1             |
| p3     | PMOS | c     | a    | VRWL   | VRWL | 1.00 x 0.15, 1             | 1.00 x 0.13, 1             |
| n3     | NMOS | c     | a    | GND    | GND  | 0.42 x 0.15, 1             | 0.30 x 0.13, 1             |
| p4     | PMOS | d     | c    | VRWL   | VRWL | 2.00 x 0.15, 2             | 2.00 x 0.13, 2             |
| n4     | NMOS | d     | c    | GND    | GND  | 2.60 x 0.15, 2             | 2.00 x 0.13, 2             |
| pout   | PMOS | RWL   | d    | VRWL   | VRWL | 23.40 x 0.18, 18           | 12.00 x 0.13, 12           |
| nout   | NMOS | RWL   | d    | GND    | GND  | 2.60 x 0.15, 2             | 2.00 x 0.13, 2             |

On SKY130 the chosen rail reaches 1.682 V at sf and -40 °C, so a node of the VRWL domain that passes its rail by more than 0.118 V there takes some gate oxide past the 1.8 V limit. The circuit was chosen on schematic runs of one driver into a row of 18 extracted cells, made outside the repository with a scratch deck written from the sizing table before the slice was drawn, and each choice below removes an excursion that those runs showed at sf and ss at -40 °C.
- The cascodes keep the selb and seld edges off the level shifter. The select's edge couples through the input inverters, and with the pull-downs on a and b directly selb went 0.17 V under ground while b held VRWL, which put 1.85 V across n2.
- Each side of the level shifter stays pulled down until the other side has flipped. Otherwise the flipping node drags the released one under ground through the channel of the PMOS that it gates, by up to 0.36 V in the first runs. On the rising select nin is long, so selb falls after a has fallen. On the falling select n1b, gated by seld, holds a until b has fallen.
- p1 and p2 are long so that the cascoded pull-downs win at every corner, the slow NMOS at -40 °C included.
- The taper steps up by about three and then six in gate width. The wrong-way glitch of an inverter output, as its input edge couples through the gate-drain capacitance, stayed under 60 mV at c and d in those runs.
- pout is sized for a drop of about 10 mV with the whole row reading '0' at the slow read point. It is drawn at L = 0.18 um on SKY130 to cut its leakage in hold at ff and 85 °C.

The same circuit is drawn on SG13G2, where the rail stays below 1.31 V and the oxide limit is 1.65 V. There pout is half as wide, because the read current of the longer PR is smaller.

## 2 Slice and column

The slice is one row pitch high, 32.000 x 2.535 um on SKY130 and 33.035 x 2.635 um on SG13G2, and its wells, taps and rails run from edge to edge in y. From left to right it holds four regions, each between two tap strips:
- an n-well on VDD with pin and pdl,
- the substrate with every NMOS but nout, between p-tap strips on GND,
- the n-well on VRWL with p1 to p4 and pout,
- a substrate region with nout beside the core.

The VRWL well keeps the kit's space for n-wells on different nets (1.27 um on SKY130, 1.80 um on SG13G2) from the VDD well and from the core's n-well, which reaches 0.045 um (SKY130) and 0.135 um (SG13G2) past the core's edge. The left edge keeps half that space to the VDD well, as the right edge of `wwl_driver` does. Sources run down to a rail on the bottom edge, which the mirrored slice below shares, and gate contacts sit over a source or drain column.

The signals run on horizontal tracks, given in the table below with their centres from the bottom edge. Four metal 2 slots hold two nets each, whose spans never overlap, and the lowest slot also takes the select on metal 3. A gate contact that stands over a column with a landing of its own always reaches a higher slot.

| net | layer | SKY130 (um) | SG13G2 (um) | from | to |
|-----|-------|-------------|-------------|------|----|
| SEL   | met3 | 0.415 | 0.455 | left edge (port) | gates of pin, nin and n1 |
| a     | met2 | 0.415 | 0.455 | cascodes of a | gates of n3, p2, p3 and drain of p1 |
| seld  | met2 | 0.835 | 0.865 | pdl, ndl | gate of n1b |
| b     | met2 | 0.835 | 0.865 | cascode of b | gate of p1 and drain of p2 |
| selb  | met2 | 1.255 | 1.275 | pin, nin | gates of pdl, ndl and n2 |
| c     | met2 | 1.255 | 1.275 | n3, p3 | gates of n4 and p4 |
| VDD   | met2 | 1.675 | 1.685 | tap strip of the VDD well | gates of the cascodes |
| d     | met2 | 1.675 | 1.685 | n4, p4 | gates of pout and nout |
| RWL   | met1 | 0.940 | 0.920 | drains of pout and nout | right edge (port), the bitcell's RWL line |
| WWLE  | met3 | 1.330 | 1.480 | left edge | right edge, the bitcell's even WWL track |
| WWLO  | met3 | 1.960 | 1.890 | left edge | right edge, the bitcell's odd WWL track |

The slice sits between the `wwl_driver` column and the core, so the two write word lines of each row pass through it on metal 3 and connect to no device. The end cap below the first slice closes every tap ring with a strip across its region and closes both n-wells. It also ties the two ground regions together on metal 2, because otherwise only the substrate would join the ground of nout to the rest. The cap above the last slice is its mirror image. The caps are 1.715 um high on SKY130 and 2.045 um on SG13G2, and the signed-off column is 32.000 x 13.570 um and 33.035 x 14.630 um. The ports of the column are given in the table below.

| port | layer | function |
|------|-------|----------|
| SEL0 to SEL3   | metal 3 | select of each row, VDD domain, asserted high |
| RWL0 to RWL3   | metal 1 | read word lines |
| WWLE0 to WWLE3 | metal 3 | even half-row write word lines, passing through |
| WWLO0 to WWLO3 | metal 3 | odd half-row write word lines, passing through |
| VDD            | metal 1 | supply of the input inverters and the cascode gates |
| VRWL           | metal 1 | read word-line rail |
| GND            | metal 1 | ground |

The row decoder must bring the read select to the left edge of this column across the `wwl_driver` column, whose metal 3 selects occupy the same low track. That crossing is left to the row decoder.

## 3 Characterisation

### 3.1 Bench

`benches/rwl_driver_study.py` renders `benches/rwl_driver.cir` per kit and point. The extracted column (`--extracted`, the netlist of the last signoff run) drives a row of 18 extracted `gc4t_bitcell` cells from RWL0, the 16 cells of a row and the two dummy-column cells. A resistor per cell stands for the metal 1 RWL line, because the extraction holds no wire resistance. It is 1.266 ohm on SKY130 and 1.804 ohm on SG13G2, from the line's length and width in the bitcell and the kit's sheet resistance. Each RBL carries the rest of its column as one capacitor, taken from the RBL load of the write and read path study (34.29 fF in all on SKY130), and a pre-discharge NMOS whose gate PC falls 0.5 ns before the select. Every cell of the row is first written '0' through the write path, so the whole row conducts in the read, and then SEL0 is held at VDD for 40 ns. SEL1 to SEL3 stay low. VRWL is found at each point by the study's replica rule, so the rail is the one that the read path was chosen with.

The figures are defined in the table below. Delays are taken from the select crossing VDD/2 and read at the far end of the row.

| figure | definition |
|--------|------------|
| delay VDD/2, delay 90% | select at VDD/2 to RWL at the far cell crossing VDD/2, and 90% of VRWL |
| drop | VRWL less RWL at the far cell, when the far cell's RBL crosses VDD/2 |
| overshoot | largest RWL above VRWL from the select to the end, near or far |
| undershoot | largest RWL below ground after the release |
| held rows | largest excursion of RWL1 to RWL3, which stay selected low |
| driver oxide_v | largest gate-to-terminal voltage of every MOS of the column over the transient |
| oxide_v | the same over every MOS of the bench, the cells included |
| hold VRWL | current from VRWL per driver by operating point with every select low, the level shifters checked to be in hold |
| junction | current into the cells' n-well with RWL0 at VRWL and the RBLs held at ground, less the same with the rail at VDD |

### 3.2 Figures

The figures of the extracted column at the ten points are given in the tables below, from the runs `python3 benches/rwl_driver_study.py --kit <kit> --extracted --jobs 2 at 51ebbb2`. The oxide_v of the bench is 1.700 V on SKY130 and 1.550 V on SG13G2 wherever the driver stays lower, which is VDD - VNEG across the write devices of the cells during the write. On SKY130 the study runs ngspice in its default mode, not in the kit's mode (`ngbehavior=hsa`), which sign-off uses. pout is drawn at L = 0.18 um, a bin edge of the pfet_01v8 model, and leaks more in the kit's mode, so the SKY130 hold VRWL figures here and at the crossings are not bounds.

| kit | corner | temp (°C) | VRWL (V) | delay VDD/2 (ps) | delay 90% (ps) | drop (mV) | RBL at VDD/2 (ns) | overshoot (mV) | driver oxide_v (V) | hold VRWL (nA) | V(RWL) - VDD (V) | junction, row (nA) |
|--------|----|-----|-------|-------|-------|-------|------|------|-------|----------|--------|------------|
| SKY130 | tt | -40 | 1.615 | 368.0 | 399.0 | 21.51 | 3.45 | 56.4 | 1.666 | 0.004    | +0.415 | 0.0012     |
| SKY130 | tt | 85  | 1.439 | 404.1 | 449.4 | 56.95 | 2.00 | 31.7 | 1.484 | 5.54     | +0.239 | 1.94       |
| SKY130 | ss | -40 | 1.641 | 605.5 | 642.8 | 29.93 | 2.99 | 49.7 | 1.715 | 0.002    | +0.561 | 0.256      |
| SKY130 | ss | 85  | 1.474 | 581.4 | 636.0 | 67.20 | 1.98 | 30.3 | 1.518 | 1.09     | +0.394 | 77.6       |
| SKY130 | ff | -40 | 1.572 | 295.7 | 322.1 | 14.81 | 4.27 | 58.1 | 1.621 | 0.021    | +0.252 | below 0.001 |
| SKY130 | ff | 85  | 1.390 | 328.6 | 367.3 | 47.63 | 2.16 | 31.1 | 1.458 | 28.1     | +0.070 | 0.027      |
| SKY130 | sf | -40 | 1.682 | 342.0 | 374.3 | 8.04  | 7.71 | 50.6 | 1.730 | 0.005    | +0.482 | 0.0145     |
| SKY130 | sf | 85  | 1.509 | 369.9 | 410.9 | 36.47 | 2.78 | 32.3 | 1.554 | 1.21     | +0.309 | 10.3       |
| SKY130 | fs | -40 | 1.545 | 411.9 | 443.9 | 40.18 | 2.17 | 50.4 | 1.599 | 0.011    | +0.345 | below 0.001 |
| SKY130 | fs | 85  | 1.368 | 454.5 | 515.8 | 77.98 | 1.66 | 30.8 | 1.415 | 23.3     | +0.168 | 0.354      |
| SG13G2 | tt | -40 | 1.279 | 198.6 | 218.4 | 14.01 | 3.59 | 15.6 | 1.360 | 0.117    | +0.079 | below 0.001 |
| SG13G2 | tt | 85  | 1.257 | 204.6 | 226.8 | 8.95  | 6.25 | 10.5 | 1.339 | 9.49     | +0.057 | 0.011      |
| SG13G2 | ss | -40 | 1.301 | 275.3 | 299.8 | 17.49 | 3.08 | 19.5 | 1.371 | 0.032    | +0.221 | below 0.001 |
| SG13G2 | ss | 85  | 1.279 | 276.6 | 304.8 | 13.15 | 4.65 | 12.7 | 1.349 | 1.05     | +0.199 | 0.144      |
| SG13G2 | ff | -40 | 1.253 | 154.9 | 170.3 | 10.42 | 4.23 | 12.5 | 1.441 | 0.582    | -0.067 | below 0.001 |
| SG13G2 | ff | 85  | 1.230 | 161.2 | 178.2 | 6.33  | 7.67 | 8.4  | 1.436 | 59.3     | -0.090 | below 0.001 |
| SG13G2 | sf | -40 | 1.257 | 203.8 | 222.8 | 13.62 | 3.44 | 15.8 | 1.354 | 0.150    | +0.057 | below 0.001 |
| SG13G2 | sf | 85  | 1.234 | 209.5 | 231.1 | 9.82  | 5.36 | 10.4 | 1.336 | 21.1     | +0.034 | 0.0055     |
| SG13G2 | fs | -40 | 1.299 | 193.0 | 213.2 | 13.97 | 3.74 | 15.5 | 1.384 | 0.169    | +0.099 | below 0.001 |
| SG13G2 | fs | 85  | 1.279 | 200.8 | 223.5 | 8.09  | 7.18 | 10.5 | 1.363 | 6.07     | +0.079 | 0.017      |

A junction current printed as below 0.001 nA lies at the resolution of the two operating points, and some of those came out slightly negative. After the release RWL stays within 4.4 mV of ground, and the held rows move by at most 2.3 mV.

The driver meets its sizing aim at the slow read point of SKY130 (sf, -40 °C), where RWL sits 8.0 mV under VRWL when the far RBL crosses VDD/2, and on SG13G2 at its slow read point (fs, 85 °C) with 8.1 mV. At the hot SKY130 points the row draws several times more read current and the drop reaches 78 mV at fs and 85 °C, but there the RBL crosses VDD/2 within 1.66 ns to 2.78 ns, far inside the read window. The largest oxide stress of the driver is 1.730 V at sf and -40 °C on SKY130, where the rail is highest. It comes from the wrong-way glitch of the last taper stage as the select rises. c rises through the gate-drain capacitance of p4 and n4 and lifts d 48 mV over VRWL before n4 pulls it down, while nout still holds RWL at ground. RWL overshoots VRWL by up to 58 mV at the release on SKY130, as d rises and couples through pout into RWL before nout turns on.

The crossings were run once, at the slow PMOS corners at -40 °C with 1.32 V and at ff and 85 °C with 1.08 V, by `python3 benches/rwl_driver_study.py --kit <kit> --extracted --jobs 2 --point ss:-40:1.32 --point sf:-40:1.32 --point ff:85:1.08 at 51ebbb2`. Their figures are given in the table below. On SKY130 the replica rule puts the rail at its 1.70 V ceiling at both cold crossings, and the driver's oxide stress reaches 1.755 V, 45 mV inside the limit.

| kit | point | VRWL (V) | delay VDD/2 (ps) | drop (mV) | RBL at VDD/2 (ns) | overshoot (mV) | driver oxide_v (V) | hold VRWL (nA) | junction, row (nA) |
|--------|------------------|-------|-------|-------|-------|------|-------|-------|--------|
| SKY130 | ss, -40 °C, 1.32 V | 1.700 | 362.5 | 3.76  | 15.85 | 58.3 | 1.755 | 0.003 | below 0.001 |
| SKY130 | sf, -40 °C, 1.32 V | 1.700 | 307.1 | 1.18  | 40.37 | 53.2 | 1.751 | 0.006 | below 0.001 |
| SKY130 | ff, 85 °C, 1.08 V  | 1.342 | 420.0 | 92.87 | 1.37  | 26.2 | 1.383 | 25.8  | 3.36   |
| SG13G2 | ss, -40 °C, 1.32 V | 1.338 | 203.5 | 10.38 | 5.33  | 19.8 | 1.486 | 0.038 | below 0.001 |
| SG13G2 | sf, -40 °C, 1.32 V | 1.275 | 182.0 | 10.69 | 4.48  | 15.8 | 1.470 | 0.158 | below 0.001 |
| SG13G2 | ff, 85 °C, 1.08 V  | 1.189 | 193.9 | 15.64 | 3.06  | 8.2  | 1.269 | 57.2  | 0.035  |

### 3.3 Hand checks

The rise of RWL was compared with a hand RC estimate, 2.2 times the on-resistance of pout times the row's capacitance, both taken from the column at the point with RWL held at VRWL/2. The output pair alone, its gate stepped in 10 ps into the same row, gives the second figure. The junction current was compared with a hand diode estimate from the model card of the PMOS, with the area and perimeter of PR's terminal on RWL from the extracted cell and the saturation current scaled to the temperature. On SG13G2 the estimate includes the card's gate-edge recombination term, because the ideal term alone is far below the simulated current there. The pairs are given in the table below, from `python3 benches/rwl_driver_study.py --kit <kit> --extracted --hand <point> at 9a3636a`.

| kit | point | hand 10-90% rise (ps) | stepped pair (ps) | whole column (ps) | V(RWL) - VDD (V) | junction hand (nA) | junction simulated (nA) |
|--------|-------------|------|------|------|-------|---------|---------|
| SKY130 | sf, -40 °C  | 39.5 | 24.3 | 45.4 | 0.482 | 0.01451 | 0.01451 |
| SKY130 | ss, 85 °C   | 44.2 | 30.5 | 75.2 | 0.394 | 77.61   | 77.60   |
| SG13G2 | fs, 85 °C   | 30.0 | 19.8 | 39.2 | 0.079 | 0.01793 | 0.01665 |

The whole column rises 1.15 to 1.70 times slower than the estimate, because d reaches the wide pout as a ramp from the taper, and the stepped pair comes within 0.86 to 1.01 of the pair's own estimate. The diode estimates agree with the simulated junction current within 8%.

## 4 Read through the drawn driver

The slowest read point of the write and read path study was run again with the extracted column driving RWL of the cell under test and 17 more extracted cells, all holding an aged '0', and with the extracted `rbl_predischarge` slices on every RBL ("Write and Read Path on SKY130", Section 9, and "on SG13G2", Section 8). The figures are given in the table below, from `python3 benches/write_read_study.py --kit <kit> --point <point> --jobs 2 --out build/study/readpath_main --tag drawn --drawn` and the same with `--tag ideal` and without `--drawn`, at ce7f39e. t_read_ns is taken from RWL crossing VDD/2, and t_driver_ns from the select to that crossing.

| kit | point | VRWL (V) | t_read_ns, ideal RWL | t_read_ns, drawn | t_driver_ns | RWL drop at the output crossing (mV) | oxide_v, drawn (V) |
|--------|-------------|-------|------|------|-------|---|-------|
| SKY130 | sf, -40 °C  | 1.682 | 6.98 | 8.36 | 0.341 | 8 | 1.726 |
| SG13G2 | fs, 85 °C   | 1.279 | 7.97 | 8.31 | 0.201 | 5 | 1.550 |

Both reads stay within the 10 ns of read_delay. On SKY130 the drop costs 1.38 ns, because the read at this point is steep in the rail. On the ideal bench a rail 8 mV lower reads in 7.78 ns. The study's own figure at the SG13G2 point was 8.27 ns, from a run on the earlier cell, and the ideal bench on the array cell reads it in 7.97 ns.

## 5 Checks

drc, lvs and pex pass on `rwl_driver` and `rbl_predischarge` on both kits in the signoff run of `.ci/run` on a clean clone at 1aaa25d, and the own tap-ring check finds every one of the 56 device regions of the column ringed on both kits. `tests/test_rwl_driver.py` holds the slice to the row pitch and the schematic nets, the RWL and WWL tracks to the bitcell's, the wells to their spacing, and places the column beside `gc_core_4x4` to check the seam. The study's own parsing and picking of worst values is tested in `tests/test_rwl_driver_study.py`.
