# Bitcells

## 1 Design

The 4T cell (gc4t_bitcell) holds its bit on SN, the gate of the read device PR. A write passes from WBL through PW to the buffer node BN and through PB to SN, with both gates on WWL. The feedback device PF ties BN towards ground while SN holds a '0' and is cut off while SN holds a '1'. The 2T reference cell (gc2t_bitcell) is PW and PR alone, with PW between WBL and SN. All devices are PMOS in one n-well tied to VDD, sky130_fd_pr__pfet_01v8 on SKY130 and sg13_lv_pmos on SG13G2.

The devices of both cells are listed in the table below. The sizes come from the hand sizing in "Gain-Cell Sizing on SKY130" and "Gain-Cell Sizing on SG13G2".

| device | drain | gate | source | SKY130 W / L (um) | SG13G2 W / L (um) | cells   |
|--------|-------|------|--------|-------------------|-------------------|---------|
| PW     | BN    | WWL  | WBL    | 0.42 / 0.15       | 0.15 / 0.20       | 4T, 2T (drain on SN) |
| PB     | SN    | WWL  | BN     | 0.42 / 0.15       | 0.15 / 0.20       | 4T      |
| PF     | GND   | SN   | BN     | 0.42 / 0.15       | 0.15 / 0.13       | 4T      |
| PR     | RWL   | SN   | RBL    | 0.84 / 0.15       | 0.84 / 0.50       | 4T, 2T  |

## 2 Ports

Every port is labelled on metal in the top cell. The drawing code names its layers after the SKY130 stack. SG13G2 has no local interconnect, so its Metal1 takes the place of li and every metal moves up one. met1 below is Metal2 on SG13G2 and met2 is Metal3. The ports are listed in the table below.

| port | layer  | direction  | function |
|------|--------|------------|----------|
| WBL  | met2   | vertical   | write bit line |
| RBL  | met2   | vertical   | read bit line |
| WWL  | met1   | horizontal | write word line, VDD in hold and VNEG during a write |
| RWL  | met1   | horizontal | read word line, ground in hold and VDD during a read (the bottom rail of the 2T cell) |
| VDD  | met1   | horizontal | supply and n-well bias, over the n-well tap |
| GND  | met1   | horizontal | ground for PF (4T cell only) |

## 3 Floorplan

The cells are drawn by `rhomemtile/cells/bitcells.py` from the MOS stack, tap strip and via stack primitives. From the bottom edge, the 4T cell holds the GND rail, the PF stack with the SN poly contact beside it, a poly channel that joins the SN gates of PF and PR and carries the RWL line, the PW and PB stack beside the PR stack, a poly channel that joins the two WWL gates under the WWL line, and the n-well tap under the VDD rail at the top edge. The 2T cell has no PF and no GND. Its bottom rail is RWL, and its SN poly contact sits under PR.

The floorplan takes any length of PF. A PF longer than about 0.32 um pushes the SN contact under the RWL contact, so the read stack moves right until their local interconnect clears, and the cell width follows the wider row on a 0.01 um step, because the tap strip rounds each of its centred cuts to the grid. The PF length sweep uses this from 0.15 um to 4 um.

Word lines and rails cross the cell on metal 1 from edge to edge, and the bit lines cross it on metal 2. The rails lie on the top and bottom edges, so rows tile by mirroring about a rail, and every diffusion and tap keeps half the diffusion spacing from the side edges, so cells abut in a row. The n-well extends past the top edge by the tap enclosure, and mirrored rows share it.

## 4 Figures

The figures below come from `signoff run signoff/gc_sky130.toml` and `signoff run signoff/gc_sg13g2.toml` on the cells built by `make` at commit 27759d6. The area is signoff's bounding box of the drawn layout, the n-well overhang included, and the pitch is the tiling step.

| kit    | cell         | pitch (um)      | area (um²) | wiring capacitance (fF) |
|--------|--------------|-----------------|------------|-------------------------|
| SKY130 | gc4t_bitcell | 2.330 x 3.065   | 7.85       | 3.99                    |
| SKY130 | gc2t_bitcell | 1.900 x 2.485   | 5.30       | 2.71                    |
| SG13G2 | gc4t_bitcell | 3.280 x 3.040   | 12.13      | 3.81                    |
| SG13G2 | gc2t_bitcell | 2.640 x 2.355   | 7.94       | 2.64                    |

The SG13G2 cells are larger than the SKY130 ones although the kit is finer, because PR is drawn 0.50 um long for SN capacitance, and the n-well must enclose p+ diffusion by 0.31 um (NW.c) against 0.18 um on SKY130.

Both cells pass signoff's drc, lvs and pex checks on their own on both kits. Tiles were checked by hand and are not part of CI.

On SKY130 a 2 x 3 tile of each cell, with rows mirrored about both rails, was run through Magic's full DRC while the cells were drawn and showed no errors. A later run of the kit's KLayout deck on a 2 x 2 and a 2 x 3 tile of the 4T cell reported nsdm.1 at every column seam, because the n+ implant of the tap stops 0.01 um short of each side edge and leaves a 0.02 um gap between neighbours. Magic reports nothing there. The gap is left for the tiler to close, and the array rows of `signoff/pending` say so.

On SG13G2 a 2 x 2 tile of each cell at the final sizes, with columns abutted and rows mirrored about the top rail and, in a second tile, about the bottom rail, was run through the kit's `run_drc.py` with `--no_density` and showed no violations. The density rules were left out, because no tile this small can meet them.
