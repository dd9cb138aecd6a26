# Write Bit-Line Driver and Column Mux

Below the core every column has a write bit-line driver, and every pair of columns a 2:1 mux with a read latch. The driver takes the write data bit D and drives the column's WBL from ground to VDD. Both columns of a pair take the same bit, because the half-row WWL chooses which of them is written. The mux takes the logic outputs of the two columns' sense inverters and passes the one chosen by the column select CS to Q, and a latch holds that bit once the read strobe RE falls. With the mux a 16x16 array has 8-bit words. Both cells are drawn as column slices at the pitch of the array bitcell (`wbl_driver` at one column, `column_mux2` at two), and each signed-off cell is four slices side by side between two end caps. Their devices and sizes are held in `rhomemtile/sizing/wbl_driver.py` and `rhomemtile/sizing/column_mux2.py`, and the slices are drawn by `rhomemtile/cells/wbl_driver.py` and `rhomemtile/cells/column_mux2.py` with the geometry that they share in `rhomemtile/cells/column_slice.py`.

## 1 Write bit-line driver

An inverter makes db from D, and a NAND of the write enable WE and db drives WBL. While WE is asserted WBL follows D. Between writes WE is low and WBL rests at VDD. The devices are given in the table below.

| device | type | drain | gate | source | body | SKY130 W x L (um) | SG13G2 W x L (um) |
|--------|------|-------|------|--------|------|-------------------|-------------------|
| pin    | PMOS | db    | D    | VDD    | VDD  | 3.00 x 0.15       | 1.00 x 0.13       |
| nin    | NMOS | db    | D    | GND    | GND  | 1.00 x 0.15       | 1.00 x 0.13       |
| pwe    | PMOS | WBL   | WE   | VDD    | VDD  | 3.00 x 0.15       | 1.00 x 0.13       |
| pd     | PMOS | WBL   | db   | VDD    | VDD  | 3.00 x 0.15       | 1.00 x 0.13       |
| nwe    | NMOS | m     | WE   | GND    | GND  | 1.00 x 0.15       | 1.00 x 0.13       |
| nd     | NMOS | WBL   | db   | m      | GND  | 1.00 x 0.15       | 1.00 x 0.13       |

WBL rests at VDD, the level at which WWL also rests, for two reasons. A cell that holds '1' then has its SN, BN and WBL all near VDD, so PW carries no drain current into BN. A cell that holds '0' has PF on, which pulls BN towards ground whatever WBL does, so the current that PW passes from a WBL at VDD ends in PF rather than in SN. The rest level is therefore the one of the two at which one stored value sees no leakage drive through PW. The retention bench still holds every WBL opposite its stored bit ("rhomemtile Architecture", Section 3.3), which is the worst case of any data pattern, and the figures of the specification come from that bench. The retention of cells holding '1' under a WBL at VDD was not simulated.

The NMOS of the slice share one diffusion strip, and the PMOS another, so each strip has one W. The pull-down is two NMOS of 1 um in series. With a PMOS strip of 1 um the pull-up carried about a quarter of the pull-down's current on SKY130 at ss and -40 °C, and WBL rose to 90% of VDD 2.8 ns after D (the study of Section 4 on the first drawn slice, made before 2ff0f2e). The SKY130 PMOS strip is therefore 3 um wide, and the pull-up then carries 17.6 uA against 30.6 uA at VDD/2 at that point. On SG13G2 the two pulls differ by about 10% at 1 um.

## 2 Column mux and read latch

The mux is two transmission gates that pass the sense output of the even column (SOE) or the odd column (SOO) to y, the odd one while CS is asserted. The sense outputs are logic levels, because on SKY130 no pass gate conducts at the RBL levels where the sense inverter trips ("Design Review of the Architecture", Section 4, R17). A transmission gate passes y to z while RE is asserted, and z drives the inverter q. When RE falls the input gate opens and a clocked inverter from q closes the loop, so z holds the bit that was read while the sense output drifts. A sensed aged '1' turns to a wrong value some tens of nanoseconds after the read window (34.6 ns at fs and 85 °C on SKY130, "Write and Read Path on SKY130", Section 1). The output inverter drives Q, which equals the chosen sense output. The devices are given in the table below. Every NMOS is 0.42 x 0.15 um on SKY130 and 0.30 x 0.13 um on SG13G2, and every PMOS 0.84 x 0.15 um and 0.60 x 0.13 um.

| device | type | drain | gate | source | function |
|--------|------|-------|------|--------|----------|
| pcs, ncs | PMOS, NMOS | CSB | CS | VDD, GND | complement of the column select |
| pre, nre | PMOS, NMOS | REB | RE | VDD, GND | complement of the read strobe |
| ne, pe | NMOS, PMOS | y | CSB, CS | SOE | even column |
| no, po | NMOS, PMOS | y | CS, CSB | SOO | odd column |
| nl, pl | NMOS, PMOS | z | RE, REB | y | latch input |
| pq, nq | PMOS, NMOS | q | z | VDD, GND | latch inverter |
| pf1, pf2 | PMOS | f1, z | q, RE | VDD, f1 | latch feedback, pull-up |
| nf2, nf1 | NMOS | z, f2 | REB, q | f2, GND | latch feedback, pull-down |
| pout, nout | PMOS, NMOS | Q | q | VDD, GND | output |

CSB and REB run across the row like CS and RE, and the inverters of every slice drive them in parallel. They are nets of the signed-off cell but not its ports. Nothing in the latch fights, because its feedback is open while the input gate conducts.

## 3 Slices

A column slice is one column pitch wide (two for the mux), and its tap strips, n-well, implants and horizontal lines run from edge to edge in x, so that abutted slices merge them. Each slice has a p-tap strip on GND at its top and bottom edges. Between them lie the NMOS strips and an n-well that holds the PMOS strips between n-tap strips on VDD. The strips of the row and the vertical taps of its two end caps close one ring round the NMOS and one round the PMOS. The driver has one strip of each type, and the mux has two of each, the NMOS at the bottom and the top and the PMOS between them in one n-well with three n-tap strips. Gate contacts sit in rows beside their strip, each row on its own metal 1 track, and the control lines are such rows run from edge to edge. Nets that pass between strips run vertically on metal 2. The sizes are given in the table below, as `make` prints them.

| kit | driver slice (um) | driver cell (um) | mux slice (um) | mux cell (um) | cap (um) |
|-----|-------------------|------------------|----------------|---------------|----------|
| SKY130 | 2.330 x 9.785 | 12.190 x 9.785 | 4.660 x 12.770 | 21.510 x 12.770 | 1.435 wide |
| SG13G2 | 3.280 x 7.600 | 16.300 x 7.600 | 6.560 x 12.190 | 29.420 x 12.190 | 1.590 wide |

The driver sits below the sense_trim of its column and the mux below two drivers. The vertical tracks that carry signals through these blocks are given in the table below, with centres from the left edge of the column on SKY130 and SG13G2.

| net | layer | SKY130 (um) | SG13G2 (um) | in the driver | in the mux |
|-----|-------|-------------|-------------|---------------|------------|
| WBL | met2 | 0.260 | 0.355 | from the output to the top edge, on the bitcell's WBL track | not present |
| SO (SOE, SOO) | met2 | 1.640 | 2.145 | passes from the bottom to the top edge, on the bitcell's RBL track | from the top edge to the mux's input |
| D | met2 | 0.670 | 0.765 | from the bottom edge to the gates of pin and nin | both columns' tracks from the top edge, joined on metal 3 near the top and taken down to the bottom edge on metal 3 |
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

drc, lvs and pex pass on both signed-off cells on both kits, and the tap-ring check passes with 8 device regions in `wbl_driver` and 32 in `column_mux2` (signoff run of `.ci/run` on a clean clone, Section 5). `tests/test_column_slices.py` holds the pitches, the devices against the sizing tables, the drawn gates against the netlists, the spacing of shapes of different nets in the rows and across the seam of two driver slices on one mux slice, the tracks against the bitcell's and the tap rings with and without the caps. The seam of the driver with the sense_trim above it is not checked, because the sense_trim is not drawn.
