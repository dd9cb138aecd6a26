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

Every port is labelled on metal in the top cell. The drawing code names its layers after the SKY130 stack. SG13G2 has no local interconnect, so its Metal1 takes the place of li and every metal moves up one. met1 below is Metal2 on SG13G2, met2 is Metal3 and met3 is Metal4. The ports are listed in the table below.

| port | layer  | direction  | function |
|------|--------|------------|----------|
| WBL  | met2   | vertical   | write bit line |
| RBL  | met2   | vertical   | read bit line |
| WWL  | met3   | horizontal | write word line of the cell's half-row, VDD in hold and VNEG during a write |
| WWLP | met3   | horizontal | write word line of the other half-row, which passes over the cell and connects to no device |
| RWL  | met1   | horizontal | read word line, ground in hold and VRWL during a read (the bottom rail of the 2T cell) |
| VDD  | met1   | horizontal | n-well bias, over the n-well tap on the top edge |
| GND  | met1   | horizontal | ground for PF (4T cell only) |

The 4T cell is the array cell. `gc4t_bitcell` connects to the even-half-row track and `gc4t_bitcell_odd` to the odd one, and the dummy variants of the array tie their word lines or bit lines to the rails ("Floorplan and Pitches", Section 3). The 2T reference cell has the same two tracks, so that both cells of the retention bench see the same wiring above them.

## 3 Floorplan

The cells are drawn by `rhomemtile/cells/bitcells.py` from the MOS stack, tap strip and via stack primitives. From the bottom edge, the 4T cell holds the GND rail, the PF stack with the SN poly contact beside it, a poly channel that joins the SN gates of PF and PR and carries the RWL line, the PW and PB stack beside the PR stack, and the WWL poly contact over the write gates. The n-well tap and the VDD rail over it are centred on the top edge, so the mirrored row above shares them. The even WWL track runs on metal 3 over the middle of the cell and the odd one over the WWL contact. The 2T cell has no PF and no GND. Its bottom rail is RWL, and its SN poly contact sits under PR.

The WWL contact and the top edge are placed against the shapes drawn below them. The contact sits at the lowest height that clears the diffusion, poly, contacts and metals of the stacks under it, and the top edge at the lowest height that clears the tap, its implant and every dummy tie from the shapes below and from their mirror images.

The floorplan takes any length of PF. A PF longer than about 0.32 um pushes the SN contact under the RWL contact, so the read stack moves right until their local interconnect clears, and the cell width follows the wider row on a 0.01 um step, because the tap strip rounds each of its centred cuts to the grid. The PF length sweep uses this from 0.15 um to 4 um.

The rails lie on the top and bottom edges, so rows tile by mirroring about a rail, and every diffusion and tap keeps half the diffusion spacing from the side edges, so cells abut in a row. The tap's n+ implant on SKY130 runs to both side edges, so abutted columns leave no gap in it.

## 4 Figures

The figures below come from the signoff runs of `.ci/run` at commit 2c14406 (areas) and from `signoff run signoff/gc_<kit>.toml --only pex` on the same cells (wiring capacitance). The area is signoff's bounding box of the drawn layout, with the n-well overhang and the half of the tap above the top edge, and the pitch is the tiling step.

| kit    | cell         | pitch (um)      | area (um²) | wiring capacitance (fF) |
|--------|--------------|-----------------|------------|-------------------------|
| SKY130 | gc4t_bitcell | 2.330 x 2.535   | 7.07       | 4.34                    |
| SKY130 | gc2t_bitcell | 1.900 x 1.955   | 4.66       | 3.07                    |
| SG13G2 | gc4t_bitcell | 3.280 x 2.635   | 10.95      | 4.22                    |
| SG13G2 | gc2t_bitcell | 2.640 x 1.950   | 6.97       | 3.16                    |

The SG13G2 cells are larger than the SKY130 ones although the kit is finer, because PR is drawn 0.50 um long for SN capacitance, and the n-well must enclose p+ diffusion by 0.31 um (NW.c) against 0.18 um on SKY130.

Every variant passes signoff's drc, lvs and pex checks on its own on both kits, and so does the core tile `gc_core_4x4`, in which every variant meets every other at both mirror edges.
