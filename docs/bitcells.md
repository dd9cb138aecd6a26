# Bitcells

## 1 Design

The 4T cell (gc4t_bitcell) holds its bit on SN, the gate of the read device PR. A write passes from WBL through PW to the buffer node BN and through PB to SN, with both gates on WWL. The feedback device PF ties BN towards ground while SN holds a '0' and is cut off while SN holds a '1'. The 2T reference cell (gc2t_bitcell) is PW and PR alone, with PW between WBL and SN. All devices are sky130_fd_pr__pfet_01v8 in one n-well tied to VDD.

The devices of both cells are listed in the table below. The sizes come from the hand sizing in "Gain-Cell Sizing on SKY130".

| device | drain | gate | source | W (um) | L (um) | cells   |
|--------|-------|------|--------|--------|--------|---------|
| PW     | BN    | WWL  | WBL    | 0.42   | 0.15   | 4T, 2T (drain on SN) |
| PB     | SN    | WWL  | BN     | 0.42   | 0.15   | 4T      |
| PF     | GND   | SN   | BN     | 0.42   | 0.15   | 4T      |
| PR     | RWL   | SN   | RBL    | 0.84   | 0.15   | 4T, 2T  |

## 2 Ports

Every port is labelled on metal in the top cell. The ports are listed in the table below.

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

The figures below come from `signoff run signoff/gc_sky130.toml` on the cells built by `make`. The area is signoff's bounding box of the drawn layout, the n-well overhang included, and the pitch is the tiling step.

| cell         | pitch (um)      | area (um²) | wiring capacitance (fF) |
|--------------|-----------------|------------|-------------------------|
| gc4t_bitcell | 2.330 x 3.065   | 7.85       | 3.99                    |
| gc2t_bitcell | 1.900 x 2.485   | 5.30       | 2.71                    |

Both cells pass signoff's drc, lvs and pex checks on their own. A 2 x 3 tile of each cell, with rows mirrored about both rails, was also run through Magic's full DRC while the cells were drawn and showed no errors. That tile run is not part of CI. A later run of the kit's KLayout deck on a 2 x 2 and a 2 x 3 tile of the 4T cell reported nsdm.1 at every column seam, because the n+ implant of the tap stops 0.01 um short of each side edge and leaves a 0.02 um gap between neighbours. Magic reports nothing there. The gap is left for the tiler to close, and the array rows of `signoff/pending` say so.
