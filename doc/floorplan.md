# Floorplan and Pitches

## 1 Design

The core is a tile of the array bitcell, `gc4t_bitcell`, in rows mirrored about their shared rails. Rows meet alternately at the GND rail (bottom edge) and at the n-well tap with its VDD rail (top edge), and columns abut without mirroring. Every periphery slice takes its pitch from this cell, through `rhomemtile/floorplan.py`. The pitches of both kits are given in the table below.

| kit    | row pitch (um) | column pitch (um) | pitch area per bit (um²) | earlier cell (um) | earlier pitch area (um²) |
|--------|----------------|-------------------|--------------------------|-------------------|--------------------------|
| SKY130 | 2.535          | 2.330             | 5.907                    | 2.330 x 3.065     | 7.141                    |
| SG13G2 | 2.635          | 3.280             | 8.643                    | 3.280 x 3.040     | 9.971                    |

The array cell is 17% smaller than the earlier cell on SKY130 and 13% smaller on SG13G2, although it carries one more word line. Both write word lines moved to metal 3, and the tap moved onto the mirror edge (Section 4). With the dummy ring, a 16x16 core takes 18 x 18 pitches, which is 7.48 um² per bit on SKY130 and 10.94 um² per bit on SG13G2, and an 8x8 core takes 9.23 um² and 13.50 um² per bit.

The pitch that each slice kind must meet is given in the table below. A slice is drawn at exactly this height (left of the core) or width (below the core). `tests/test_floorplan.py` fails when a built slice differs from it by one grid step either way.

| slice kind       | drawn at the pitch | pitches | SKY130 (um) | SG13G2 (um) |
|------------------|--------------------|---------|-------------|-------------|
| row_decoder      | height             | 1 row   | 2.535       | 2.635       |
| wwl_driver       | height             | 1 row   | 2.535       | 2.635       |
| rwl_driver       | height             | 1 row   | 2.535       | 2.635       |
| rbl_predischarge | width              | 1 column | 2.330      | 3.280       |
| sense_trim       | width              | 1 column | 2.330      | 3.280       |
| wbl_driver       | width              | 1 column | 2.330      | 3.280       |
| column_mux2      | width              | 2 columns | 4.660     | 6.560       |

The `wwl_driver` slice holds the even and the odd half-row driver of one row, 30.93 x 2.535 um on SKY130 and 29.315 x 2.635 um on SG13G2 ("Write Word-Line Driver", Section 2), and the signed-off cell is four slices with their end caps. The `rwl_driver` slice holds the read word-line driver of one row, 32.000 x 2.535 um on SKY130 and 33.035 x 2.635 um on SG13G2 ("Read Word-Line Driver", Section 2), and its signed-off cell is also four slices with their end caps. The `rbl_predischarge` slice is described in Section 7. The `wbl_driver` slice, 2.330 x 10.065 um on SKY130 and 3.280 x 7.600 um on SG13G2, and the `column_mux2` slice, 4.660 x 15.290 um and 6.560 x 12.190 um, are described in "Write Bit-Line Driver and Column Mux", Section 3, and each signed-off cell is four slices with their end caps. The row_decoder and sense_trim are not drawn yet and stand on `signoff/pending`.

## 2 Track plan

The rails and word lines cross the cell horizontally and the bit lines vertically. The drawing code names its layers after the SKY130 stack, and on SG13G2 every metal moves up one (met1 is Metal2, met2 is Metal3 and met3 is Metal4). The tracks are listed in the table below, with each centre measured from the bottom edge of the cell (horizontal tracks) or from its left edge (vertical tracks).

| track | layer | direction | SKY130 centre / width (um) | SG13G2 centre / width (um) |
|-------|-------|-----------|----------------------------|----------------------------|
| GND   | met1  | horizontal | 0.147 / 0.295, on the edge | 0.168 / 0.335, on the edge |
| RWL   | met1  | horizontal | 0.940 / 0.230             | 0.920 / 0.200              |
| WWL, even half-row | met3 | horizontal | 1.330 / 0.330   | 1.480 / 0.200              |
| WWL, odd half-row  | met3 | horizontal | 1.960 / 0.330   | 1.890 / 0.200              |
| VDD   | met1  | horizontal | 2.535 / 0.230, straddling the edge | 2.635 / 0.200, straddling the edge |
| WBL   | met2  | vertical   | 0.260 / 0.280             | 0.355 / 0.200              |
| RBL   | met2  | vertical   | 1.640 / 0.280             | 2.145 / 0.200              |

The WWL contact lands on the poly pad of the write gates, between WBL and RBL. A via stack climbs to metal 2 there. The odd cell carries on straight up to the odd track, and the even cell jogs down on metal 2 to the even track one metal 3 pitch lower. The other track passes over the cell and is its port WWLP, which connects to no device but couples to the cell's nodes in the extracted netlist. In every bench WWLP idles at VDD, as the other half-row does between writes. The 2T reference cell has the same top, with its contact moved right of its single gate until its metal 2 clears WBL.

On SG13G2 the drawn 3.04 um row had no Metal2 gap for a second track ("Design Review of the Architecture", Section 4, R19). Metal 3 (Metal4 on SG13G2) carries nothing else in the cell, so both tracks fit there on both kits, and metal 1 keeps only the rails and RWL.

## 3 Cell variants

The array is built from the six 4T variants in the table below. All of them have the same pitch and the same devices, and a test holds the pitches equal. Every variant is listed in both signoff configurations.

| cell                  | WWL connects to | word lines | bit lines | placed at |
|-----------------------|-----------------|------------|-----------|-----------|
| gc4t_bitcell          | even track      | of its row | of its column | even columns of the core |
| gc4t_bitcell_odd      | odd track       | of its row | of its column | odd columns of the core |
| gc4t_dummy_row        | both tracks     | both tracks and the WWL gates on VDD, RWL on GND | of its column | top and bottom dummy rows |
| gc4t_dummy_column     | even track      | of its row | WBL on VDD, RBL on GND | dummy column at an even index |
| gc4t_dummy_column_odd | odd track       | of its row | WBL on VDD, RBL on GND | dummy column at an odd index (the left one) |
| gc4t_dummy_corner     | both tracks     | on the rails | on the rails | the four corners |

A dummy row ties its word lines to the rails inside the cell, through a metal 2 strap from both tracks to the VDD rail and a metal 1 strap from RWL to GND. A dummy column connects to the word lines of its row like a core cell, so that abutment never ties an active word line to a rail ("Design Review of the Architecture", Section 4, R18), and ties its bit lines to the rails through a via 1 on each rail. Each half-row WWL therefore drives its core cells and one dummy column cell. A dummy row cell behaves like one more unselected row on its bit lines, with RWL at ground.

The tiler is `array()` in `rhomemtile/primitives/array.py`. It places the cells by abutment on their pitch boxes, mirrors every odd row of the tile, and gives every inner net of a cell a name of its own per instance. The same primitive stacks periphery slices between two end caps (`stack()`). Row slices are mirrored in pairs, as the rows are, and column slices are placed unmirrored (`mirror=False`), as the columns are. The core tile `gc_core_4x4` (`rhomemtile/cells/core.py`) holds 4x4 core cells in the dummy ring, 6 x 6 cells in all. Its ports are WBL0 to WBL3, RBL0 to RBL3, WWLE0 to WWLE3 (even half-rows), WWLO0 to WWLO3 (odd half-rows), RWL0 to RWL3, VDD and GND.

## 4 Tap arrangement

Every cell carries its n-well tap, centred on the top edge with the VDD rail over it, so that the mirrored row above lands its own tap on the same strip. Each pair of rows therefore shares one tap of the kit's least height (0.41 um on SKY130, 0.30 um on SG13G2). The cell's devices are all PMOS in one n-well, and the n-well is the only thing that VDD feeds. A tap in every row pair keeps every diffusion within one row pitch of a tap, far inside the latch-up distances of 15 um (SKY130, LU.3) and 20 um (SG13G2, LU.a).

Strap rows were weighed against this. Without its tap and VDD rail the cell would be 0.24 um lower on SKY130 (9.5% of the row pitch) and 0.21 um lower on SG13G2 (8.0%). These two figures were found once, outside the repository, from the drawn shapes of `gc4t_bitcell` at 55b31a1, as the highest shape other than the tap, the VDD rail and its ties, plus half its spacing to its mirror image. A strap row needs about 0.48 um on SKY130 and 0.42 um on SG13G2 by hand estimate, the least tap height and its clearances to the rows beside it. No strap row was drawn, so the comparison below is an estimate. The latch-up distance allows a strap every 30 um (SKY130) or 40 um (SG13G2), so an 18-row core with its dummy rows needs two straps on either kit, and strap rows would make a 16x16 core about 7% (SKY130) and 6% (SG13G2) smaller. They were not taken, for two reasons:
- The signed-off `gc4t_bitcell`, which the retention bench measures, is the cell that the array places. Without a tap of its own that cell's n-well would float, and neither its LVS nor its retention bench could be run on it alone.
- Every row-pitch slice kind would need a strap slice to stand beside each strap row, and the row pitch would no longer be uniform.

The shared tap is therefore the arrangement with the least core area per bit among those whose array cell is the signed-off and measured cell.

## 5 Checks

The figures below come from the signoff runs of `.ci/run` at commit 2c14406, whose cells are those of 55b31a1. drc, lvs and pex pass on every variant and on `gc_core_4x4` on both kits. The area is signoff's bounding box of the drawn layout, n-well overhang and straddling tap included.

| kit    | cell          | pitch (um)      | signoff area (um²) |
|--------|---------------|-----------------|--------------------|
| SKY130 | gc4t_bitcell  | 2.330 x 2.535   | 7.066              |
| SKY130 | gc2t_bitcell  | 1.900 x 1.955   | 4.657              |
| SKY130 | gc_core_4x4   | 13.980 x 15.210 | 214                |
| SG13G2 | gc4t_bitcell  | 3.280 x 2.635   | 10.95              |
| SG13G2 | gc2t_bitcell  | 2.640 x 1.950   | 6.973              |
| SG13G2 | gc_core_4x4   | 19.680 x 15.810 | 316.52             |

The SKY130 tap implant (nsdm) now runs to both side edges of the cell, so abutted columns leave no gap in it. The kit's KLayout deck was run once on `gc_core_4x4` outside signoff, as `klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc -rd input=build/sky130/gds/gc_core_4x4.gds -rd topcell=gc_core_4x4 -rd feol=true -rd beol=true -rd offgrid=true`, and reported no item. The same deck on a 4x4 tile of the earlier cell (from commit 4ffd50f, placed by the same tiler) reported 6 nsdm.1 items, one at each of the 3 column seams of each of the 2 tap edges.

`tests/test_core.py` checks the tile's netlist (144 devices, each half-row WWL on the PW and PB gates of exactly its own three columns, the ties of the dummy ring and inner nets kept per cell). `tests/test_bitcells.py` checks the spacings of every layer between different nets across a 2x2 core with its ring, where every variant meets every other at both mirror edges.

## 6 Retention of the array cell

The retention study was run again on both kits with the array cell (`make retention-study at 55b31a1`), and its figures are compared in the table below with the earlier cell (`make retention-study at 5a55e72`). The reports are "Retention Study on SKY130" and "Retention Study on SG13G2".

| kit    | figure                              | earlier cell     | array cell       |
|--------|-------------------------------------|------------------|------------------|
| SKY130 | shortest 4T retention over corners  | 3.603 ms (fs)    | 3.629 ms (fs)    |
| SKY130 | least 4T retention of 40 samples    | 3.581 ms         | 3.604 ms         |
| SKY130 | envelope of the samples             | 3.534 ms         | 3.556 ms         |
| SKY130 | least 4T / 2T ratio over corners    | 30.8 (sf)        | 31.2 (sf)        |
| SKY130 | extracted wiring capacitance of SN  | 0.657 fF         | 0.669 fF         |
| SG13G2 | shortest 4T retention over corners  | 2.328 ms (ff)    | 2.346 ms (ff)    |
| SG13G2 | least 4T retention of 40 samples    | 3.552 ms         | 3.581 ms         |
| SG13G2 | envelope of the samples             | 3.41 ms          | 3.438 ms         |
| SG13G2 | least 4T / 2T ratio over corners    | 26.6 (ss)        | 26.8 (ss)        |
| SG13G2 | extracted wiring capacitance of SN  | 0.729 fF         | 0.740 fF         |

Every retention figure moved up by less than 1%. SN gained about 0.01 fF of wiring capacitance, and the written levels moved by a few millivolts. retention_85c, retention_85c_corners and retention_ratio pass on both kits (`signoff run signoff/gc_<kit>.toml --only spec` on the tree of 55b31a1, and `.ci/run` at 2c14406). The passing track couples 2.8 aF (SKY130) and 2.4 aF (SG13G2) into SN, so a full write swing on the other half-row moves a held SN by about 3 mV.

The write and read path study ran on the earlier cell, and its notes give the commits it ran at. It has not been run on the array cell. The write word-line driver study runs on the array cell ("Write Word-Line Driver", Section 3).

## 7 Read bit-line pre-discharge

The `rbl_predischarge` slice pulls the RBL of one column to GND while PC is asserted. It holds one NMOS of the size in `SENSE[kit]["predischarge"]` (`rhomemtile/sizing/read_path.py`), drawn as two fingers with RBL on the shared drain and GND on both sources, between two p-tap strips on GND. The slice is placed below the core with its top edge on the core's bottom edge, and the signed-off cell is four slices side by side, unmirrored, between a left cap and its mirror image. Each cap holds a vertical p-tap strip that joins the two horizontal strips, so the strips of the whole row close one ring round the four devices. The sizes are given in the table below, those of the signed-off cell as `make` prints them.

| kit    | device, W x L (um) | slice (um)    | cap (um)      | signed-off cell (um) |
|--------|--------------------|---------------|---------------|----------------------|
| SKY130 | 2 x 0.42 x 0.15    | 2.330 x 2.055 | 0.680 x 2.055 | 10.680 x 2.055       |
| SG13G2 | 2 x 0.30 x 0.13    | 3.280 x 2.355 | 0.585 x 2.355 | 14.290 x 2.355       |

The height is the two tap strips, the diffusion and the gaps between them. On SG13G2 the pSD of a tap must stay 0.30 um from an NMOS gate (pSD.j), and the gates reach the edges of the diffusion, so the gap on either side is 0.48 um. The upper strip keeps the kit module's n-well to p-tap space from the core's n-well, 0.13 um on SKY130 and 0.39 um on SG13G2, where the module holds the isolated p-well value (nmosi.c).

The ports of the signed-off cell are listed in the table below.

| port         | layer | where |
|--------------|-------|-------|
| RBL0 to RBL3 | met2  | on the bitcell's RBL track, pin at the top edge, the track running on to the bottom edge |
| WBL0 to WBL3 | met2  | on the bitcell's WBL track from edge to edge, pin at the top edge, connected to no device |
| PC           | met1  | horizontal line over the lower tap strip, edge to edge |
| GND          | met1  | horizontal line over the upper tap strip, edge to edge, widened up to the top edge |

At the seam the core's bottom edge carries the GND rail of its dummy row on metal 1, its n-well and its p+ implant, and the WBL and RBL tracks on metal 2. The slice's GND line merges with the core's rail, and its p+ implant runs up to the edge and merges with the core's. RBL continues the core's track, so that the sense_trim below can take it from the slice's bottom edge. WBL passes through the slice on the core's track, because the write driver is placed further down.

drc, lvs and pex pass on `rbl_predischarge` on both kits, the WBL pass-through included (the signoff run of `.ci/run` on a clean clone at 1aaa25d). `tests/test_rbl_predischarge.py` places the cell under the four core columns of `gc_core_4x4` and checks the spacing of shapes of different nets across the seam, the spacing of the taps and devices from the core's n-well, and the implants. That placement, written from `core_with_predischarge()` of the test at d3dd81b before the WBL pass-through was added, was also run once outside signoff through the kit decks as signoff runs them (on SKY130 `sky130A_mr.drc` with feol, beol and offgrid, and Magic's full rules, on SG13G2 `ihp-sg13g2.drc` in its front and back runs and `sg13g2_maximal.drc`), and none reported an item.
